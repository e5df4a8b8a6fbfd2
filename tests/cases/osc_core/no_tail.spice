* osc_core without its F output tail, a refused input
.subckt osc_core VDD VSS IO OUTI OUTQ
XIOD IO IO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
.ends osc_core
