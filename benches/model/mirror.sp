* LADCOL model parameters, integrator mirror

* power the block, frame running
Vsupply vdd 0 {vdd}
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vvrst vrst 0 0.675

* pull the photocurrent out of PD, with the photodiode capacitance
Ipd pd 0 30n
Cpd pd 0 10.7p

* hold VINT and read the copy as its current
Vhold vint 0 0.75

Xint pd vint rst rstb vrst vdd 0 ladcol_integrator

.control
* tighten tolerances and gmin, since r_out rests on picoampere differences
option abstol=1e-15 reltol=1e-6 gmin=1e-15

* read the copy over the swing at each current of the band
foreach current 1 4 10 20 30 40 50 60 80
  echo "running mirror at $current nA"
  let ipd = $current * 1e-9
  alter Ipd dc = ipd
  foreach level 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05
    alter Vhold dc = $level
    op
    let copy = i(vhold)
    let diode = v(pd)
    echo "mirror $current $level $&copy $&diode"
  end
end
echo "mirror_done = 1"
.endc
.end
