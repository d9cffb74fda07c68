* LADCOL photodiode headroom

* power the block, frame running
Vsupply vdd 0 {vdd}
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vvrst vrst 0 0.675

* photocurrent and junction capacitance
Ipd pd 0 80n
Cpd pd 0 10.5p

* hold VINT at the full-scale band top
Vhold vint 0 1.05

Xint pd vint rst rstb vrst vdd 0 ladcol_integrator

.control
set num_threads=1
option abstol=1e-15 reltol=1e-6

foreach current 60 80 100
  echo "running $current nA"
  let ipd = $current * 1e-9
  alter Ipd dc = ipd

  * read PD and the copy at the band top, then at the headroom limit
  alter Vhold dc = 1.05
  op
  let pd_v = v(pd)
  let vsg = v(vdd) - v(pd)
  let gain_top = i(vhold) / ipd
  let mirror_v = v(xint.mirror)
  echo "pd_v_{$current}na = $&pd_v"
  echo "vsg_v_{$current}na = $&vsg"
  echo "mirror_gain_1v05_{$current}na = $&gain_top"
  echo "m2_drain_v_{$current}na = $&mirror_v"
  alter Vhold dc = 1.22
  op
  let gain_limit = i(vhold) / ipd
  echo "mirror_gain_1v22_{$current}na = $&gain_limit"
end
.endc
.end
