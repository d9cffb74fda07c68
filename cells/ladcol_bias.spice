* LADCOL column bias
.subckt ladcol_bias IREF VBN VBD VCAS VREF VRST VDD VSS DGND

* sink reference diode
* IREF feeds the diode directly, so the packet follows only the reference and
* not VDD. A sink unit at about twice the length carries 1 uA at the sinks'
* current density. The extra 0.6 um trims the packet to 80 fC at tt.
XMBD IREF IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10.6 ad=0.725 as=0.725 pd=5.58 ps=5.58

* pass the diode level to the sink gate line
* The line draws no DC current, and the poly with the line's capacitance
* filters the reference before it reaches the sinks.
XRBD IREF VBD VSS sky130_fd_pr__res_high_po w=0.35 l=10

* NMOS copy feeding the PMOS diode, 1 uA
XMNP PGATE IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10.6 ad=0.725 as=0.725 pd=5.58 ps=5.58

* PMOS diode, 1 uA a unit
* L = 8 and W = 16 hold Vsg near 1.19 V at ss, 1.62 V, 0 C, which leaves
* every copy saturated.
XMPD PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* comparator tail bias, 1 uA
XMPBN VBN PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* same W/L as the comparator tail so each tail copies 1 uA
XMBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate level, 120 uA, for four columns
* A 20 um replica of the cascode switch sits on 0.37 V of poly. The pixel's switch is
* 2 um wide at 6 uA, half the replica's density, so its tail sits near 0.40 V at
* tt (packet bench), which keeps the cascode 0.19 V and the sink 0.23 V above Vdsat at
* VRST. Each packet takes about 21 fC from VCAS for good, the charge of the whole cascode
* gate node, so a column of ones loads the line with about 2.1 uA. The branch carries
* 30 uA a column, so that four columns of ones take the same 7% of it as one column did.
XMPCAS VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=24
* 6 uA/um at the pixel switch's length
XMCAS VCAS VCAS CASMID VSS sky130_fd_pr__nfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* four 12.5 um strips in parallel, 0.37 V at 120 uA
XRCAS CASMID DGND VSS sky130_fd_pr__res_high_po w=0.35 l=12.5 m=4

* reference string, 2 uA
XMPS STRTOP PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
* 75 mV step between VREF and VRST at 2 uA
XRSTEP STRTOP STRMID VSS sky130_fd_pr__res_high_po w=0.35 l=43
* level shifter matched to the followers, so STRLOW is the VRST level
* W = 8 keeps STRTOP low enough that its copies stay saturated at ss, 1.62 V, 0 C.
XMLS STRMID STRMID STRLOW VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diode and poly set the VRST level near 0.675 V
XRLOW STRLOW STRFOOT VSS sky130_fd_pr__res_high_po w=0.35 l=30
XMLOW STRFOOT STRFOOT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VREF follower tail, 4 uA from two sink units
XMNREF VREF IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2

* VRST follower tail, 80 uA from forty sink units
* At the end of a frame the follower must take up to 24 pC of integrator charge a
* column, four columns within the two reset cycles at ss.
XMNRST VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=40

* VREF follower, 2 units at the level shifter's current density
XMFREF VDD STRTOP VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2

* VRST follower, 40 units at the level shifter's current density
XMFRST VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=40

* line decoupling at the column foot, 6 x 1.8 pF each
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
XCBD VBD DGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
XCCAS VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
XCRST VRST VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* estimated wire loads
Cw_pgate PGATE VSS 5f
Cw_strtop STRTOP VSS 3f
Cw_strmid STRMID VSS 3f
Cw_strlow STRLOW VSS 2f
.ends ladcol_bias
