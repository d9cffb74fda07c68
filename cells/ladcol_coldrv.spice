* LADCOL column driver
.subckt ladcol_coldrv BIT EN STB COL VDDS VSSS VSS

* enable for the pull-down, from EN and STB, minimum NAND
XN1 enable_b EN enable_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 enable_mid STB VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 enable_b EN VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 enable_b STB VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up gate, low for BIT = 1 while EN and STB are high
* One NAND3 keeps the pull-up path to a single gate delay after STB.
XN3 up_g BIT up_mid1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XN4 up_mid1 EN up_mid2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XN5 up_mid2 STB VSSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XP3 up_g BIT VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP4 up_g EN VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP5 up_g STB VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-down gate, high for BIT = 0 while enabled
* Series PMOS are wide so the NOR rises as fast as the NAND3 falls.
XN6 down_g BIT VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN7 down_g enable_b VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 down_g BIT down_mid VDDS sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP7 down_mid enable_b VDDS VDDS sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pair
* Two fingers around one shared drain each, to halve the junction left on COL.
* Widths set about 400 Ohm at tt, so a far row settles the line well before 6 ns at ss.
* The pull-down pair is low-Vt, because at ss, 1.62 V and 70 C a standard pair left COL valid only at 6.3 ns.
XP8 COL up_g VDDS VDDS sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=1.45 pd=5.29 ps=10.58
XP9 COL up_g VDDS VDDS sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=1.45 pd=5.29 ps=10.58
XN8 COL down_g VSSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.203 as=0.406 pd=1.69 ps=3.38
XN9 COL down_g VSSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.203 as=0.406 pd=1.69 ps=3.38

* estimated wire loads, rounded from the drawn pixel's extraction
* Couplings between nets that swing apart are kept as their own capacitors (make wire-loads).
Cw_enable_b enable_b VSS 8.5f
Cw_up_g up_g VSS 9f
Cw_down_g down_g VSS 7f
.ends ladcol_coldrv
