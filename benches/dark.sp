LADCOL dark reference pixel and the dark-current correction
* Three core pixels on the column's bias and line loads over one 128-cycle
* frame: the covered dark pixel in row 97, a 4 nA pixel with the kit's
* photodiode in row 98, and a 4 nA pixel with a photodiode of no dark current
* in row 99. There is no column line and no decimator. The three sit at the
* far end of the column, where the rails and bias lines drop most, so the dark
* pixel takes row 97 here and not the decimator's default row 1.

.param rail_vdd=0.3 rail_vss=0.3 rail_vdds=0.1 rail_vsss=0.16 rail_dgnd=0.5
.param cpd=10.5p ipd=4n
.param tcycle=1u tslot=10n tedge=200p
* PIX_RST switches where the decimator switches it, at the slot-99 clock edge
* 2.5 ns before a cycle boundary: it falls before the guard cycle at 3 us and
* rises after the spare cycle that follows 128 counted cycles.
.param trelease={3u-2.5n} trerise={133u-2.5n}

* supplies at the foot
Vdd vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u

* rails along the column, the three pixels in the far rows
Vidd_foot vdd vdd_foot 0
Rvdd_49 vdd_foot vdd_49 {49*rail_vdd}
Rvdd_97 vdd_49 vdd_97 {48*rail_vdd}
Rvdd_98 vdd_97 vdd_98 {rail_vdd}
Rvdd_99 vdd_98 vdd_99 {rail_vdd}
Rvss_49 0 vss_49 {49*rail_vss}
Rvss_97 vss_49 vss_97 {48*rail_vss}
Rvss_98 vss_97 vss_98 {rail_vss}
Rvss_99 vss_98 vss_99 {rail_vss}
Vidds_foot vdd vdds_foot 0
Rvdds_49 vdds_foot vdds_49 {49*rail_vdds}
Rvdds_97 vdds_49 vdds_97 {48*rail_vdds}
Rvdds_98 vdds_97 vdds_98 {rail_vdds}
Rvdds_99 vdds_98 vdds_99 {rail_vdds}
Rvsss_49 0 vsss_49 {49*rail_vsss}
Rvsss_97 vsss_49 vsss_97 {48*rail_vsss}
Rvsss_98 vsss_97 vsss_98 {rail_vsss}
Rvsss_99 vsss_98 vsss_99 {rail_vsss}
Rdgnd_49 dgnd dgnd_49 {49*rail_dgnd}
Rdgnd_97 dgnd_49 dgnd_97 {48*rail_dgnd}
Rdgnd_98 dgnd_97 dgnd_98 {rail_dgnd}
Rdgnd_99 dgnd_98 dgnd_99 {rail_dgnd}

* bias at the foot
Vibias vdd_foot vdd_bias 0
Xbias iref vbn vbd vcas vref vrst vdd_bias 0 dgnd ladcol_bias

* bias lines, 1 um of metal 2 over 10 mm, VRST 4 um wide
Rvbn vbn vbn_far 1.2k
Rvbd vbd vbd_far 1.2k
Rvcas vcas vcas_far 1.2k
Rvref vref vref_far 1.2k
Rvrst vrst vrst_far 300
Cvbn vbn_far 0 0.5p
Cvbd vbd_far 0 0.5p
Cvcas vcas_far 0 0.5p
Cvref vref_far 0 0.5p
Cvrst vrst_far 0 1p

* reset from the logic through its output resistance, the reset driver and the line
Vrst_logic rst_logic 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0 {trerise} 0 {trerise+tedge} {vdd})
Rrst_logic rst_logic rst_in 500
Xrstdrv rst_in pix_rst vdd_foot 0 ladcol_rstdrv
Rrst_a pix_rst pix_rst_mid 600
Rrst_b pix_rst_mid pix_rst_far 600
Crst_mid pix_rst_mid 0 0.5p
Crst_far pix_rst_far 0 0.5p

