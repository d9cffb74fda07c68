* drawn pixel around a core with a test port, with estimated loads
.subckt blk A B VSS
XM1 A B mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw_mid mid VSS 2f
Cw_a_mid A mid 1f
.ends

.subckt ladcol_pixel_core IN OUT VSS NODE
Xone IN NODE VSS blk
Xtwo NODE OUT VSS blk
Xthree OUT inner VSS blk
Cw_node NODE VSS 3f
Cw_inner inner VSS 1.5f
.ends

.subckt ladcol_pixel IN OUT VSS
Xcore IN OUT VSS node ladcol_pixel_core
.ends
