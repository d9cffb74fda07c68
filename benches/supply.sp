LADCOL conversion gain against supply at 30 nA
* One core pixel measured as in the match bench, at 1.62 V and then at
* 1.98 V. The bias, the reset driver and the row clock run from the same supply.

.param vsup=1.62 ipd=30n cpd=10.7p vhold=0.9 tedge=200p

* supplies and bias
Vdd vdd 0 {vsup}
Vdgnd dgnd 0 0
Iref vdd iref 1u
Xbias iref vbn vbd vcas vref vrst vdd 0 dgnd ladcol_bias

* pixel reset held low through the column's reset driver
Vrstin rst_in 0 0
Xrstdrv rst_in pix_rst vdd 0 ladcol_rstdrv
Crst pix_rst 0 2p

* column line, the drawn cell's 100 rows, and the receiver
Ccol col 0 4.8p
Xrx col col_out vdd 0 ladcol_colrx

* channel, pulsed in slot 3
Ipd pd 0 {ipd}
Cpd pd 0 {cpd}
Vclk clks 0 pulse(0 {vsup} {30n-tedge/2} {tedge} {tedge} {10n-tedge} 70n)
Rclk clks clk 500
Vhold vint 0 {vhold}
Xpix pd clk pix_rst col vref vrst vbn vbd vcas vdd 0 dgnd vdd 0 vint ladcol_pixel_core

.control
save vhold#branch vref

* low supply
alterparam vsup=1.62
reset
op
let iop_low = i(vhold)
tran 20p 130n
meas tran qint_low integ i(vhold) from=90n to=130n
meas tran vref_low find v(vref) at=90n
let conv_low = op1.iop_low/(op1.iop_low*40e-9 - qint_low)

* high supply
alterparam vsup=1.98
reset
op
let iop_high = i(vhold)
tran 20p 130n
meas tran qint_high integ i(vhold) from=90n to=130n
meas tran vref_high find v(vref) at=90n
let conv_high = op2.iop_high/(op2.iop_high*40e-9 - qint_high)

* report only where both supplies converted one packet from a held V_int above VREF
let mirror_low = op1.iop_low/30e-9
let mirror_high = op2.iop_high/30e-9
let packet_low_fc = (op1.iop_low*40e-9 - tran1.qint_low)*1e15
let packet_high_fc = (op2.iop_high*40e-9 - qint_high)*1e15
print mirror_low mirror_high packet_low_fc packet_high_fc tran1.vref_low vref_high
let sane = (tran1.vref_low lt 0.85) and (vref_high lt 0.85) and (packet_low_fc gt 60) and (packet_low_fc lt 100) and (packet_high_fc gt 60) and (packet_high_fc lt 100)
if sane
  let gain_shift_pct = 100*abs(conv_high/tran1.conv_low - 1)
  print gain_shift_pct
else
  echo "error: the channel did not convert where the gain is measured, no figure"
end
.endc
.end
