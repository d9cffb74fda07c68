* LADCOL zero-input drift

* power the blocks and the column bias
Vsupply vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u
Xbias iref vbn vbd vcas vref vrst vdd 0 dgnd ladcol_bias

* load PD with the photodiode capacitance only
* PD starts at VDD, where it settles with no current, to help the operating point
* The mirror stacks' inner nodes start at VDD too. With PD alone set, the
* operating point of the sixteen segments left PD 0.5 V low at ff.
Cpd pd 0 10.7p
.ic v(pd) = {vdd}
+ v(xint.m1a) = {vdd} v(xint.m1b) = {vdd} v(xint.m1c) = {vdd} v(xint.m1d) = {vdd}
+ v(xint.m1e) = {vdd} v(xint.m1f) = {vdd} v(xint.m1g) = {vdd}
+ v(xint.m2a) = {vdd} v(xint.m2b) = {vdd} v(xint.m2c) = {vdd} v(xint.m2d) = {vdd}
+ v(xint.m2e) = {vdd} v(xint.m2f) = {vdd} v(xint.m2g) = {vdd}

* reset for 3 us, then run a frame
Vrst rst_src 0 pwl(0 {vdd} 3u {vdd} 3.0002u 0)
Rrst rst_src rst 500
Vrstb rstb_src 0 pwl(0 0 3u 0 3.0002u {vdd})
Rrstb rstb_src rstb 500

* drive the row clock, 10 ns once a microsecond
Ven en_src 0 pulse(0 {vdd} 0.5u 200p 200p 9.8n 1u)
Ren en_src en 500

* hold the comparator outputs at a 0 decision
Voutp outp_src 0 0.2
Voutn outn_src 0 {vdd - 0.25}
Routp outp_src outp 2k
Routn outn_src outn 2k

Xint pd vint rst rstb vrst vdd 0 ladcol_integrator
Xdac outp outn en rst vint vbd vcas bit vdd 0 0 dgnd ladcol_dac

* load BIT with a column driver gate
XLP lp bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN ln bit 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
* Lower gmin tenfold, since the default puts about 3 pA of false current on VINT. Lower still, the operating point fails.
option reltol=1e-5 abstol=1e-15 vntol=1e-8 gmin=1e-13
echo "running reset and 30 us of frame"
tran 1n 33.45u

* check the start, since a failed operating point leaves PD low
meas tran pdstart find v(pd) at=0
meas tran supply find v(vdd) at=0
meas tran vreset find v(vint) at=2.9u
let pdgap = supply - pdstart
echo "pd_start_below_vdd_v = $&pdgap"
echo "vint_in_reset_v = $&vreset"

* take the slope between samples just ahead of EN, from 10 us after release
meas tran vstart find v(vint) at=13.45u
meas tran vstop find v(vint) at=33.45u
let slope = (vstop - vstart) / 20e-6
let cint = @c.xint.xci.c1[capacitance]
let leak = cint * slope * 1e9
let cint_ff = cint * 1e15
echo "c_int_ff = $&cint_ff"
* report the drift's size, and its sign for reading
let leak_size = abs(leak)
if pdgap < 0.05
  echo "vint_slope_v_per_s = $&slope"
  echo "drift_signed_na = $&leak"
  echo "leakage_na = $&leak_size"
else
  echo "error: PD did not start at VDD, no drift figure"
end
.endc
.end
