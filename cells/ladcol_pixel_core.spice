* LADCOL pixel converter core
.subckt ladcol_pixel_core PD CLK RST COL VREF VRST VBN VBD VCAS VDD VSS DGND VDDS VSSS VINT

* reset complement for the M2 steering pair
XMRP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* row clock phases, on the switching rails
Xclk CLK EN STB VDDS VSSS VSS ladcol_clkbuf

* converter loop
* The mirror, C_int, the preamp and the reset switch stay on the quiet rails.
Xint PD VINT RST RSTB VRST VDD VSS ladcol_integrator
Xcmp VINT VREF STB VBN OUTP OUTN VDD VSS VDDS VSSS ladcol_comparator
Xdac OUTP OUTN EN RST VINT VBD VCAS BIT VDDS VSSS VSS DGND ladcol_dac

* column output, on the switching rails
Xdrv BIT EN STB COL VDDS VSSS VSS ladcol_coldrv

* bias line decoupling, about 400 fF each
* Each pixel holds its own lines, so a far row's packet sees the line as stiff as the foot does.
XCCAS VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mf=1
XCBD VBD DGND sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mf=1

* quiet rail decoupling, two 5 x 5 um gates for about 400 fF
XCQ1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQ2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire loads, rounded from the drawn pixel's extraction
* Couplings between nets that swing apart are kept as their own capacitors (make wire-loads).
Cw_rstb RSTB VSS 7f
Cw_en EN VSS 35f
Cw_stb STB VSS 39f
Cw_outp OUTP VSS 13f
Cw_outn OUTN VSS 13f
Cw_outp_outn OUTP OUTN 7f
Cw_bit BIT VSS 28.5f
.ends ladcol_pixel_core
