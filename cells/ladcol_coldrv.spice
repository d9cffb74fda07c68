* LADCOL column driver
.subckt ladcol_coldrv BIT EN STB COL VDDS VSSS VSS

* enable for the pull-down, from EN and STB
* The series pair is twice the minimum, so the pull-down gate rises 0.2 ns sooner after STB at ss.
XN1 enable_b EN enable_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 enable_mid STB VSSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 enable_b EN VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 enable_b STB VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up gate, low for BIT = 1 while EN and STB are high
* One NAND3 keeps the pull-up path to a single gate delay after STB.
XN3 up_g BIT up_mid1 VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XN4 up_mid1 EN up_mid2 VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XN5 up_mid2 STB VSSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XP3 up_g BIT VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP4 up_g EN VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP5 up_g STB VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-down gate, high for BIT = 0 while enabled
* Series PMOS are wide so the NOR rises as fast as the NAND3 falls.
XN6 down_g BIT VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN7 down_g enable_b VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 down_g BIT down_mid VDDS sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP7 down_mid enable_b VDDS VDDS sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output pair, two fingers each, every finger with its own drain on COL
* Sized for the drawn line, 4.8 pF over 100 rows with the facing line
* swinging the other way: a far row's swing reaches the receiver's output
* 5.9 ns after the row clock at ss, against the decimator's edge at 7.5 ns.
* The pull-down pair is low-Vt for speed at ss, 1.62 V and 70 C.
XP8 COL up_g VDDS VDDS sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP9 COL up_g VDDS VDDS sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN8 COL down_g VSSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN9 COL down_g VSSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* estimated wire loads, rounded from the drawn pixel's extraction
* Couplings between nets that swing apart are kept as their own capacitors (make wire-loads).
Cw_enable_b enable_b VSS 8.5f
Cw_up_g up_g VSS 10f
Cw_down_g down_g VSS 7.5f
.ends ladcol_coldrv
