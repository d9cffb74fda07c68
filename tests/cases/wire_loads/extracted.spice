* ladcol_pixel, extracted
.subckt ladcol_pixel IN OUT VSS
X0 IN node xcore_xone_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 node OUT xcore_xtwo_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 OUT xcore_inner xcore_xthree_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 node VSS 3.3e-15
C1 xcore_xone_mid VSS 4e-15
C2 xcore_xtwo_mid VSS 2.9e-15
C3 IN xcore_xone_mid 1e-15
C4 node xcore_xtwo_mid 0.1e-15
C5 xcore_inner VSS 1.2e-15
C6 xcore_xthree_mid VSS 2e-15
C7 OUT xcore_xthree_mid 0.5e-15
.ends
