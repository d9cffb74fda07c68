* LADCOL pixel clock buffer
.subckt ladcol_clkbuf CLK EN STB VDDS VSSS VSS

* buffer CLK into EN
* Both edges pass one NMOS and one PMOS stage, so EN keeps the width of CLK.
XN1 clk_b CLK VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 clk_b CLK VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* EN drives the DAC, the driver gating and the delay resistor
XN2 EN clk_b VSSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 EN clk_b VDDS VDDS sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* delay EN by about 1 ns
* An RC delay sensed near half supply moves little with VDD,
* and its spread follows the poly sheet and the capacitance corner.
* Half of the delayed node's 25 fF is drawn wiring, so the resistor is sized with it.
XR1 EN dly VSS sky130_fd_pr__res_high_po w=0.35 l=23.25
XC1 dly VSSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* restore edges into STB
* A long NMOS limits the crowbar current on the slow RC edge and sets the
* threshold near half supply, so rise and fall delays match.
XN3 dly_b dly VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 dly_b dly VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output stage sized for the latch phases and the driver NAND
XN4 STB dly_b VSSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP4 STB dly_b VDDS VDDS sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads, rounded from the drawn pixel's extraction
* Couplings between nets that swing apart are kept as their own capacitors (make wire-loads).
Cw_clk_b clk_b VSS 9.5f
Cw_dly dly VSS 12.5f
Cw_dly_b dly_b VSS 8.5f
.ends ladcol_clkbuf
