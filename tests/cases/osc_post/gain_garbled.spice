* osc_post case: the gain devices of osc_core with a garbled finger count on XTO
.subckt servo VDD VSS X Z PB
XPZ z PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XTO z X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=4 m=4
.ends servo

.subckt f_lp VDD VSS X Z OUT TD
XM5 OUT X t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XM6 VDD Z t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
* tail, G I_O
XTO t TD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2?6 m=26
.ends f_lp

.subckt osc_core VDD VSS IO OUTI OUTQ
XPR pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XGL gm pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XGE gd gc gm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XGD gd gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=5 m=5
XS VDD VSS x1 z pb servo
XF VDD VSS x1 z a1 gd f_lp
.ends osc_core
