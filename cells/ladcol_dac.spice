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

* gate the packet with EN and BIT, minimum size
XGP1 gateb EN VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGP2 gateb BIT VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGN1 gateb EN ngate VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3
XGN2 ngate BIT VSSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26

* drive the cascode gate between VSS and VCAS, minimum size
* The PMOS sits in its own well on VCAS, so its drain junction takes no net charge from the line.
XDP cgate gateb VCAS VCAS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN cgate gateb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascode switch, gate small for about 3 fC from VCAS, Vdsat 0.15 V at 6 uA
XMC VINT cgate tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink, three 2.5 x 5 um units, each about twice the current of the bias block's 2.5 x 10.6 um
* diode on VBD, 37.5 um2 for matching
* The tail takes about 20 fC of channel and junction charge in each packet, so the sink runs at 6 uA for 80 fC in 10 ns.
XMSA tail VBD DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSB tail VBD DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSC tail VBD DGND VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58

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
