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
XMPCAS1 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS2 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS3 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS4 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS5 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS6 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS7 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS8 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS9 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS10 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS11 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS12 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS13 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS14 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS15 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS16 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS17 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS18 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS19 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS20 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS21 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS22 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS23 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPCAS24 VCAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 6 uA/um at the pixel switch's length
XMCAS VCAS VCAS CASMID VSS sky130_fd_pr__nfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* four 12.5 um strips in parallel, 0.37 V at 120 uA
XRCAS1 CASMID DGND VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XRCAS2 CASMID DGND VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XRCAS3 CASMID DGND VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XRCAS4 CASMID DGND VSS sky130_fd_pr__res_high_po w=0.35 l=12.5

* reference string, 2 uA
XMPS1 STRTOP PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPS2 STRTOP PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 75 mV step between VREF and VRST at 2 uA
XRSTEP STRTOP STRMID VSS sky130_fd_pr__res_high_po w=0.35 l=43
* level shifter matched to the followers, so STRLOW is the VRST level
* W = 8 keeps STRTOP low enough that its copies stay saturated at ss, 1.62 V, 0 C.
XMLS STRMID STRMID STRLOW VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diode and poly set the VRST level near 0.675 V
XRLOW STRLOW STRFOOT VSS sky130_fd_pr__res_high_po w=0.35 l=30
XMLOW STRFOOT STRFOOT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VREF follower tail, 4 uA from two sink units
XMNREF1 VREF IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNREF2 VREF IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* VRST follower tail, 80 uA from forty sink units
* At the end of a frame the follower must take up to 24 pC of integrator charge a
* column, four columns within the two reset cycles at ss.
XMNRST1 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST2 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST3 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST4 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST5 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST6 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST7 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST8 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST9 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST10 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST11 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST12 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST13 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST14 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST15 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST16 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST17 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST18 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST19 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST20 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST21 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST22 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST23 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST24 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST25 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST26 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST27 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST28 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST29 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST30 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST31 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST32 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST33 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST34 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST35 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST36 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST37 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST38 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST39 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRST40 VRST IREF DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* VREF follower, 2 units at the level shifter's current density
XMFREF1 VDD STRTOP VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFREF2 VDD STRTOP VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VRST follower, 40 units at the level shifter's current density
XMFRST1 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST2 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST3 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST4 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST5 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST6 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST7 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST8 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST9 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST10 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST11 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST12 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST13 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST14 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST15 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST16 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST17 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST18 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST19 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST20 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST21 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST22 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST23 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST24 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST25 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST26 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST27 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST28 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST29 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST30 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST31 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST32 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST33 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST34 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST35 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST36 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST37 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST38 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST39 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFRST40 VDD STRMID VRST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* line decoupling at the column foot, 6 x 1.8 pF each
XCBN1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBN2 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBN3 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBN4 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBN5 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBN6 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBD1 VBD DGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBD2 VBD DGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBD3 VBD DGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBD4 VBD DGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBD5 VBD DGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBD6 VBD DGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCAS1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCAS2 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCAS3 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCAS4 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCAS5 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCAS6 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF5 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF6 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRST1 VRST VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRST2 VRST VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRST3 VRST VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRST4 VRST VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRST5 VRST VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRST6 VRST VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
Cw_pgate PGATE VSS 5f
Cw_strtop STRTOP VSS 3f
Cw_strmid STRMID VSS 3f
Cw_strlow STRLOW VSS 2f
.ends ladcol_bias
