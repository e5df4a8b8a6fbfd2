* cell, extracted by Magic
X0 A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=1
X1 VSS G A VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=1
X2 A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=8.62 as=334.8 ps=2.3274k w=4 l=1
X3 B G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=1
X4 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=1
X5 A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2
X6 B VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.48 pd=16.62 as=2.48 ps=16.62 w=8 l=1
X7 B VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.48 pd=16.62 as=2.48 ps=16.62 w=8 l=1 nf=2
X8 B VSS sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
Cw0 A B 1.5e-15
Cw1 A VSS 2.25e-14
.ends cell
