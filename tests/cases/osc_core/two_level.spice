* two levels of subcircuit for the supply branch search
.subckt inner VDD VSS OUT PB
XSRC m PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XSINK OUT m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XGATE VDD VDD VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
.ends inner
.subckt osc_core VDD VSS IO OUTI OUTQ
XP1 pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2
XN1 VDD IO OUTI VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XI1 VDD VSS OUTQ pb inner
.ends osc_core
