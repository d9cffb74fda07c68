* LADCOL column harness

.param rail_vdd=0.3 rail_vss=0.3 rail_vdds=0.1 rail_vsss=0.16 rail_dgnd=0.5 rail_foot=0.12
.param cpd=10.5p ipd_0=60n ipd_98=4n ipd_99=10n
.param tcycle=1u tslot=10n tedge=200p
* A frame of 128 counted cycles repeats every 132 cycles, with the guard, the
* spare and two reset cycles. A deck records more frames by raising frames.
.param frames=1 tframe={132*tcycle}

* supplies at the foot
Vdd vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u

* rails along column A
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

* rails of column B, joined to A's at the foot
* The foot straps are 40 um of metal 5 over the 160 um between the two
* columns' feet (0.12 Ohm). B's ladder has A's resistances.
Rfoot_vdd vdd_foot vdd_b_foot {rail_foot}
Rfoot_vss 0 vss_b_foot {rail_foot}
Rfoot_vdds vdds_foot vdds_b_foot {rail_foot}
Rfoot_vsss 0 vsss_b_foot {rail_foot}
Rfoot_dgnd dgnd dgnd_b_foot {rail_foot}
Rvdd_b_0 vdd_b_foot vdd_b_0 {rail_vdd}
Rvdd_b_49 vdd_b_0 vdd_b_49 {48*rail_vdd}
Rvdd_b_98 vdd_b_49 vdd_b_98 {49*rail_vdd}
Rvdd_b_99 vdd_b_98 vdd_b_99 {rail_vdd}
Rvss_b_0 vss_b_foot vss_b_0 {rail_vss}
Rvss_b_49 vss_b_0 vss_b_49 {48*rail_vss}
Rvss_b_98 vss_b_49 vss_b_98 {49*rail_vss}
Rvss_b_99 vss_b_98 vss_b_99 {rail_vss}
Rvdds_b_0 vdds_b_foot vdds_b_0 {rail_vdds}
Rvdds_b_49 vdds_b_0 vdds_b_49 {48*rail_vdds}
Rvdds_b_98 vdds_b_49 vdds_b_98 {49*rail_vdds}
Rvdds_b_99 vdds_b_98 vdds_b_99 {rail_vdds}
Rvsss_b_0 vsss_b_foot vsss_b_0 {rail_vsss}
Rvsss_b_49 vsss_b_0 vsss_b_49 {48*rail_vsss}
Rvsss_b_98 vsss_b_49 vsss_b_98 {49*rail_vsss}
Rvsss_b_99 vsss_b_98 vsss_b_99 {rail_vsss}
Rdgnd_b_0 dgnd_b_foot dgnd_b_0 {rail_dgnd}
Rdgnd_b_49 dgnd_b_0 dgnd_b_49 {48*rail_dgnd}
Rdgnd_b_98 dgnd_b_49 dgnd_b_98 {49*rail_dgnd}
Rdgnd_b_99 dgnd_b_98 dgnd_b_99 {rail_dgnd}

* bias at the foot, shared by the four columns
Vibias vdd_foot vdd_bias 0
Xbias iref vbn vbd vcas vref vrst vdd_bias 0 dgnd ladcol_bias

* bias lines of column A, 1 um of metal 2 over 10 mm, VRST 4 um wide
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

* bias lines of column B, the same
Rvbn_b vbn vbn_b_far 1.2k
Rvbd_b vbd vbd_b_far 1.2k
Rvcas_b vcas vcas_b_far 1.2k
Rvref_b vref vref_b_far 1.2k
Rvrst_b vrst vrst_b_far 300
Cvbn_b vbn_b_far 0 0.5p
Cvbd_b vbd_b_far 0 0.5p
Cvcas_b vcas_b_far 0 0.5p
Cvref_b vref_b_far 0 0.5p
Cvrst_b vrst_b_far 0 1p

