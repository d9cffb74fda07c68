LADCOL conversion gain against supply at 30 nA
* One channel measured as in the match bench, at 1.62 V and then at 1.98 V.
* The bias and the row clock run from the same supply.

.param vsup=1.62 ipd=30n cpd=8.8p vhold=0.9 tedge=200p

* supplies and bias
Vdd vdd 0 {vsup}
Vdgnd dgnd 0 0
Iref vdd iref 1u
Xbias iref vbn vbd vcas vref vrst vdd 0 dgnd ladcol_bias
Vrst rst 0 0
Vrstb rstb 0 {vsup}

* channel
Ipd pd 0 {ipd}
Cpd pd 0 {cpd}
Vclk clks 0 pulse(0 {vsup} {30n-tedge/2} {tedge} {tedge} {10n-tedge} 70n)
Rclk clks clk 500
Vhold vint 0 {vhold}
Xint pd vint rst rstb vrst vdd 0 ladcol_integrator
Xclk clk en stb vdd 0 0 ladcol_clkbuf
Xcmp vint vref stb vbn outp outn vdd 0 vdd 0 ladcol_comparator
Xdac outp outn en rst vint vbd vcas bit vdd 0 0 dgnd ladcol_dac
Cbit bit 0 5f

.control
* low supply
alterparam vsup=1.62
reset
op
let iop_low = i(vhold)
tran 20p 130n
meas tran qint_low integ i(vhold) from=90n to=130n
let conv_low = op1.iop_low/(op1.iop_low*40e-9 - qint_low)

* high supply
alterparam vsup=1.98
reset
op
let iop_high = i(vhold)
tran 20p 130n
meas tran qint_high integ i(vhold) from=90n to=130n
let conv_high = op2.iop_high/(op2.iop_high*40e-9 - qint_high)

* report
let mirror_low = op1.iop_low/30e-9
let mirror_high = op2.iop_high/30e-9
let packet_low_fc = (op1.iop_low*40e-9 - tran1.qint_low)*1e15
let packet_high_fc = (op2.iop_high*40e-9 - qint_high)*1e15
let gain_shift_pct = 100*abs(conv_high/tran1.conv_low - 1)
print mirror_low mirror_high packet_low_fc packet_high_fc gain_shift_pct
.endc
.end
