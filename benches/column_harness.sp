* LADCOL column harness

.param rail_vdd=0.3 rail_vss=0.3 rail_vdds=0.1 rail_vsss=0.16 rail_dgnd=0.5
.param cpd=10.5p ipd_0=60n ipd_98=4n ipd_99=10n
.param tcycle=1u tslot=10n tedge=200p
* A frame of 128 counted cycles repeats every 132 cycles, with the guard, the
* spare and two reset cycles. A deck records more frames by raising frames.
.param frames=1 tframe={132*tcycle}

* supplies at the foot
Vdd vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u

* rails along the column
* The switching rails VDDS and VSSS are 30 um of metal 5 (0.1 Ohm a row) and
* of metal 4 (0.16 Ohm a row), because each column driver draws about 2 mA
* peaks from them. The quiet rails VDD and VSS carry about 2 uA a row and are
* 10 um of metal 5 and 16 um of metal 4 (0.3 Ohm a row). DGND is 10 um of
* metal 4 (0.5 Ohm a row), so the far row's sink loses under 0.5 mV.
Vidd_foot vdd vdd_foot 0
Rvdd_0 vdd_foot vdd_0 {rail_vdd}
Rvdd_49 vdd_0 vdd_49 {48*rail_vdd}
Rvdd_98 vdd_49 vdd_98 {49*rail_vdd}
Rvdd_99 vdd_98 vdd_99 {rail_vdd}
Rvss_0 0 vss_0 {rail_vss}
Rvss_49 vss_0 vss_49 {48*rail_vss}
Rvss_98 vss_49 vss_98 {49*rail_vss}
Rvss_99 vss_98 vss_99 {rail_vss}
Vidds_foot vdd vdds_foot 0
Rvdds_0 vdds_foot vdds_0 {rail_vdds}
Rvdds_49 vdds_0 vdds_49 {48*rail_vdds}
Rvdds_98 vdds_49 vdds_98 {49*rail_vdds}
Rvdds_99 vdds_98 vdds_99 {rail_vdds}
Rvsss_0 0 vsss_0 {rail_vsss}
Rvsss_49 vsss_0 vsss_49 {48*rail_vsss}
Rvsss_98 vsss_49 vsss_98 {49*rail_vsss}
Rvsss_99 vsss_98 vsss_99 {rail_vsss}
Rdgnd_0 dgnd dgnd_0 {rail_dgnd}
Rdgnd_49 dgnd_0 dgnd_49 {48*rail_dgnd}
Rdgnd_98 dgnd_49 dgnd_98 {49*rail_dgnd}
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

* column line, 2 um of metal 3, 235 Ohm and 1.5 pF of wire
Rcol_a col col_mid 118
Rcol_b col_mid col_far 117
Ccol_foot col 0 0.5p
Ccol_mid col_mid 0 0.5p
Ccol_far col_far 0 0.5p

* reset line, 1 um of metal 2
Rrst_a pix_rst pix_rst_mid 600
Rrst_b pix_rst_mid pix_rst_far 600
Crst_mid pix_rst_mid 0 0.5p
Crst_far pix_rst_far 0 0.5p

* dark-row reset line beside it, 0.6 um of metal 3
Rrst_dark_a pix_rst_dark pix_rst_dark_mid 390
Rrst_dark_b pix_rst_dark_mid pix_rst_dark_far 390
Crst_dark_mid pix_rst_dark_mid 0 0.5p
Crst_dark_far pix_rst_dark_far 0 0.5p