* the dark pixel's own reset line, held low for the whole run
Vrst_dark_logic rst_dark_logic 0 pwl(0 0 {trerise+tedge} 0)
Rrst_dark_logic rst_dark_logic rst_dark_in 500
Xrstdrv_dark rst_dark_in pix_rst_dark vdd_foot 0 ladcol_rstdrv
Crst_dark pix_rst_dark 0 0.5p

* row clocks, 200 ps edges through 500 Ohm
Vclk_97 clks_97 0 pulse(0 {vdd} {97*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Vclk_98 clks_98 0 pulse(0 {vdd} {98*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Vclk_99 clks_99 0 pulse(0 {vdd} {99*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Rclk_97 clks_97 clk_97 500
Rclk_98 clks_98 clk_98 500
Rclk_99 clks_99 clk_99 500

* photodiodes
* Rows 97 and 98 carry the kit's n+/p-well diode of 100 x 100 um behind an
* ammeter, which brings its own junction capacitance. Row 99 has the current
* source and Cpd of the column bench, with no dark current.
Vidiode_97 pd_97 pdd_97 0
Xdiode_97 vss_97 pdd_97 sky130_fd_pr__diode_pw2nd_05v5 area=1e4 perim=400
Ipd_98 pd_98 vss_98 {ipd}
Vidiode_98 pd_98 pdd_98 0
Xdiode_98 vss_98 pdd_98 sky130_fd_pr__diode_pw2nd_05v5 area=1e4 perim=400
Ipd_99 pd_99 vss_99 {ipd}
Cpd_99 pd_99 vss_99 {cpd}

* column driver loads
* Each pixel drives its own node with 2.5 pF, about half of the drawn column's
* 4.8 pF, so that its driver draws current from VDDS and VSSS. With 4.8 pF on the
* row's rails the dark pixel's PD moved 4.6 to 9.2 uV over the frame at tt, more
* than the bench allows, and it gave no figure.
Ccol_97 col_97 vss_97 2.5p
Ccol_98 col_98 vss_98 2.5p
Ccol_99 col_99 vss_99 2.5p
Rcol_97 col_97 vss_97 1g
Rcol_98 col_98 vss_98 1g
Rcol_99 col_99 vss_99 1g

* pixels with their own supply and packet ammeters
Vivdd_97 vdd_97 vddp_97 0
Vipkt_97 dgndp_97 dgnd_97 0
Vivdds_97 vdds_97 vddsp_97 0
X97 pd_97 clk_97 pix_rst_dark col_97 vref_far vrst_far vbn_far vbd_far vcas_far vddp_97 vss_97 dgndp_97 vddsp_97 vsss_97 vint_97 ladcol_pixel_core
Vivdd_98 vdd_98 vddp_98 0
Vipkt_98 dgndp_98 dgnd_98 0
Vivdds_98 vdds_98 vddsp_98 0
X98 pd_98 clk_98 pix_rst_far col_98 vref_far vrst_far vbn_far vbd_far vcas_far vddp_98 vss_98 dgndp_98 vddsp_98 vsss_98 vint_98 ladcol_pixel_core
Vivdd_99 vdd_99 vddp_99 0
Vipkt_99 dgndp_99 dgnd_99 0
Vivdds_99 vdds_99 vddsp_99 0
X99 pd_99 clk_99 pix_rst_far col_99 vref_far vrst_far vbn_far vbd_far vcas_far vddp_99 vss_99 dgndp_99 vddsp_99 vsss_99 vint_99 ladcol_pixel_core

* lumped loads of the other 97 rows at row 49, as in the column bench, without the column line
* integrators at the top of the band, dumped into VRST at reset
XLrst vrst_mid_int pix_rst_mid vrst_far vss_49 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=97
XLcint vrst_mid_int vss_49 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=97
* reset complement inverters and steering gates on PIX_RST
XLrstbp lrstb pix_rst_mid vdd_49 vdd_49 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=97
XLrstbn lrstb pix_rst_mid vss_49 vss_49 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=97
XLsteer vss_49 pix_rst_mid vss_49 vdd_49 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=97
XLbitrst vss_49 pix_rst_mid vss_49 vss_49 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=97
* comparator preamps: tails on VBN, one input of each pair on VREF
XLtail ltail vbn_far vss_49 vss_49 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=97
XLinref lpre vref_far ltail vss_49 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=97
XLload lpre lpre vdd_49 vdd_49 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=97
* DAC sinks on VBD and DGND, cascode gate drivers on VCAS, split between the foot and the far end
XLsink_near lsinkd vbd dgnd_49 vss_49 sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=144
XLsink_far lsinkd vbd_far dgnd_49 vss_49 sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=147
XLcasdrv_near lcgate vdds_49 vcas vcas sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=48
XLcasdrv_far lcgate vdds_49 vcas_far vcas_far sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=49
* per-pixel decoupling of VCAS, VBD and the quiet rails
XLccas_near vcas vss_49 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=48
XLccas_far vcas_far vss_49 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=49
XLcbd_near vbd dgnd_49 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=48
XLcbd_far vbd_far dgnd_49 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=49
XLcq vss_49 vdd_49 vss_49 vss_49 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=194
Rlsinkd lsinkd dgnd_49 1g
Rlcgate lcgate vss_49 1g

* start the integrators in the band
* The dark pixel is never reset, so its V_int starts at about VRST, below
* VREF at every corner. The operating point can leave its comparator latch
* undecided or high and take a packet in the first pulse, which would drop
* V_int below its band, so the latch and the hold stage start on a 0. The
* operating point puts every PD where its mirror carries the diode's current,
* which for the dark pixel is the dark current alone.
.ic v(vint_97)=0.68 v(x97.xcmp.lat_p)=0 v(x97.xcmp.lat_n)={vdd} v(x97.xdac.qn)={vdd} v(x97.xdac.qp)=0 v(vint_98)=0.675 v(vint_99)=0.675 v(vrst_mid_int)=1.0

* The step limit is 50 ns, against the column bench's 5 ns, because between the
* pulses V_int only ramps. It cuts the run by a third and moves N* by under 0.1%.
.tran 0.2n 133.2u 0 50n
.control
* lower gmin, since the default across every junction on PD and V_int is of the order of the dark current
option gmin=1e-15
save vdd pix_rst_far pix_rst_dark clk_97 clk_98 clk_99 vint_97 vint_98 vint_99 pd_97 pd_98 pd_99 vdd_97 vdd_98 vdd_99
+ vidiode_97#branch vidiode_98#branch
+ vivdd_97#branch vivdd_98#branch vivdd_99#branch vivdds_97#branch vivdds_98#branch vivdds_99#branch
+ vipkt_97#branch vipkt_98#branch vipkt_99#branch vibias#branch vbd_far vcas_far vrst_far vref_far
run

* write the waveforms for the measurement
let pix_rst = v(pix_rst_far)
let vsg_97 = v(vdd_97) - v(pd_97)
let vsg_98 = v(vdd_98) - v(pd_98)
let vsg_99 = v(vdd_99) - v(pd_99)
let idiode_97 = i(vidiode_97)
let idiode_98 = i(vidiode_98)
let ipkt_97 = i(vipkt_97)
let ipkt_98 = i(vipkt_98)
let ipkt_99 = i(vipkt_99)
let ivdd_97 = i(vivdd_97) + i(vivdds_97)
let ivdd_98 = i(vivdd_98) + i(vivdds_98)
let ivdd_99 = i(vivdd_99) + i(vivdds_99)
let i_foot = i(vibias)
let vbd = v(vbd_far)
let vcas = v(vcas_far)
let vrst = v(vrst_far)
let vref = v(vref_far)
set wr_singlescale
set wr_vecnames
wrdata dark.dat vdd pix_rst pix_rst_dark clk_97 clk_98 clk_99 vint_97 vint_98 vint_99 pd_97 pd_98 pd_99 vsg_97 vsg_98 vsg_99
+ idiode_97 idiode_98 ipkt_97 ipkt_98 ipkt_99 ivdd_97 ivdd_98 ivdd_99 i_foot vbd vcas vrst vref
.endc
.end