* bias lines of the two other columns, as one line of both
Rvbn_cd vbn vbn_cd_far 600
Rvbd_cd vbd vbd_cd_far 600
Rvcas_cd vcas vcas_cd_far 600
Rvref_cd vref vref_cd_far 600
Rvrst_cd vrst vrst_cd_far 150
Cvbn_cd vbn_cd_far 0 1p
Cvbd_cd vbd_cd_far 0 1p
Cvcas_cd vcas_cd_far 0 1p
Cvref_cd vref_cd_far 0 1p
Cvrst_cd vrst_cd_far 0 2p

* column lines, 2.5 um of metal 3, with the drawn cell's 33 fF of COL wiring a row
* The 97 rows without a converting pixel carry 3.2 pF, split like the line.
Rcol_a col col_mid sky130_fd_pr__res_generic_m3 w=2.5 l=5000
Rcol_b col_mid col_far sky130_fd_pr__res_generic_m3 w=2.5 l=5000
Ccol_foot col 0 1.07p
Ccol_mid col_mid 0 1.07p
Ccol_far col_far 0 1.07p
Rcol_b_a col_b col_b_mid sky130_fd_pr__res_generic_m3 w=2.5 l=5000
Rcol_b_b col_b_mid col_b_far sky130_fd_pr__res_generic_m3 w=2.5 l=5000
Ccol_b_foot col_b 0 1.07p
Ccol_b_mid col_b_mid 0 1.07p
Ccol_b_far col_b_far 0 1.07p

* coupling of the abutted pair
* Column B is mirrored, so its COL runs 3 um from A's over the whole column,
* both 2.5 um of metal 3. cc_col is the extraction of three abutted cells,
* 2.18 fF a row (make wide-extract, which checks this value), split like the
* lines' own capacitance. cc_clk is each row line's crossing under the other
* column's COL, where the line leaves one cell for the next.
.param cc_col=218f cc_clk=0.1f
Ccc_col_foot col col_b {cc_col/3}
Ccc_col_mid col_mid col_b_mid {cc_col/3}
Ccc_col_far col_far col_b_far {cc_col/3}
Ccc_clk_a0 col clk_0 {cc_clk}
Ccc_clk_b0 col_b clk_0 {cc_clk}
Ccc_clk_a98 col_far clk_98 {cc_clk}
Ccc_clk_b98 col_b_far clk_98 {cc_clk}
Ccc_clk_a99 col_far clk_99 {cc_clk}
Ccc_clk_b99 col_b_far clk_99 {cc_clk}

* reset lines, 1 um of metal 2, one for each column
Rrst_a pix_rst pix_rst_mid 600
Rrst_b pix_rst_mid pix_rst_far 600
Crst_mid pix_rst_mid 0 0.5p
Crst_far pix_rst_far 0 0.5p
Rrst_b_a pix_rst pix_rst_b_mid 600
Rrst_b_b pix_rst_b_mid pix_rst_b_far 600
Crst_b_mid pix_rst_b_mid 0 0.5p
Crst_b_far pix_rst_b_far 0 0.5p
Rrst_cd pix_rst pix_rst_cd_mid 300
Crst_cd_mid pix_rst_cd_mid 0 2p

* dark-row reset lines beside them, 0.6 um of metal 3
Rrst_dark_a pix_rst_dark pix_rst_dark_mid 390
Rrst_dark_b pix_rst_dark_mid pix_rst_dark_far 390
Crst_dark_mid pix_rst_dark_mid 0 0.5p
Crst_dark_far pix_rst_dark_far 0 0.5p
Rrst_dark_b_a pix_rst_dark pix_rst_dark_b_mid 390
Crst_dark_b_mid pix_rst_dark_b_mid 0 1p
Rrst_dark_cd pix_rst_dark pix_rst_dark_cd_mid 195
Crst_dark_cd_mid pix_rst_dark_cd_mid 0 2p

