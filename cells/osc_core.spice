* osc_core: log-domain quadrature oscillator, two lossless nfet integrators, damping copy, F referenced to a low-pass of x
* Unit fingers: nfet_g5v0d10v5 4/1 and pfet_g5v0d10v5 8/1. A device of N fingers is written w=N*unit nf=N.
* State currents are gate-referred to two nfet fingers per I_O. pfet sources carry I_O/2 per finger.

* LOSSLESS INTEGRATOR
* PA, PB and D share the source s and T holds D at I_D, so PA and PB carry
* 8/20 I_D times the ratio of their gate current to that of X. With one-finger
* input diodes against two-finger states, tau dI(X)/dt = I(GA) - I(GB) and
* tau = n C U_T / (2 I_O).
.subckt integ VDD VSS GA GB X PB PCAS NC
* D runs at I_O/8 per finger against I_O/2 for a state finger, so s stays above
* VSS, and the division by I(X) holds, down to x = -0.75.
XPA ca GA s VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8
XPB X GB s VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8
XD cd X s VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=20
XT s dd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
* drain cascodes hold PA and D near the voltage of X, where PB's drain sits
XCA pa NC ca VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8
XCD dd NC cd VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=20
* forced current I_D = 5/2 I_O
XSD sdm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=5
XSDC dd PCAS sdm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
* charge mirror, one finger each to keep the pa pole fast at low PA current
XMA pa pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XMO mo pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XMOC X PCAS mo VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
.ends integ

* LOW-PASS OF X
* The integrator cell with GB on its own output: tau_l dI(Z)/dt = I(X) - I(Z),
* at 1/16 of the integrators' rate.
.subckt lowpass VDD VSS X Z PB PCAS NC
XPA ca X s VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XPB Z Z s VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XD cd Z s VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8
XT s dd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XCA pa NC ca VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XCD dd NC cd VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8
XSD sdm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XSDC dd PCAS sdm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XMA pa pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2
XMO mo pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2
XMOC Z PCAS mo VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
.ends lowpass

* F CELL
* A = I(X) and B = 2 I(Z) - I(X). Stages A and B each add n U_T ln(B/A) to the
* gate of M5, so I(M5)/I(M6) = (B/A)^2 and OUT = G I_O (1 - F(u)) with
* u = (A - B)/(A + B) and G = I(TO) / (2 I_O) = 34/32.
.subckt f_lp VDD VSS X Z OUT PB PCAS NC
* z reference, I(Z) into pz and nz
XZC zcm Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XZCC pz NC zcm VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XPZ pzm pz VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=8
XPZC pz PCAS pzm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XPN pnm pz VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=8
XPNC nz PCAS pnm VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2
* NZC and NTC sit in or near triode, so NZ and NT act close to plain diodes
XNZ nzm nz VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
XNZC nz vg nzm VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4

* stage A, B into M1 and A into M2
XPF1 pf1m pz VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=128 l=1 nf=16
XPF1C XIN PCAS pf1m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XXF xfm X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XXFC XIN NC xfm VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XM1 XIN XIN ra VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XM2 q2 vg ra VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XTA ra nz VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8

* stage B, B into M3 and A into M4
XPF2 pf2m pz VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=128 l=1 nf=16
XPF2C q2 PCAS pf2m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XM3 q2 q2 rb VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XM4 w XIN rb VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XTB rb nz VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8
* MC4 holds M4's drain near q2 and returns A to VDD
XMC4 VDD vgg w VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4

* output pair, M5 is the output and M6 returns to VDD
* M5 drains OUT without a cascode. At ff 85 C and 2 nA, a1 sits only 0.33 V
* above VSS, too little for a cascode over M5 and TO.
XM5 OUT q2 t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XM6 o6 vg t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XC6 VDD nco o6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
XTO t nt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=136 l=1 nf=34

* tail reference, I_O into NT
XPT ptm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2
XPTC nt PCAS ptm VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2
XNT ntm nt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 nf=16
XNTC nt vg ntm VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4

