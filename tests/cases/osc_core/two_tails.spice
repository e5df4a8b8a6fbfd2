* two F output tails, a refused input
.subckt osc_core VDD VSS IO OUTI OUTQ
XTO t nt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=132 l=1 nf=33
XTO t nt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=124 l=1 nf=31
.ends osc_core
