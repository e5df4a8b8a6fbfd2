* osc_post case: F tail from a fixed mirror, without the control branch XGL, XGE, XGD
.subckt f_lp VDD VSS X Z OUT PB
XM5 OUT X t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XM6 VDD Z t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XTO t nt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=34 m=34
XPT nt PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XNT nt nt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=16 m=16
.ends f_lp

.subckt osc_core VDD VSS IO OUTI OUTQ
XPR pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XF VDD VSS x1 z a1 pb f_lp
.ends osc_core