* gate bias stacks, I_O/2 each (less at ss -40 C, 200 nA and 3.0 V, where XPGC
* has no headroom left)
* BG and BGR run dense so that vg keeps TA, TB and TO at 4 U_T or more
* at ff 85 C and 2 nA. nco sets M6's drain near a1, where M5's drain sits.
XBGG vgg vgg vg VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8
XBG vg vg vgr VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
XBGR vgr vgr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XPG pgm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XPGC vgg PCAS pgm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XBO nco nco nor VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XBOR nor nor VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XPO pom PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XPOC nco PCAS pom VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
.ends f_lp

* STATE CLAMP
* FL sources current into X only once I(X) falls to about I_O/16 (at tt). Without it
* a lossless state driven to zero current winds its capacitor far down, and the
* loop locks into a clipped relaxation cycle after power-up.
.subckt clamp VDD VSS X PB PCAS
XCB cb cb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 nf=16
XCT ct ct cb VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XFL VDD ct X VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XSC scm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XSCC ct PCAS scm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
.ends clamp

.subckt osc_core VDD VSS IO OUTI OUTQ
* INPUT AND PFET REFERENCE
* RSC and IOT share a gate, so RS sees the drain voltage of IOD.
XIOT IO IO iob VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XIOD iob iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XRS rsm iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XRSC pb IO rsm VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XPR pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2

* CASCODE BIASES
* The diode sides of the pfet mirrors carry no cascode, so a cascode bias still
* settling after power-up turns the sources off instead of collapsing pb.
XPC1 pc1 pc1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=8
XPC2 pcas pcas pc1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=8
XPCS pcsm iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XPCSC pcas IO pcsm VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XNC1 nc1 nc1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XNC2 nc2 nc2 nc1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XSNC sncm pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2
XSNCC nc2 pcas sncm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1

* FIRST INTEGRATOR, x
* a1 = 11/2 - 2(1 + x) - (1 + y) - G(1 - F) and b1 = 3/2, so x' = G F - 2x - y + 1 - G.
* The constant 1 - G only moves the dc of y. Every signal enters through a1, so the
* charge mirror's gain error scales the whole input, which moves f and leaves G alone.
XSA1 sa1m pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=88 l=1 nf=11
XSA1C a1 pcas sa1m VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 nf=3
XSB1 sb1m pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 nf=3
XSB1C b1 pcas sb1m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XMA1 a1 a1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XMB1 b1 b1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XDMP a1 x1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
XYA1 a1 x2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XI1 VDD VSS a1 b1 x1 pb pcas nc2 integ
XC1_1 x1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1_2 x1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1_3 x1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1_4 x1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XK1 VDD VSS x1 pb pcas clamp

* SECOND INTEGRATOR, y
* a2 = 1 and b2 = 2 - (1 + x), so y' = x.
XSA2 sa2m pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2
XSA2C a2 pcas sa2m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XSB2 sb2m pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=4
XSB2C b2 pcas sb2m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XMA2 a2 a2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XMB2 b2 b2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XXB2 b2 x1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XI2 VDD VSS a2 b2 x2 pb pcas nc2 integ
XC2_1 x2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2_2 x2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2_3 x2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2_4 x2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XK2 VDD VSS x2 pb pcas clamp

* LOW-PASS AND F
XLP VDD VSS x1 z pb pcas nc2 lowpass
XCL_1 z VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCL_2 z VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCL_3 z VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCL_4 z VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XF VDD VSS x1 z a1 pb pcas nc2 f_lp

* OUTPUTS, I(x1)/2 and I(x2)/2
XOI OUTI x1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XOQ OUTQ x2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1

* DUMMIES
* The layout's dummy fingers, every terminal on their rail. eis::assemble prints
* their count, which these lines must follow.
XDUMN VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=260 l=1 nf=65
XDUMP VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=112 l=1 nf=14
.ends osc_core
