LADCOL two-channel conversion gain match at 30 nA
* Two core pixels on a shared bias, each with V_int held 0.1 V above VREF by
* an ammeter source on its test port. The mirror gain comes from the operating
* point and the packet from one pulse in each channel's own slot. Every
* decision under mismatch is then a 1.

.param ipd=30n cpd=10.5p vhold=0.9 tedge=200p

* supplies and shared bias
Vdd vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u
Xbias iref vbn vbd vcas vref vrst vdd 0 dgnd ladcol_bias

* pixel reset held low through the column's reset driver
Vrstin rst_in 0 0
Xrstdrv rst_in pix_rst vdd 0 ladcol_rstdrv
Crst pix_rst 0 2p

* the other 98 rows' loads on the shared bias lines, as in the column
XLsink lsinkd vbd dgnd 0 sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=294
XLcasdrv lcgate vdd vcas vcas sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=98
XLtail ltail vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=98
XLinref lpre vref ltail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=98
XLload lpre lpre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=98
XLccas vcas 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=98
XLcbd vbd dgnd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=98
Rlsinkd lsinkd dgnd 1g
Rlcgate lcgate 0 1g

* column line, the drawn cell's 100 rows, and the receiver
Ccol col 0 4.8p
Xrx col col_out vdd 0 ladcol_colrx

* channel A, pulsed in slot 3
Ipd_a pd_a 0 {ipd}
Cpd_a pd_a 0 {cpd}
Vclk_a clks_a 0 pulse(0 {vdd} {30n-tedge/2} {tedge} {tedge} {10n-tedge} 70n)
Rclk_a clks_a clk_a 500
Vhold_a vint_a 0 {vhold}
Xa pd_a clk_a pix_rst col vref vrst vbn vbd vcas vdd 0 dgnd vdd 0 vint_a ladcol_pixel_core

* channel B, pulsed in slot 4
Ipd_b pd_b 0 {ipd}
Cpd_b pd_b 0 {cpd}
Vclk_b clks_b 0 pulse(0 {vdd} {40n-tedge/2} {tedge} {tedge} {10n-tedge} 70n)
Rclk_b clks_b clk_b 500
Vhold_b vint_b 0 {vhold}
Xb pd_b clk_b pix_rst col vref vrst vbn vbd vcas vdd 0 dgnd vdd 0 vint_b ladcol_pixel_core

.control
* mirror gain from the operating point
op
let gain_a = i(vhold_a)/30e-9
let gain_b = i(vhold_b)/30e-9
let iop_a = i(vhold_a)
let iop_b = i(vhold_b)

* packets from one pulse each
* The first pulse of each channel decides on the held V_int, so its second
* pulse carries exactly one packet.
save vhold_a#branch vhold_b#branch vref
tran 20p 160n
meas tran qint_a integ i(vhold_a) from=90n to=140n
meas tran qint_b integ i(vhold_b) from=100n to=150n
meas tran vref_level find v(vref) at=90n
let qpkt_a = op1.iop_a*50e-9 - qint_a
let qpkt_b = op1.iop_b*50e-9 - qint_b

* report only where the held V_int is above VREF and both packets sit near 80 fC
let packet_a_fc = qpkt_a*1e15
let packet_b_fc = qpkt_b*1e15
let mirror_a = op1.gain_a
let mirror_b = op1.gain_b
print mirror_a mirror_b packet_a_fc packet_b_fc vref_level
let sane = (vref_level lt 0.85) and (packet_a_fc gt 60) and (packet_a_fc lt 100) and (packet_b_fc gt 60) and (packet_b_fc lt 100) and (mirror_a gt 0.9) and (mirror_a lt 1.1) and (mirror_b gt 0.9) and (mirror_b lt 1.1)
if sane
  let conv_a = op1.gain_a/qpkt_a
  let conv_b = op1.gain_b/qpkt_b
  let gain_diff_signed_pct = 100*(conv_a/conv_b - 1)
  let gain_diff_pct = abs(gain_diff_signed_pct)
  print gain_diff_signed_pct gain_diff_pct
else
  echo "error: a channel did not convert where the match is measured, no figure"
end
.endc
.end
