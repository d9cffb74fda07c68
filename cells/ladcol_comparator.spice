* LADCOL comparator
.subckt ladcol_comparator VINT VREF STB VBN OUTP OUTN VDD VSS VDDS VSSS

* tail mirror
* Same type and size as the VBN diode in the bias block, so the tail copies its 1 uA.
XM0 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* Weak inversion at 0.5 uA keeps the tail above 0.2 V with VREF at 0.75 V.
XM1 pre_a VINT tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 pre_b VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamp loads
* Low-threshold diodes hold the preamp outputs high enough to bias the track pair at 1.62 V.
XM3 pre_a pre_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 pre_b pre_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track amplifier, biased only while STB is high
* Half-micron channels keep the pair's offset small against the preamp gain.
XM5 track_p pre_a track VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 track_n pre_b track VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switched tail for the 10 ns pulse; a 1 um channel carries enough current to move the latch
* nodes from the last decision to the new input within the pulse at ss, 1.62 V, 70 C
XM7 track stb_4 VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 track_p track_p VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 track_n track_n VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delay chain from STB
* Minimum inverters, since each drives only a few gates.
XM10 stb_1 STB VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 stb_1 STB VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 stb_2 stb_1 VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 stb_2 stb_1 VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long channels add about 0.1 ns between the phases below
XM14 stb_3 stb_2 VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 stb_3 stb_2 VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 stb_4 stb_3 VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 stb_4 stb_3 VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* non-overlapping phases, minimum gates
* The outputs join the track amplifier only after the latch has let go, and leave it
* before the latch is powered again. Any overlap lets the held rail levels or the
* unequal load currents steer the regeneration against the input.
XM18 iso_b stb_2 iso_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM19 iso_mid stb_4 VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM20 iso_b stb_2 VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 iso_b stb_4 VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 latch_en stb_2 VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM23 latch_en stb_4 VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM24 latch_en stb_2 en_mid VDDS sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM25 en_mid stb_4 VDDS VDDS sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM26 latch_en_b latch_en VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM27 latch_en_b latch_en VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass the tracked levels to the latch nodes
* Low-threshold PMOS conduct at the 0.9 V to 1.3 V track levels at every corner.
XM28 lat_p iso_b track_p VDDS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM29 lat_n iso_b track_n VDDS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled latch, powered while STB is low
* Small devices: the latch nodes carry the buffers' gates and about 19 fF of wiring.
XM30 head latch_en_b VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 lat_p lat_n head VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32 lat_n lat_p head VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM33 lat_p lat_n foot VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM34 lat_n lat_p foot VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM35 foot latch_en VSSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* empty the latch nodes at the start of each pulse, from STB_2 rising until ISO_B falls
* The track amplifier lifts both nodes from 0 V through its diode loads, which is fast, while it
* can lower a node left high only with its tail current. Two series w=1 devices empty the node's 25 fF
* in a fraction of the 0.5 ns to 1 ns window.
XM44 lat_p stb_2 rst_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM45 rst_p iso_b VSSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM46 lat_n stb_2 rst_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM47 rst_n iso_b VSSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers, NOR with latch_en_b, so both outputs rest low while the latch is off
* They keep the long OUTP and OUTN wires off the latch nodes, which the track amplifier
* must carry to the new input within the pulse. Minimum NMOS;
* the PMOS are wider as two sit in series. With latch_en_b high no path crosses them.
XM36 OUTP lat_n VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM37 OUTP latch_en_b VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM38 bufp_mid latch_en_b VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM39 OUTP lat_n bufp_mid VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM40 OUTN lat_p VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM41 OUTN latch_en_b VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM42 bufn_mid latch_en_b VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM43 OUTN lat_p bufn_mid VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, rounded from the drawn pixel's extraction
* Couplings between nets that swing apart are kept as their own capacitors (make wire-loads).
Cw_tail tail VSS 6f
Cw_pre_a pre_a VSS 18f
Cw_pre_b pre_b VSS 19f
Cw_pre_a_pre_b pre_a pre_b 8.5f
Cw_track track VSS 3.5f
Cw_track_p track_p VSS 10.5f
Cw_track_n track_n VSS 10f
Cw_stb_1 stb_1 VSS 6.5f
Cw_stb_2 stb_2 VSS 22.5f
Cw_stb_3 stb_3 VSS 6f
Cw_stb_4 stb_4 VSS 17f
Cw_iso_b iso_b VSS 19f
Cw_latch_en latch_en VSS 14f
Cw_latch_en_b latch_en_b VSS 19f
Cw_lat_p lat_p VSS 18.5f
Cw_lat_n lat_n VSS 19f
Cw_bufp_mid bufp_mid VSS 3f
Cw_bufn_mid bufn_mid VSS 2.5f
Cw_rst_p rst_p VSS 5.5f
Cw_rst_n rst_n VSS 6f
Cw_head head VSS 9f
Cw_foot foot VSS 10.5f
.ends ladcol_comparator
