* LADCOL photodiode settling

.param ipd=4n cpd=10.5p tramp=20u tstep=10u tedge=1u

* reset level, unused while the frame runs
Vvrst vrst 0 0.675

* power-up: supply and light ramp from 0 with every node at 0 V
* The photocurrent ramps with the supply so that the operating point at 0 V
* starts every node at 0 V. A start with uic left the long stacks' charge
* inconsistent and a false tail of about 1% in M2's current.
Vsupply_up vdd_up 0 pwl(0 0 {tramp} {vdd})
Ipd_up pd_up 0 pwl(0 0 {tramp} {ipd})
Cpd_up pd_up 0 {cpd}
Vhold_up vint_up 0 0.75
Xup pd_up vint_up 0 vdd_up vrst vdd_up 0 ladcol_integrator

* long dark: PD settled at zero current, then the light steps on at tstep
Vsupply_dark vdd_dark 0 {vdd}
Ipd_dark pd_dark 0 pwl(0 0 {tstep} 0 {tstep+tedge} {ipd})
Cpd_dark pd_dark 0 {cpd}
Vhold_dark vint_dark 0 0.75
Xdark pd_dark vint_dark 0 vdd_dark vrst vdd_dark 0 ladcol_integrator

* settled reference for the final current
Vsupply_ref vdd_ref 0 {vdd}
Ipd_ref pd_ref 0 {ipd}
Cpd_ref pd_ref 0 {cpd}
Vhold_ref vint_ref 0 0.75
Xref pd_ref vint_ref 0 vdd_ref vrst vdd_ref 0 ladcol_integrator

.control
set num_threads=1
option reltol=1e-5 abstol=1e-14
save i(vhold_up) i(vhold_dark) pd_up pd_dark vdd_up

foreach current 4 10 30 60
  echo "running $current nA"
  alterparam ipd = {$current * 1e-9}
  reset

  * settle the reference and the dark PD
  op
  let final = i(vhold_ref)
  let vsg = v(vdd_ref) - v(pd_ref)
  let dark_gap = v(vdd_dark) - v(pd_dark)
  set final = "$&final"
  let final_na = final * 1e9
  let dark_gap_mv = dark_gap * 1e3
  echo "m2_final_na_{$current}na = $&final_na"
  echo "vsg_final_v_{$current}na = $&vsg"
  echo "pd_dark_below_vdd_mv_{$current}na = $&dark_gap_mv"

  * power-up from 0 V
  * A step limit of 0.1 us is needed, because with 2 us the long stacks' charge
  * leaves a false tail in M2's current.
  tran 0.05u 8m 0 0.1u
  let error_up = abs(i(vhold_up) / $final - 1)
  meas tran t_up when error_up = 0.005 cross=LAST
  meas tran end_up find error_up at=8m
  let settle_up = t_up * 1e6
  echo "settle_powerup_us_{$current}na = $&settle_up"
  let end_up_pct = end_up * 100
  echo "end_error_powerup_pct_{$current}na = $&end_up_pct"

  * light step after a long dark spell
  tran 0.05u 8m 0 0.1u
  let error_dark = abs(i(vhold_dark) / $final - 1)
  meas tran pd_start find v(pd_dark) at=0
  meas tran t_dark when error_dark = 0.005 cross=LAST
  meas tran end_dark find error_dark at=8m
  let settle_dark = (t_dark - 10e-6) * 1e6
  echo "pd_start_dark_v_{$current}na = $&pd_start"
  echo "settle_dark_us_{$current}na = $&settle_dark"
  let end_dark_pct = end_dark * 100
  echo "end_error_dark_pct_{$current}na = $&end_dark_pct"
end
.endc
.end
