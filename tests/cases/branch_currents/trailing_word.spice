* branch current case: two-level schematic
.subckt pair VDD VSS IN OUT
XA OUT IN n VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XB n IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
.ends pair

.subckt osc_core VDD VSS IO OUTI OUTQ
XP IO IO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1 trailing
XI1 VDD VSS IO OUTI pair
XI2 VDD VSS IO OUTQ pair
XC1 OUTI VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends osc_core