* row clocks
* Each row's clock comes from its own driver with 200 ps edges and 500 Ohm.
Vclk_0 clks_0 0 pulse(0 {vdd} {0*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Vclk_98 clks_98 0 pulse(0 {vdd} {98*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Vclk_99 clks_99 0 pulse(0 {vdd} {99*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Rclk_0 clks_0 clk_0 500
Rclk_98 clks_98 clk_98 500
Rclk_99 clks_99 clk_99 500

* photodiodes: current and junction capacitance to the row's substrate, no dark current
Ipd_0 pd_0 vss_0 {ipd_0}
Ipd_98 pd_98 vss_98 {ipd_98}
Ipd_99 pd_99 vss_99 {ipd_99}
Cpd_0 pd_0 vss_0 {cpd}
Cpd_98 pd_98 vss_98 {cpd}
Cpd_99 pd_99 vss_99 {cpd}

* converting pixels with their own supply and packet ammeters
Vivdd_0 vdd_0 vddp_0 0
Vipkt_0 dgndp_0 dgnd_0 0
Vivdds_0 vdds_0 vddsp_0 0
X0 pd_0 clk_0 pix_rst pix_rst_dark col vref vrst vbn vbd vcas vddp_0 vss_0 dgndp_0 vddsp_0 vsss_0 ladcol_pixel
Vivdd_98 vdd_98 vddp_98 0
Vipkt_98 dgndp_98 dgnd_98 0
Vivdds_98 vdds_98 vddsp_98 0
X98 pd_98 clk_98 pix_rst_far pix_rst_dark_far col_far vref_far vrst_far vbn_far vbd_far vcas_far vddp_98 vss_98 dgndp_98 vddsp_98 vsss_98 ladcol_pixel
Vivdd_99 vdd_99 vddp_99 0
Vipkt_99 dgndp_99 dgnd_99 0
Vivdds_99 vdds_99 vddsp_99 0
X99 pd_99 clk_99 pix_rst_far pix_rst_dark_far col_far vref_far vrst_far vbn_far vbd_far vcas_far vddp_99 vss_99 dgndp_99 vddsp_99 vsss_99 ladcol_pixel

* lumped loads of the other 97 rows at row 49
* One of them is the dark row, which takes its reset from PIX_RST_DARK and never
* dumps its integrator, so the reset loads count 96 rows.
* off column drivers: junctions on COL
XLcolp col_mid vdds_49 vdds_49 vdds_49 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=1.45 pd=5.29 ps=10.58 m=194
XLcoln col_mid vsss_49 vss_49 vss_49 sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.203 as=0.406 pd=1.69 ps=3.38 m=194
* integrators at the top of the band, dumped into VRST at reset
XLrst vrst_mid_int pix_rst_mid vrst_far vss_49 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=96
XLcint vrst_mid_int vss_49 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=96
* reset complement inverters and steering gates on PIX_RST
XLrstbp lrstb pix_rst_mid vdd_49 vdd_49 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=96
XLrstbn lrstb pix_rst_mid vss_49 vss_49 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=96
XLsteer vss_49 pix_rst_mid vss_49 vdd_49 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=96
XLbitrst vss_49 pix_rst_mid vss_49 vss_49 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=96
* the dark row's reset gates on its own line, held low once settled
XLdark_rstbp ldark_rstb pix_rst_dark_mid vdd_49 vdd_49 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLdark_rstbn ldark_rstb pix_rst_dark_mid vss_49 vss_49 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLdark_steer vss_49 pix_rst_dark_mid vss_49 vdd_49 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLdark_bitrst vss_49 pix_rst_dark_mid vss_49 vss_49 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* comparator preamps: tails on VBN, one input of each pair on VREF
XLtail ltail vbn_far vss_49 vss_49 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=97
XLinref lpre vref_far ltail vss_49 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=97
XLload lpre lpre vdd_49 vdd_49 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=97
* DAC sinks on VBD and DGND, cascode gate drivers on VCAS
* The loads and decoupling of VBD and VCAS are split between the foot and the
* far end, because they lie along the whole line. Lumped at the far end they
* made the far rows stiffer than the foot, against the real column. Both halves
* return to the row-49 rails, whose 24 Ohm is small against the 1.2 kOhm line.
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

* column receiver and reset driver at the foot
Vifoot_rx vdd_foot vdd_rx 0
Xrx col col_out vdd_rx 0 ladcol_colrx
Xrstdrv pix_rst_logic pix_rst vdd_rx 0 ladcol_rstdrv
Xrstdrv_dark pix_rst_dark_logic pix_rst_dark vdd_rx 0 ladcol_rstdrv

* logic reset
Vrstn rstn 0 pwl(0 0 200n 0 {200n+tedge} {vdd})
Vfsel fsel 0 0

* read port sequence after each frame: rows 0, 98, 99
Vrr0 rr0 0 pulse(0 {vdd} 137u {tedge} {tedge} {2u-tedge} {tframe})
Vrr1 rr1 0 pulse(0 {vdd} 135u {tedge} {tedge} {4u-tedge} {tframe})
Vrr2 rr2 0 0
Vrr3 rr3 0 0
Vrr4 rr4 0 0
Vrr5 rr5 0 pulse(0 {vdd} 135u {tedge} {tedge} {4u-tedge} {tframe})
Vrr6 rr6 0 pulse(0 {vdd} 135u {tedge} {tedge} {4u-tedge} {tframe})

* decimator, co-simulated in Icarus
* The slot clock SCLK runs inside the co-simulation, rising 7.5 ns into each
* slot from time zero like the row clocks. Clocked from ngspice it put 200
* events a microsecond on the analog time axis and cost more than the pixels.
* SLOT_MARK is high from the decimator's slot-0 edge to its slot-1 edge, and the
* measurement places every sample instant from it.
* Bridges switch at half supply with 100 ps delays, set explicitly.

* time points for the co-simulation
* An output that changes inside an analog step longer than the 100 ps output
* delay makes d_cosim cut the step back to it, and when ngspice rejects the
* shortened step the shim reports a time reversal, which voids the run. A time
* point 50 ps after each slot clock edge where an output can change keeps
* every change inside the delay: slots 0 and 1 (SLOT_MARK, row 0's sample),
* 2 and 3 (frame_done, the stored counts), 98 and 99 (the far rows' samples,
* PIX_RST).
.param tpoint={7.5n+50p}
Vtpoint_a tpoint_a 0 pulse(0 1 {tpoint} {tslot} {tslot} {tcycle-3*tslot} {tcycle})
Vtpoint_b tpoint_b 0 pulse(0 1 {tpoint+2*tslot} {tslot} {tslot} {tcycle-5*tslot} {tcycle})
Rtpoint_a tpoint_a 0 1meg
Rtpoint_b tpoint_b 0 1meg

.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ladcol_decimator_sclk_cosim.vvp"] delay=100p
Ain [rstn clk_0 col_out fsel fsel rr0 rr1 rr2 rr3 rr4 rr5 rr6] [d_rstn d_sync d_col d_fs0 d_fs1 d_rr0 d_rr1 d_rr2 d_rr3 d_rr4 d_rr5 d_rr6] to_logic
* d_cosim puts the first node of a bracket on the highest bit of its vector
Adec [d_rr6 d_rr5 d_rr4 d_rr3 d_rr2 d_rr1 d_rr0 d_fs1 d_fs0 d_col d_sync d_rstn]
+ [d_pixrstdark d_rc12 d_rc11 d_rc10 d_rc9 d_rc8 d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_mark d_sample d_fault d_settled d_done d_pixrst] decimator
Aout [d_pixrst d_pixrstdark d_done d_mark d_sample d_rc0 d_rc1 d_rc2 d_rc3 d_rc4 d_rc5 d_rc6 d_rc7 d_rc8 d_rc9 d_rc10 d_rc11 d_rc12] [pix_rst_logic pix_rst_dark_logic frame_done slot_mark sample rc0 rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 rc10 rc11 rc12] to_analog

* start the integrators in the band
* The logic's outputs are low at the operating point, so the pixels start out of
* reset with V_int free. Left alone V_int rails, M2 leaves saturation, and the
* first reset drags the stack's channel charge onto PD, which then settles for
* longer than the frame. The 97 lumped integrators start at the band top, so the
* first reset dumps their charge into VRST.
.ic v(x0.vint)=0.675 v(x98.vint)=0.675 v(x99.vint)=0.675 v(vrst_mid_int)=1.0

.tran 0.2n {139u+(frames-1)*tframe} 0 5n
.control
save vdd slot_mark pix_rst_far col frame_done sample rc0 rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 rc10 rc11 rc12
+ rr0 rr1 rr2 rr3 rr4 rr5 rr6 clk_0 clk_98 clk_99 x0.vint x98.vint x99.vint
+ vivdd_0#branch vivdd_98#branch vivdd_99#branch vivdds_0#branch vivdds_98#branch vivdds_99#branch vipkt_0#branch vipkt_98#branch vipkt_99#branch
+ vibias#branch vifoot_rx#branch vbd_far vcas_far vrst_far vref_far
run

* write the waveforms for the measurement
let pix_rst = v(pix_rst_far)
let rd_row_0 = v(rr0)
let rd_row_1 = v(rr1)
let rd_row_2 = v(rr2)
let rd_row_3 = v(rr3)
let rd_row_4 = v(rr4)
let rd_row_5 = v(rr5)
let rd_row_6 = v(rr6)
let rd_count_0 = v(rc0)
let rd_count_1 = v(rc1)
let rd_count_2 = v(rc2)
let rd_count_3 = v(rc3)
let rd_count_4 = v(rc4)
let rd_count_5 = v(rc5)
let rd_count_6 = v(rc6)
let rd_count_7 = v(rc7)
let rd_count_8 = v(rc8)
let rd_count_9 = v(rc9)
let rd_count_10 = v(rc10)
let rd_count_11 = v(rc11)
let rd_count_12 = v(rc12)
let vint_0 = v(x0.vint)
let vint_98 = v(x98.vint)
let vint_99 = v(x99.vint)
let ipkt_0 = i(vipkt_0)
let ipkt_98 = i(vipkt_98)
let ipkt_99 = i(vipkt_99)
let ivdd_0 = i(vivdd_0) + i(vivdds_0)
let ivdd_98 = i(vivdd_98) + i(vivdds_98)
let ivdd_99 = i(vivdd_99) + i(vivdds_99)
let i_foot = i(vibias) + i(vifoot_rx)
let vbd = v(vbd_far)
let vcas = v(vcas_far)
let vrst = v(vrst_far)
let vref = v(vref_far)
set wr_singlescale
set wr_vecnames
wrdata column.dat vdd slot_mark pix_rst col sample frame_done rd_row_0 rd_row_1 rd_row_2 rd_row_3 rd_row_4 rd_row_5 rd_row_6
+ rd_count_0 rd_count_1 rd_count_2 rd_count_3 rd_count_4 rd_count_5 rd_count_6 rd_count_7 rd_count_8 rd_count_9 rd_count_10 rd_count_11 rd_count_12
+ clk_0 clk_98 clk_99 vint_0 vint_98 vint_99 ipkt_0 ipkt_98 ipkt_99 ivdd_0 ivdd_98 ivdd_99 i_foot vbd vcas vrst vref
.endc
