* LADCOL integrator
.subckt ladcol_integrator PD VINT RST RSTB VRST VDD VSS

* input diode, eight 3 x 18.75 um segments of 450 um2 in all, gm/ID 8.2 /V at 30 nA
* Each segment is two parallel 1.5 um halves with their own diffusions, as drawn A B B A.
XM1AL m1a PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1AR m1a PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1BL m1b PD m1a VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1BR m1b PD m1a VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1CL m1c PD m1b VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1CR m1c PD m1b VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1DL m1d PD m1c VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1DR m1d PD m1c VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1EL m1e PD m1d VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1ER m1e PD m1d VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1FL m1f PD m1e VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1FR m1f PD m1e VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1GL m1g PD m1f VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1GR m1g PD m1f VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1HL PD PD m1g VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM1HR PD PD m1g VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6

* output copy, same stack as the diode
XM2AL m2a PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2AR m2a PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2BL m2b PD m2a VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2BR m2b PD m2a VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2CL m2c PD m2b VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2CR m2c PD m2b VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2DL m2d PD m2c VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2DR m2d PD m2c VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2EL m2e PD m2d VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2ER m2e PD m2d VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2FL m2f PD m2e VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2FR m2f PD m2e VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2GL m2g PD m2f VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2GR m2g PD m2f VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2HL mirror PD m2g VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XM2HR mirror PD m2g VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18.75 ad=0.45 as=0.45 pd=3.6 ps=3.6

* steer the copy to VINT in a frame, minimum size for at most 80 nA
* The frame switch is low-Vt because its only drive is V_int. A standard device at ss takes tens of microseconds to close the last 0.1 V at zero input.
XMF VINT RST mirror VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steer the copy to VSS in reset, off in a frame with its gate above the source
XMD VSS RSTB mirror VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset switch, minimum size settles C_int in nanoseconds
XMR VINT RST VRST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* integrating capacitor, 16 x 16 um for 524 fF at tt
XCI VINT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mf=1

* estimated wire loads, V_int from the pixel's extraction
Cw_mirror mirror VSS 12.5f
Cw_vint VINT VSS 60f
.ends
