* LADCOL model parameters, packet step and integration capacitance

* power the blocks and bias them from the column's own bias block
Vsupply vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u
Xbias iref vbn vbd vcas vref vrst vdd 0 dgnd ladcol_bias

* release reset at 0.1 us
Vrst rst_src 0 pwl(0 {vdd} 0.1u {vdd} 0.1002u 0)
Rrst rst_src rst 500
Vrstb rstb_src 0 pwl(0 0 0.1u 0 0.1002u {vdd})
Rrstb rstb_src rstb 500

* drive the row clock, 10 ns once a microsecond from 0.2 us
Ven en_src 0 pulse(0 {vdd} 0.2u 200p 200p 9.8n 1u)
Ren en_src en 500

* pull the photocurrent out of PD, with the photodiode capacitance
* The parameter script sets ipd so that the mirror's copy is 60 nA.
.param ipd = 60n
Ipd pd 0 {ipd}
Cpd pd 0 10.7p

* drive the comparator outputs, partial swing, settling 11 ns after each EN edge
* Decisions give bits 0 1 0 1 0 in pulses 0 to 4, so steps 0 and 2 carry a packet and steps 1 and 3 none.
.param hi = {vdd - 0.25}
.param lo = 0.2
.param mid = {vdd / 2}
Voutp outp_src 0 pwl(0 {hi} 0.1u {hi} 0.1002u {lo}
+ 0.2015u {lo} 0.2017u {mid} 0.211u {mid} 0.2112u {hi}
+ 1.2015u {hi} 1.2017u {mid} 1.211u {mid} 1.2112u {lo}
+ 2.2015u {lo} 2.2017u {mid} 2.211u {mid} 2.2112u {hi}
+ 3.2015u {hi} 3.2017u {mid} 3.211u {mid} 3.2112u {lo}
+ 4.2015u {lo})
Voutn outn_src 0 pwl(0 {lo} 0.1u {lo} 0.1002u {hi}
+ 0.2015u {hi} 0.2017u {mid} 0.211u {mid} 0.2112u {lo}
+ 1.2015u {lo} 1.2017u {mid} 1.211u {mid} 1.2112u {hi}
+ 2.2015u {hi} 2.2017u {mid} 2.211u {mid} 2.2112u {lo}
+ 3.2015u {lo} 3.2017u {mid} 3.211u {mid} 3.2112u {hi}
+ 4.2015u {hi})
Routp outp_src outp 2k
Routn outn_src outn 2k

* load BIT with a column driver gate
XLP lp bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN ln bit 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xint pd vint rst rstb vrst vdd 0 ladcol_integrator
Xdac outp outn en rst vint vbd vcas bit vdd 0 0 dgnd ladcol_dac

.control
option reltol=1e-5
save vint vref vrst bit
tran 20p 4.3u
echo "running packet transient done"

* V_int 40 ns after each pulse, pulses 0 to 4
meas tran vint_0 find v(vint) at=0.25u
meas tran vint_1 find v(vint) at=1.25u
meas tran vint_2 find v(vint) at=2.25u
meas tran vint_3 find v(vint) at=3.25u
meas tran vint_4 find v(vint) at=3.25u+1u

* bias levels at the end of the run
meas tran vref_v find v(vref) at=4.25u
meas tran vrst_v find v(vrst) at=4.25u
echo "packet_done = 1"
.endc
.end
