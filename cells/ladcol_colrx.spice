* LADCOL column receiver
.subckt ladcol_colrx COL OUT VDD VSS

* sense COL with an inverter
* Twice the minimum size, which saves 0.5 ns on a slow rising line at ss.
XN1 col_b COL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 col_b COL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive the logic input, a flip-flop and its wire
XN2 OUT col_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04
XP2 OUT col_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load
Cw_col_b col_b VSS 0.5f
.ends ladcol_colrx
