* two integrating nodes, 200.2 fF on x1 and 199.8 fF on x2
.subckt cell VDD VSS x1 x2
X0 x1 VSS sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X1 x2 VSS sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
Cw0 x1 VSS 1.5e-13
Cw1 VDD x1 50.2f
Cw2 x2 VSS 0.1998p
Cw3 x1 x1 1e-12
.ends cell
