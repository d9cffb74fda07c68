* LADCOL integrator
.subckt ladcol_integrator PD VINT RST RSTB VRST VDD VSS

* input diode, eight 3 x 18.75 um segments: 450 um2 holds three sigma of the
* two-channel match under 3%, W/L as before for gm/ID 8.2 /V at 30 nA
XM1A m1a PD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.87 pd=0.21 ps=6.58
XM1B m1b PD m1a VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.32 pd=0.21 ps=0.21
XM1C m1c PD m1b VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.32 pd=0.21 ps=0.21
XM1D m1d PD m1c VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.32 pd=0.21 ps=0.21
XM1E m1e PD m1d VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.32 pd=0.21 ps=0.21
XM1F m1f PD m1e VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.32 pd=0.21 ps=0.21
XM1G m1g PD m1f VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.32 pd=0.21 ps=0.21
XM1H PD PD m1g VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.87 as=0.32 pd=6.58 ps=0.21

* output copy, same stack as the diode
XM2A m2a PD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.87 pd=0.21 ps=6.58
XM2B m2b PD m2a VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.32 pd=0.21 ps=0.21
XM2C m2c PD m2b VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.32 pd=0.21 ps=0.21
XM2D m2d PD m2c VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.32 pd=0.21 ps=0.21
XM2E m2e PD m2d VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.32 pd=0.21 ps=0.21
XM2F m2f PD m2e VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.32 pd=0.21 ps=0.21
XM2G m2g PD m2f VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.32 as=0.32 pd=0.21 ps=0.21
XM2H mirror PD m2g VDD sky130_fd_pr__pfet_01v8 w=3 l=18.75 ad=0.87 as=0.32 pd=6.58 ps=0.21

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
