LADCOL column sampling, two facing columns into kit flip-flops
* Rows 96 to 99 of columns A and B are drawn pixels, extracted, at the far end
* of 100-row lines. A converts 0, 79, 79 and 0 nA there and B the opposite, so
* in every cycle each line swings from one rail to the other in rows 97 and 99
* while the facing line swings the other way. The other 96 rows of each line
* are the drawn cell's load on COL. Each receiver drives a kit flip-flop
* clocked where the decimator samples its column, 7.5 ns into each slot.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param rail_vdd=0.3 rail_vss=0.3 rail_vdds=0.1 rail_vsss=0.16 rail_dgnd=0.5 rail_source=1
.param cpd=10.5p ibright=79n
.param tcycle=1u tslot=10n tedge=0.5n tlogic=0.2n tsample=7.5n trow=0.105n
.param rrow=33 crow=25f cc_col=2.18f
.param cycles=3

* COL load of the drawn cell outside its slot, rounded from its extraction
* The driver's output pair is off, with its gates at their rails. Its COL
* diffusions are drawn one a finger. The wiring's coupling to the cell's own
* clock and driver gates returns to the rails that hold them. The probe below
* compares this load with the extracted cell in every run.
.subckt col_row_load col vdds vsss vss rows=1
XP col vdds vdds vdds sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=3 pd=20.6 as=3 ps=20.6 m={2*rows}
XN col vss vsss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.05 pd=7.6 as=1.05 ps=7.6 m={2*rows}
Cw_vss col vss {rows*19.9f}
Cw_vsss col vsss {rows*9.3f}
Cw_vdds col vdds {rows*3.7f}
.ends col_row_load

* ten rows of a column: 1 mm of the 2.5 um metal 3 line, its rails, and the rows' load
.subckt col_section col_in col_out vdd_in vdd_out vss_in vss_out vdds_in vdds_out vsss_in vsss_out rows=10
Rcol col_in col_out sky130_fd_pr__res_generic_m3 w=2.5 l=1000
Rvdd vdd_in vdd_out {10*rail_vdd}
Rvss vss_in vss_out {10*rail_vss}
Rvdds vdds_in vdds_out {10*rail_vdds}
Rvsss vsss_in vsss_out {10*rail_vsss}
Xload col_out vdds_out vsss_out vss_out col_row_load rows={rows}
.ends col_section

* supplies through 1 Ohm at the foot
Vdd vdd 0 {vdd}
Rvdd_src vdd vdd_0 {rail_source}
Rvdds_src vdd vdds_0 {rail_source}
Rvss_src 0 vss_0 {rail_source}
Rvsss_src 0 vsss_0 {rail_source}
Vdgnd dgnd 0 0
Rdgnd_src dgnd dgnd_0 {rail_source}
Rdgnd_far dgnd_0 dgnd_far {96*rail_dgnd}
Iref vdd_0 iref 1u

* bias and reset at the foot, lines to the far end
Xbias iref vbn vbd vcas vref vrst vdd_0 vss_0 dgnd_0 ladcol_bias
Rvbn vbn vbn_far 1.2k
Rvbd vbd vbd_far 1.2k
Rvcas vcas vcas_far 1.2k
Rvref vref vref_far 1.2k
Rvrst vrst vrst_far 300
Cvbn vbn_far vss_0 0.5p
Cvbd vbd_far dgnd_0 0.5p
Cvcas vcas_far vss_0 0.5p
Cvref vref_far vss_0 0.5p
Cvrst vrst_far vss_0 1p
Vrst_logic rst_logic 0 0
Xrstdrv rst_logic pix_rst vdd_0 vss_0 ladcol_rstdrv
Xrstdrv_dark rst_logic pix_rst_dark vdd_0 vss_0 ladcol_rstdrv
Rrst pix_rst pix_rst_far 1.2k
Rrst_dark pix_rst_dark pix_rst_dark_far 780

