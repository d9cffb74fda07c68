* LADCOL hold stage and DAC
.subckt ladcol_dac OUTP OUTN EN RST VINT VBD VCAS BIT VDDS VSSS VSS DGND

* invert EN for the input gate, small for two gate loads
XIEP enb EN VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIEN enb EN VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* restore the latch outputs while EN is low
* Input pull-downs outweigh the cross-coupled loads about fivefold, so a partial swing still flips the stage.
XNIP qn OUTP nip VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3
XNEP nip enb VSSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58
XNIN qp OUTN nin VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3
XNEN nin enb VSSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58
XPLP qn qp VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPLN qp qn VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold the state while EN is high, minimum size
XNHP qn qp nhp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.3
XNKP nhp EN VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.3 ps=1.42
XNHN qp qn nhn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.3
XNKN nhn EN VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.3 ps=1.42

* drive BIT, forced low in reset, sized for the NAND and the column driver gate
XBP1 nbit qn VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3
XBP2 BIT RST nbit VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58
XBN1 BIT qn VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN2 BIT RST VSSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate the packet with EN and BIT, twice minimum width
* The edges of gateb start and end each packet, so the thresholds of minimum devices here spread the packet
* between pixels. Twice the width took most of that share out of the match spread, and more took no further share.
XGP1 gateb EN VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGP2 gateb BIT VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN1 gateb EN ngate VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XGN2 ngate BIT VSSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* drive the cascode gate between VSS and VCAS
* The PMOS sits in its own well on VCAS, so its drain junction takes no net charge from the line. Its only drive
* is VCAS, so it is 1.5 um wide to keep its threshold from moving the start of the packet.
XDP cgate gateb VCAS VCAS sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDN cgate gateb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* cascode switch, 2 um to halve the threshold spread that the tail's charge follows
XMC VINT cgate tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink, three 2.37 x 5 um units, each about twice the current of the bias block's 2.5 x 10.6 um
* diode on VBD, 35.6 um2 for matching
* The width holds the packet near 80 fC at tt with the 2 um cascode switch and its wider drivers. Units of
* 5 x 10 um doubled the packet with the channel charge that each packet draws from V_int, so the sink is not grown.
* The tail takes about 20 fC of channel and junction charge in each packet, so the sink runs at 6 uA for 80 fC in 10 ns.
XMSA tail VBD DGND VSS sky130_fd_pr__nfet_01v8 w=2.37 l=5 ad=0.687 as=0.687 pd=5.32 ps=5.32
XMSB tail VBD DGND VSS sky130_fd_pr__nfet_01v8 w=2.37 l=5 ad=0.687 as=0.687 pd=5.32 ps=5.32
XMSC tail VBD DGND VSS sky130_fd_pr__nfet_01v8 w=2.37 l=5 ad=0.687 as=0.687 pd=5.32 ps=5.32

* estimated wire loads, rounded from the drawn pixel's extraction
* Couplings between nets that swing apart are kept as their own capacitors (make wire-loads).
Cw_enb enb VSS 8f
Cw_qp qp VSS 7f
Cw_qn qn VSS 10.5f
Cw_qp_qn qp qn 4.5f
Cw_gateb gateb VSS 19.5f
Cw_cgate cgate VSS 6f
Cw_gateb_cgate gateb cgate 3.5f
Cw_tail tail VSS 7f
.ends
