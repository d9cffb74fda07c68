* two-level pixel with estimated loads
.subckt blk A B VSS
XM1 A B mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw_mid mid VSS 2f
Cw_a_mid A mid 1f
.ends

.subckt ladcol_pixel_core IN OUT VSS
Xone IN node VSS blk
Xtwo node OUT VSS blk
Cw_node node VSS 3f
.ends