* column A: foot at col_a_0, rows 96 to 99 at col_a_10
Xa1 col_a_0 col_a_1 vdd_0 vdd_a_1 vss_0 vss_a_1 vdds_0 vdds_a_1 vsss_0 vsss_a_1 col_section
Xa2 col_a_1 col_a_2 vdd_a_1 vdd_a_2 vss_a_1 vss_a_2 vdds_a_1 vdds_a_2 vsss_a_1 vsss_a_2 col_section
Xa3 col_a_2 col_a_3 vdd_a_2 vdd_a_3 vss_a_2 vss_a_3 vdds_a_2 vdds_a_3 vsss_a_2 vsss_a_3 col_section
Xa4 col_a_3 col_a_4 vdd_a_3 vdd_a_4 vss_a_3 vss_a_4 vdds_a_3 vdds_a_4 vsss_a_3 vsss_a_4 col_section
Xa5 col_a_4 col_a_5 vdd_a_4 vdd_a_5 vss_a_4 vss_a_5 vdds_a_4 vdds_a_5 vsss_a_4 vsss_a_5 col_section
Xa6 col_a_5 col_a_6 vdd_a_5 vdd_a_6 vss_a_5 vss_a_6 vdds_a_5 vdds_a_6 vsss_a_5 vsss_a_6 col_section
Xa7 col_a_6 col_a_7 vdd_a_6 vdd_a_7 vss_a_6 vss_a_7 vdds_a_6 vdds_a_7 vsss_a_6 vsss_a_7 col_section
Xa8 col_a_7 col_a_8 vdd_a_7 vdd_a_8 vss_a_7 vss_a_8 vdds_a_7 vdds_a_8 vsss_a_7 vsss_a_8 col_section
Xa9 col_a_8 col_a_9 vdd_a_8 vdd_a_9 vss_a_8 vss_a_9 vdds_a_8 vdds_a_9 vsss_a_8 vsss_a_9 col_section
Xa10 col_a_9 col_a_10 vdd_a_9 vdd_a_10 vss_a_9 vss_a_10 vdds_a_9 vdds_a_10 vsss_a_9 vsss_a_10 col_section rows=6

* column B, mirrored beside A, the same
Xb1 col_b_0 col_b_1 vdd_0 vdd_b_1 vss_0 vss_b_1 vdds_0 vdds_b_1 vsss_0 vsss_b_1 col_section
Xb2 col_b_1 col_b_2 vdd_b_1 vdd_b_2 vss_b_1 vss_b_2 vdds_b_1 vdds_b_2 vsss_b_1 vsss_b_2 col_section
Xb3 col_b_2 col_b_3 vdd_b_2 vdd_b_3 vss_b_2 vss_b_3 vdds_b_2 vdds_b_3 vsss_b_2 vsss_b_3 col_section
Xb4 col_b_3 col_b_4 vdd_b_3 vdd_b_4 vss_b_3 vss_b_4 vdds_b_3 vdds_b_4 vsss_b_3 vsss_b_4 col_section
Xb5 col_b_4 col_b_5 vdd_b_4 vdd_b_5 vss_b_4 vss_b_5 vdds_b_4 vdds_b_5 vsss_b_4 vsss_b_5 col_section
Xb6 col_b_5 col_b_6 vdd_b_5 vdd_b_6 vss_b_5 vss_b_6 vdds_b_5 vdds_b_6 vsss_b_5 vsss_b_6 col_section
Xb7 col_b_6 col_b_7 vdd_b_6 vdd_b_7 vss_b_6 vss_b_7 vdds_b_6 vdds_b_7 vsss_b_6 vsss_b_7 col_section
Xb8 col_b_7 col_b_8 vdd_b_7 vdd_b_8 vss_b_7 vss_b_8 vdds_b_7 vdds_b_8 vsss_b_7 vsss_b_8 col_section
Xb9 col_b_8 col_b_9 vdd_b_8 vdd_b_9 vss_b_8 vss_b_9 vdds_b_8 vdds_b_9 vsss_b_8 vsss_b_9 col_section
Xb10 col_b_9 col_b_10 vdd_b_9 vdd_b_10 vss_b_9 vss_b_10 vdds_b_9 vdds_b_10 vsss_b_9 vsss_b_10 col_section rows=6

* coupling of the facing lines, 2.18 fF a row (make wide-extract)
Ccc_1 col_a_1 col_b_1 {10*cc_col}
Ccc_2 col_a_2 col_b_2 {10*cc_col}
Ccc_3 col_a_3 col_b_3 {10*cc_col}
Ccc_4 col_a_4 col_b_4 {10*cc_col}
Ccc_5 col_a_5 col_b_5 {10*cc_col}
Ccc_6 col_a_6 col_b_6 {10*cc_col}
Ccc_7 col_a_7 col_b_7 {10*cc_col}
Ccc_8 col_a_8 col_b_8 {10*cc_col}
Ccc_9 col_a_9 col_b_9 {10*cc_col}
Ccc_10 col_a_10 col_b_10 {10*cc_col}

