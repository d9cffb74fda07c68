LADCOL mirror recovery after a bright frame

.param vhigh=1.40 cpd=10.5p

* supply, reset level and frame boundary
Vsupply vdd 0 {vdd}
Vvrst vrst 0 0.675
Vrst rst 0 pwl(0 0 132.99u 0 132.9902u {vdd} 134.99u {vdd} 134.9902u 0)
Vrstb rstb 0 pwl(0 {vdd} 132.99u {vdd} 132.9902u 0 134.99u 0 134.9902u {vdd})

* photocurrents with the junction capacitance
* Two integrators see the light drop from 100 nA to 60 nA while PIX_RST is
* high, as in the overrange column bench, and two stay at 60 nA.
Istep pd_step 0 pwl(0 100n 133.2u 100n 134.2u 60n)
Iover pd_over 0 pwl(0 100n 133.2u 100n 134.2u 60n)
Iref pd_ref 0 60n
Isat pd_sat 0 60n
Cstep pd_step 0 {cpd}
Cover pd_over 0 {cpd}
Cref pd_ref 0 {cpd}
Csat pd_sat 0 {cpd}

* hold V_int with ammeter sources
* The over and sat cases hold V_int at vhigh through the first frame, where an
* overranged pixel leaves M2 out of saturation, and in the band after the reset.
Vstep vint_step 0 0.75
Vover vint_over 0 pwl(0 {vhigh} 132.99u {vhigh} 133u 0.675 135u 0.675 135.5u 0.75)
Vref vint_ref 0 0.75
Vsat vint_sat 0 pwl(0 {vhigh} 132.99u {vhigh} 133u 0.675 135u 0.675 135.5u 0.75)

Xstep pd_step vint_step rst rstb vrst vdd 0 ladcol_integrator
Xover pd_over vint_over rst rstb vrst vdd 0 ladcol_integrator
Xref pd_ref vint_ref rst rstb vrst vdd 0 ladcol_integrator
Xsat pd_sat vint_sat rst rstb vrst vdd 0 ladcol_integrator

.control
option reltol=1e-5 abstol=1e-14
save i(vstep) i(vover) i(vref) i(vsat) pd_step pd_over pd_ref pd_sat
echo "running three frames from the boundary"
tran 10n 400u 100u 20n

* compare the charge of the next two frames with the reference
meas tran q2_step integ i(vstep) from=135.02u to=263.02u
meas tran q2_over integ i(vover) from=135.02u to=263.02u
meas tran q2_ref integ i(vref) from=135.02u to=263.02u
meas tran q2_sat integ i(vsat) from=135.02u to=263.02u
meas tran q3_step integ i(vstep) from=267.02u to=395.02u
meas tran q3_over integ i(vover) from=267.02u to=395.02u
meas tran q3_ref integ i(vref) from=267.02u to=395.02u
let error_step = 100 * (q2_step / q2_ref - 1)
let error_over = 100 * (q2_over / q2_ref - 1)
let error_sat = 100 * (q2_sat / q2_ref - 1)
let error3_step = 100 * (q3_step / q3_ref - 1)
let error3_over = 100 * (q3_over / q3_ref - 1)
echo "frame2_error_step_pct = $&error_step"
echo "frame2_error_overrange_pct = $&error_over"
echo "frame2_error_saturation_pct = $&error_sat"
echo "frame3_error_step_pct = $&error3_step"
echo "frame3_error_overrange_pct = $&error3_over"

* read PD against its settled level at the second frame's start
meas tran pd_settled find v(pd_ref) at=135.02u
meas tran pd_step_start find v(pd_step) at=135.02u
meas tran pd_over_start find v(pd_over) at=135.02u
let gap_step = (pd_settled - pd_step_start) * 1e3
let gap_over = (pd_settled - pd_over_start) * 1e3
echo "pd_below_settled_mv_step = $&gap_step"
echo "pd_below_settled_mv_overrange = $&gap_over"

* time from the second frame's start until M2 is within 1 % of the reference
let excess_step = i(vstep) / i(vref) - 1
let excess_over = i(vover) / i(vref) - 1
meas tran cross_step when excess_step = 0.01 fall=LAST
meas tran cross_over when excess_over = 0.01 fall=LAST
let settle_step = (cross_step - 135.02e-6) * 1e6
let settle_over = (cross_over - 135.02e-6) * 1e6
echo "settle_1pct_us_step = $&settle_step"
echo "settle_1pct_us_overrange = $&settle_over"
.endc
.end
