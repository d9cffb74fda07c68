* ladcol_pixel, extracted
.subckt ladcol_pixel IN OUT VSS
X0 IN node xone_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 node OUT xtwo_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 node VSS 3.3e-15
C1 xone_mid VSS 4e-15
C2 xtwo_mid VSS 2.9e-15
C3 IN xone_mid 1e-15
C4 node xtwo_mid 0.1e-15
.ends
