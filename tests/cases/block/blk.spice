* blk: a small block of the tests, nfet mirror, pfet source, one capacitor
.subckt blk VDD VSS A B
XN1 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XN2 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XP1 A VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XP2 B VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XC1 B VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2 B VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XDUMN VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
XDUMP VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 nf=3
.ends blk