* row clocks
* Each row's clock comes from its own driver with 200 ps edges and 500 Ohm,
* at the outer edge of column A. Its row line is 0.6 um of metal 2 across the
* four columns (33 Ohm and 25 fF a column). A and B take it at their shared
* edge (clk_0 and so on), the two other columns at theirs (clk_far_0).
.param rrow=33 crow=25f
Vclk_0 clks_0 0 pulse(0 {vdd} {0*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Vclk_98 clks_98 0 pulse(0 {vdd} {98*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Vclk_99 clks_99 0 pulse(0 {vdd} {99*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Rclk_0 clks_0 clkd_0 500
Rclk_98 clks_98 clkd_98 500
Rclk_99 clks_99 clkd_99 500
Rrow_0_a clkd_0 clk_0 {rrow}
Rrow_0_b clk_0 clk_far_0 {2*rrow}
Rrow_0_c clk_far_0 clk_end_0 {rrow}
Crow_0_d clkd_0 0 {crow/2}
Crow_0_a clk_0 0 {1.5*crow}
Crow_0_b clk_far_0 0 {1.5*crow}
Crow_0_c clk_end_0 0 {crow/2}
Rrow_98_a clkd_98 clk_98 {rrow}
Rrow_98_b clk_98 clk_far_98 {2*rrow}
Rrow_98_c clk_far_98 clk_end_98 {rrow}
Crow_98_d clkd_98 0 {crow/2}
Crow_98_a clk_98 0 {1.5*crow}
Crow_98_b clk_far_98 0 {1.5*crow}
Crow_98_c clk_end_98 0 {crow/2}
Rrow_99_a clkd_99 clk_99 {rrow}
Rrow_99_b clk_99 clk_far_99 {2*rrow}
Rrow_99_c clk_far_99 clk_end_99 {rrow}
Crow_99_d clkd_99 0 {crow/2}
Crow_99_a clk_99 0 {1.5*crow}
Crow_99_b clk_far_99 0 {1.5*crow}
Crow_99_c clk_end_99 0 {crow/2}

* clock buffer inputs of the two other columns, 1.2 fF each, and their 11 fF stubs
Cw_clk_cd_0 clk_far_0 0 24.4f
Cw_clk_cd_98 clk_far_98 0 24.4f
Cw_clk_cd_99 clk_far_99 0 24.4f

* photodiodes: current and junction capacitance to the row's substrate, no dark current
Ipd_0 pd_0 vss_0 {ipd_0}
Ipd_98 pd_98 vss_98 {ipd_98}
Ipd_99 pd_99 vss_99 {ipd_99}
Cpd_0 pd_0 vss_0 {cpd}
Cpd_98 pd_98 vss_98 {cpd}
Cpd_99 pd_99 vss_99 {cpd}

* converting pixels of column A with their own supply and packet ammeters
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

* column B's decisions in rows 98, 99 and 0
* They are the bits that pixels at 80, 0 and 80 nA would hold, so B's line
* swings rail to rail twice a cycle in A's slots. A pixel's hold stage takes
* the comparator's decision once the latch resolves after STB falls, and keeps
* it through the row's next pulse: row 0's BIT in column A changes 14.6 ns
* after its clock rises at tt. Each bit here changes 15 ns after its own row's
* clock rises. In reset the DAC forces BIT low, so the bits fall with PIX_RST,
* 2 ns before the first reset cycle. The frame is released 2.5 ns before 3 us,
* one alignment and two reset cycles after the logic reset. A pixel at 80 nA
* passes VREF about 0.5 us after the release, so row 98's guard-cycle decision
* is 1, while row 0's, taken 12 ns after the release, is 0, and row 0 first
* drives a 1 in counted cycle 2. b_high set to 0 holds B's line low.
.param b_high={vdd} b_rise_0={4*tcycle+15n} b_rise_98={3*tcycle+98*tslot+15n} b_fall={133*tcycle-2n}
Vbit_b_0 bit_b_0 0 pulse(0 {b_high} {b_rise_0-tedge/2} {tedge} {tedge} {b_fall-b_rise_0-tedge} {tframe})
Vbit_b_98 bit_b_98 0 pulse(0 {b_high} {b_rise_98-tedge/2} {tedge} {tedge} {b_fall-b_rise_98-tedge} {tframe})
Vbit_b_99 bit_b_99 0 0
Vb_swing b_swing 0 {b_high}
Rb_swing b_swing 0 1meg

* column B's clock buffers and drivers in rows 0, 98 and 99
* EN and STB carry the pixel's wiring and the gates of the DAC and the
* comparator on them (35 + 8 fF, 39 + 2.5 fF), and COL the cell's 33 fF.
Xclk_b_0 clk_0 en_b_0 stb_b_0 vdds_b_0 vsss_b_0 vss_b_0 ladcol_clkbuf
Xdrv_b_0 bit_b_0 en_b_0 stb_b_0 col_b vdds_b_0 vsss_b_0 vss_b_0 ladcol_coldrv
Cw_en_b_0 en_b_0 vss_b_0 43f
Cw_stb_b_0 stb_b_0 vss_b_0 41.5f
Cw_clk_b_0 clk_0 vss_b_0 11f
Cw_col_b_0 col_b vss_b_0 33f
Xclk_b_98 clk_98 en_b_98 stb_b_98 vdds_b_98 vsss_b_98 vss_b_98 ladcol_clkbuf
Xdrv_b_98 bit_b_98 en_b_98 stb_b_98 col_b_far vdds_b_98 vsss_b_98 vss_b_98 ladcol_coldrv
Cw_en_b_98 en_b_98 vss_b_98 43f
Cw_stb_b_98 stb_b_98 vss_b_98 41.5f
Cw_clk_b_98 clk_98 vss_b_98 11f
Cw_col_b_98 col_b_far vss_b_98 33f
Xclk_b_99 clk_99 en_b_99 stb_b_99 vdds_b_99 vsss_b_99 vss_b_99 ladcol_clkbuf
Xdrv_b_99 bit_b_99 en_b_99 stb_b_99 col_b_far vdds_b_99 vsss_b_99 vss_b_99 ladcol_coldrv
Cw_en_b_99 en_b_99 vss_b_99 43f
Cw_stb_b_99 stb_b_99 vss_b_99 41.5f
Cw_clk_b_99 clk_99 vss_b_99 11f
Cw_col_b_99 col_b_far vss_b_99 33f

* lumped loads of the other 97 rows of column A at row 49
* One of them is the dark row, which takes its reset from PIX_RST_DARK and never
* dumps its integrator, so the reset loads count 96 rows.
* off column drivers: junctions on COL, one drain a finger as drawn
XLcolp col_mid vdds_49 vdds_49 vdds_49 sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=3 as=3 pd=20.6 ps=20.6 m=194
XLcoln col_mid vsss_49 vss_49 vss_49 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.05 as=1.05 pd=7.6 ps=7.6 m=194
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

* lumped loads of column B at row 49
* B has no converting pixel, so its loads count all 100 rows, 99 of them on
* PIX_RST. Its off drivers on COL and the dump of its integrators into VRST
* are modelled as A's.
* The gate loads on the bias, reset and rail lines are capacitors of the
* gate capacitance at the operating point at tt (83.7 fF a tail on VBN, 8 fF
* an input on VREF, 87.4 fF a sink unit on VBD, 1.7 fF a row on PIX_RST,
* 195 fF a MOS decoupler), and the preamps' 1 uA tails a current source.
XLcolp_b col_b_mid vdds_b_49 vdds_b_49 vdds_b_49 sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=3 as=3 pd=20.6 ps=20.6 m=194
XLcoln_b col_b_mid vsss_b_49 vss_b_49 vss_b_49 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.05 as=1.05 pd=7.6 ps=7.6 m=194
XLrst_b vrst_b_mid_int pix_rst_b_mid vrst_b_far vss_b_49 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=99
XLcint_b vrst_b_mid_int vss_b_49 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=99
Cl_rst_b pix_rst_b_mid vss_b_49 168f
Cl_rst_dark_b pix_rst_dark_b_mid vss_b_49 1.7f
Cl_vbn_b vbn_b_far vss_b_49 8.37p
Cl_vref_b vref_b_far vss_b_49 0.8p
Cl_vbd_near_b vbd dgnd_b_49 13.1p
Cl_vbd_far_b vbd_b_far dgnd_b_49 13.1p
Cl_cq_b vdd_b_49 vss_b_49 39p
Il_pre_b vdd_b_49 vss_b_49 100u
XLccas_near_b vcas vss_b_49 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=50
XLccas_far_b vcas_b_far vss_b_49 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=50
XLcbd_near_b vbd dgnd_b_49 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=50
XLcbd_far_b vbd_b_far dgnd_b_49 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=50

* lumped loads of the two other columns on the shared lines
* Only their loads on the bias and reset lines are kept, as for B, returned to
* the foot.
XLrst_cd vrst_cd_mid_int pix_rst_cd_mid vrst_cd_far 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=198
XLcint_cd vrst_cd_mid_int 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=198
Cl_rst_cd pix_rst_cd_mid 0 337f
Cl_rst_dark_cd pix_rst_dark_cd_mid 0 3.4f
Cl_vbn_cd vbn_cd_far 0 16.7p
Cl_vref_cd vref_cd_far 0 1.6p
Cl_vbd_near_cd vbd dgnd 26.2p
Cl_vbd_far_cd vbd_cd_far dgnd 26.2p
XLccas_near_cd vcas 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=100
XLccas_far_cd vcas_cd_far 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=100
XLcbd_near_cd vbd dgnd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=100
XLcbd_far_cd vbd_cd_far dgnd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=100

* column receivers and reset drivers at the foot
* The two reset drivers each drive their line in all four columns.
Vifoot_rx vdd_foot vdd_rx 0
Xrx col col_out vdd_rx 0 ladcol_colrx
Xrstdrv pix_rst_logic pix_rst vdd_rx 0 ladcol_rstdrv
Xrstdrv_dark pix_rst_dark_logic pix_rst_dark vdd_rx 0 ladcol_rstdrv
Vifoot_rx_b vdd_b_foot vdd_rx_b 0
Xrx_b col_b col_out_b vdd_rx_b vss_b_foot ladcol_colrx

* logic reset
Vrstn rstn 0 pwl(0 0 200n 0 {200n+tedge} {vdd})
Vfsel fsel 0 0

* read port sequence after each frame
* Row 0 of A until 134 us, then row 0 of B, row 98 of B and A, row 99 of A
* and B, a microsecond each, so that every change of rd_row and rd_col falls
* on a cycle boundary, where the slot-0 time point takes the new count.
Vrcol_a rcol_a 0 pulse(0 {vdd} 134u {tedge} {tedge} {2u-tedge} {tframe})
Vrcol_b rcol rcol_a pulse(0 {vdd} 138u {tedge} {tedge} {1u-tedge} {tframe})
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
Ain [rstn clk_0 col_out fsel fsel rr0 rr1 rr2 rr3 rr4 rr5 rr6 col_out_b rcol] [d_rstn d_sync d_col d_fs0 d_fs1 d_rr0 d_rr1 d_rr2 d_rr3 d_rr4 d_rr5 d_rr6 d_col_b d_rcol] to_logic
* d_cosim puts the first node of a bracket on the highest bit of its vector
Adec [d_rcol d_col_b d_rr6 d_rr5 d_rr4 d_rr3 d_rr2 d_rr1 d_rr0 d_fs1 d_fs0 d_col d_sync d_rstn]
+ [d_pixrstdark d_rc12 d_rc11 d_rc10 d_rc9 d_rc8 d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_mark d_sample d_fault d_settled d_done d_pixrst] decimator
Aout [d_pixrst d_pixrstdark d_done d_mark d_sample d_rc0 d_rc1 d_rc2 d_rc3 d_rc4 d_rc5 d_rc6 d_rc7 d_rc8 d_rc9 d_rc10 d_rc11 d_rc12] [pix_rst_logic pix_rst_dark_logic frame_done slot_mark sample rc0 rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 rc10 rc11 rc12] to_analog

* start the integrators in the band
* The logic's outputs are low at the operating point, so the pixels start out of
* reset with V_int free. Left alone V_int rails, M2 leaves saturation, and the
* first reset drags the stack's channel charge onto PD, which then settles for
* longer than the frame. The lumped integrators of every column start at the
* band top, so the first reset dumps their charge into VRST.
.ic v(x0.vint)=0.675 v(x98.vint)=0.675 v(x99.vint)=0.675 v(vrst_mid_int)=1.0 v(vrst_b_mid_int)=1.0 v(vrst_cd_mid_int)=1.0

.tran 0.2n {139u+(frames-1)*tframe} 0 5n
.control
save vdd slot_mark pix_rst_far col frame_done sample rc0 rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 rc10 rc11 rc12
+ rr0 rr1 rr2 rr3 rr4 rr5 rr6 clk_0 clk_98 clk_99 x0.vint x98.vint x99.vint
+ vivdd_0#branch vivdd_98#branch vivdd_99#branch vivdds_0#branch vivdds_98#branch vivdds_99#branch vipkt_0#branch vipkt_98#branch vipkt_99#branch
+ vibias#branch vifoot_rx#branch vbd_far vcas_far vrst_far vref_far
+ col_b bit_b_0 bit_b_98 bit_b_99 clk_far_0 clk_far_98 clk_far_99 rcol b_swing

* stop in counted cycle 2 if column B's line does not swing
* Rows 98, 99 and 0 of B drive 1, 0 and 1 there, and the line must come within
* a tenth of the supply of those rails from 9 ns into each slot until the row
* clock starts to fall at 9.9 ns, where the drivers are still on and every run
* has a time point. At ss the line is only that close from about 8 ns. The
* measurement checks every cycle, but a neighbour that does not swing voids
* the run, so it ends here instead of after the frame.
stop when time > 6.5e-6
run
let b_supply = v(vdd)[0]
let b_in_98 = (time gt 5.989e-6) and (time lt 5.98995e-6)
let b_in_99 = (time gt 5.999e-6) and (time lt 5.99995e-6)
let b_in_0 = (time gt 6.009e-6) and (time lt 6.00995e-6)
let b_low_98 = vecmin(v(col_b) * b_in_98 + 10 * (1 - b_in_98))
let b_high_99 = vecmax(v(col_b) * b_in_99 - 10 * (1 - b_in_99))
let b_low_0 = vecmin(v(col_b) * b_in_0 + 10 * (1 - b_in_0))
let b_seen = vecmax(b_in_98) and vecmax(b_in_99) and vecmax(b_in_0)
let b_stuck = (b_low_98 lt 0.9 * b_supply) or (b_high_99 gt 0.1 * b_supply) or (b_low_0 lt 0.9 * b_supply)
let b_fail = (v(b_swing)[0] gt 0.5 * b_supply) and ((1 - b_seen) or b_stuck)
if b_fail
  echo "column: error: column B's line did not swing in counted cycle 2, lowest $&b_low_98 V at the end of row 98's slot, highest $&b_high_99 V in row 99's, lowest $&b_low_0 V in row 0's"
  quit 1
end
delete all
resume

* write the waveforms for the measurement
let pix_rst = v(pix_rst_far)
let rd_row_0 = v(rr0)
let rd_row_1 = v(rr1)
let rd_row_2 = v(rr2)
let rd_row_3 = v(rr3)
let rd_row_4 = v(rr4)
let rd_row_5 = v(rr5)
let rd_row_6 = v(rr6)
let rd_col_0 = v(rcol)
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
* the bias block serves four columns, so a quarter of it counts against this one
let i_foot = i(vibias) / 4 + i(vifoot_rx)
let vbd = v(vbd_far)
let vcas = v(vcas_far)
let vrst = v(vrst_far)
let vref = v(vref_far)
set wr_singlescale
set wr_vecnames
wrdata column.dat vdd slot_mark pix_rst col sample frame_done rd_row_0 rd_row_1 rd_row_2 rd_row_3 rd_row_4 rd_row_5 rd_row_6 rd_col_0
+ rd_count_0 rd_count_1 rd_count_2 rd_count_3 rd_count_4 rd_count_5 rd_count_6 rd_count_7 rd_count_8 rd_count_9 rd_count_10 rd_count_11 rd_count_12
+ clk_0 clk_98 clk_99 vint_0 vint_98 vint_99 ipkt_0 ipkt_98 ipkt_99 ivdd_0 ivdd_98 ivdd_99 i_foot vbd vcas vrst vref
+ col_b bit_b_0 bit_b_98 bit_b_99 clk_far_0 clk_far_98 clk_far_99
.endc