* row clocks, 0.5 ns edges through 500 Ohm
* Each row line runs across the four columns, 33 Ohm and 25 fF a column. A and B
* take it at their shared edge, the two other columns at theirs.
.subckt row_line src cell far
Rsrc src near 500
Ra near cell {rrow}
Rb cell far {2*rrow}
Rc far end {rrow}
Cnear near 0 {crow/2}
Ccell cell 0 {1.5*crow}
Cfar far 0 {1.5*crow+24.4f}
Cend end 0 {crow/2}
.ends row_line
Vclk_96 clks_96 0 pulse(0 {vdd} {96*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Vclk_97 clks_97 0 pulse(0 {vdd} {97*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Vclk_98 clks_98 0 pulse(0 {vdd} {98*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Vclk_99 clks_99 0 pulse(0 {vdd} {99*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Xrow_96 clks_96 clk_96 clk_far_96 row_line
Xrow_97 clks_97 clk_97 clk_far_97 row_line
Xrow_98 clks_98 clk_98 clk_far_98 row_line
Xrow_99 clks_99 clk_99 clk_far_99 row_line

* photodiodes, no dark current
Ipd_a96 pd_a96 vss_a_10 0
Ipd_a97 pd_a97 vss_a_10 {ibright}
Ipd_a98 pd_a98 vss_a_10 {ibright}
Ipd_a99 pd_a99 vss_a_10 0
Ipd_b96 pd_b96 vss_b_10 {ibright}
Ipd_b97 pd_b97 vss_b_10 0
Ipd_b98 pd_b98 vss_b_10 0
Ipd_b99 pd_b99 vss_b_10 {ibright}
Cpd_a96 pd_a96 vss_a_10 {cpd}
Cpd_a97 pd_a97 vss_a_10 {cpd}
Cpd_a98 pd_a98 vss_a_10 {cpd}
Cpd_a99 pd_a99 vss_a_10 {cpd}
Cpd_b96 pd_b96 vss_b_10 {cpd}
Cpd_b97 pd_b97 vss_b_10 {cpd}
Cpd_b98 pd_b98 vss_b_10 {cpd}
Cpd_b99 pd_b99 vss_b_10 {cpd}

* drawn pixels at the far end
Xa96 pd_a96 clk_96 pix_rst_far pix_rst_dark_far col_a_10 vref_far vrst_far vbn_far vbd_far vcas_far vdd_a_10 vss_a_10 dgnd_far vdds_a_10 vsss_a_10 ladcol_pixel
Xa97 pd_a97 clk_97 pix_rst_far pix_rst_dark_far col_a_10 vref_far vrst_far vbn_far vbd_far vcas_far vdd_a_10 vss_a_10 dgnd_far vdds_a_10 vsss_a_10 ladcol_pixel
Xa98 pd_a98 clk_98 pix_rst_far pix_rst_dark_far col_a_10 vref_far vrst_far vbn_far vbd_far vcas_far vdd_a_10 vss_a_10 dgnd_far vdds_a_10 vsss_a_10 ladcol_pixel
Xa99 pd_a99 clk_99 pix_rst_far pix_rst_dark_far col_a_10 vref_far vrst_far vbn_far vbd_far vcas_far vdd_a_10 vss_a_10 dgnd_far vdds_a_10 vsss_a_10 ladcol_pixel
Xb96 pd_b96 clk_96 pix_rst_far pix_rst_dark_far col_b_10 vref_far vrst_far vbn_far vbd_far vcas_far vdd_b_10 vss_b_10 dgnd_far vdds_b_10 vsss_b_10 ladcol_pixel
Xb97 pd_b97 clk_97 pix_rst_far pix_rst_dark_far col_b_10 vref_far vrst_far vbn_far vbd_far vcas_far vdd_b_10 vss_b_10 dgnd_far vdds_b_10 vsss_b_10 ladcol_pixel
Xb98 pd_b98 clk_98 pix_rst_far pix_rst_dark_far col_b_10 vref_far vrst_far vbn_far vbd_far vcas_far vdd_b_10 vss_b_10 dgnd_far vdds_b_10 vsss_b_10 ladcol_pixel
Xb99 pd_b99 clk_99 pix_rst_far pix_rst_dark_far col_b_10 vref_far vrst_far vbn_far vbd_far vcas_far vdd_b_10 vss_b_10 dgnd_far vdds_b_10 vsss_b_10 ladcol_pixel

* receivers at the foot into kit flip-flops
Xrx_a col_a_0 out_a vdd_0 vss_0 ladcol_colrx
Xrx_b col_b_0 out_b vdd_0 vss_0 ladcol_colrx
Cw_out_a out_a vss_0 10f
Cw_out_b out_b vss_0 10f
Xff_a sclk out_a vss_0 vss_0 vdd_0 vdd_0 q_a sky130_fd_sc_hd__dfxtp_1
Xff_b sclk out_b vss_0 vss_0 vdd_0 vdd_0 q_b sky130_fd_sc_hd__dfxtp_1
Cq_a q_a vss_0 2f
Cq_b q_b vss_0 2f

* slot clock edges in rows 96 to 99, 7.5 ns after the row clocks reach the cells
* A row clock reaches its cells about 0.1 ns after its source, through 500 Ohm
* into the row line and the clock buffers.
Vsclk_96 sclk_1 0 pulse(0 {vdd} {96*tslot+tsample+trow-tlogic/2} {tlogic} {tlogic} {tslot/2-tlogic} {tcycle})
Vsclk_97 sclk_2 sclk_1 pulse(0 {vdd} {97*tslot+tsample+trow-tlogic/2} {tlogic} {tlogic} {tslot/2-tlogic} {tcycle})
Vsclk_98 sclk_3 sclk_2 pulse(0 {vdd} {98*tslot+tsample+trow-tlogic/2} {tlogic} {tlogic} {tslot/2-tlogic} {tcycle})
Vsclk_99 sclk_4 sclk_3 pulse(0 {vdd} {99*tslot+tsample+trow-tlogic/2} {tlogic} {tlogic} {tslot/2-tlogic} {tcycle})
Rsclk sclk_4 sclk 500

* COL load probe: the extracted cell outside its slot against the load above
* Both are driven by the same ramp before the first active slot.
Vprobe_cell probe_cell 0 pwl(0 0 100n 0 120n {vdd} 300n {vdd} 320n 0)
Vprobe_load probe_load 0 pwl(0 0 100n 0 120n {vdd} 300n {vdd} 320n 0)
Cpd_probe pd_probe vss_0 {cpd}
Xprobe pd_probe vss_0 vdd_0 vss_0 probe_cell vref vrst vbn vbd vcas vdd_0 vss_0 dgnd_0 vdds_0 vsss_0 ladcol_pixel
Xprobe_load probe_load vdds_0 vsss_0 vss_0 col_row_load

* start the integrators at VRST, the bright ones above VREF
* The first decisions are then the pattern's, and the bits driven from cycle 1.
.ic v(xa96.vint)=0.675 v(xa97.vint)=0.9 v(xa98.vint)=0.9 v(xa99.vint)=0.675
+ v(xb96.vint)=0.9 v(xb97.vint)=0.675 v(xb98.vint)=0.675 v(xb99.vint)=0.9

.tran 0.1n {cycles*tcycle} 0 5n
.control
save vdd vdd_0 clk_96 clk_97 clk_98 clk_99 sclk col_a_0 col_a_10 col_b_0 col_b_10 out_a out_b q_a q_b
+ xa96.xcore_bit xa97.xcore_bit xa98.xcore_bit xa99.xcore_bit xb96.xcore_bit xb97.xcore_bit xb98.xcore_bit xb99.xcore_bit
+ vprobe_cell#branch vprobe_load#branch
run

* write the waveforms for the measurement
let bit_a_96 = v(xa96.xcore_bit)
let bit_a_97 = v(xa97.xcore_bit)
let bit_a_98 = v(xa98.xcore_bit)
let bit_a_99 = v(xa99.xcore_bit)
let bit_b_96 = v(xb96.xcore_bit)
let bit_b_97 = v(xb97.xcore_bit)
let bit_b_98 = v(xb98.xcore_bit)
let bit_b_99 = v(xb99.xcore_bit)
let i_probe_cell = i(vprobe_cell)
let i_probe_load = i(vprobe_load)
set wr_singlescale
set wr_vecnames
wrdata sampling.dat vdd clk_96 clk_97 clk_98 clk_99 sclk col_a_0 col_a_10 col_b_0 col_b_10 out_a out_b q_a q_b
+ bit_a_96 bit_a_97 bit_a_98 bit_a_99 bit_b_96 bit_b_97 bit_b_98 bit_b_99 i_probe_cell i_probe_load
.endc
.end
