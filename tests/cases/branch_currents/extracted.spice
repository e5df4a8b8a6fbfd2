* branch current case: flat extraction, one drain and source swapped, one device in two lines
.subckt osc_core VDD VSS IO OUTI OUTQ
Cw0 IO OUTI 5.13496e-15
Cw1 xi1_n VSS 2.2f
X0 IO IO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.48 pd=16.62 as=2.48 ps=16.62 w=8 l=1 mult=1 m=1
X1 xi1_n IO OUTI VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=1 mult=2 m=2
X2 xi1_n IO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=1 mult=1 m=1
X3 OUTQ IO xi2_n VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=1 mult=1 m=1
X4 OUTQ IO xi2_n VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=1 mult=1 m=1
X5 xi2_n IO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=1 mult=1 m=1
X6 OUTI VSS sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
.ends osc_core
