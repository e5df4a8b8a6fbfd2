* two F output tails, a refused input
.subckt osc_core VDD VSS IO OUTI OUTQ
XTO t nt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=33 m=33
XTO t nt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=31 m=31
.ends osc_core
