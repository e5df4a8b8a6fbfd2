* osc_core: log-domain quadrature oscillator, two lossless nfet integrators, damping copy, F gain held by an amplitude loop, F reference from an offset servo
* Unit fingers: nfet_g5v0d10v5 4/1 and pfet_g5v0d10v5 8/1. A device of N fingers is written as the unit finger with mult=N m=N, as in the extracted netlist.
* State currents are gate-referred to two nfet fingers per I_O. pfet sources carry I_O/2 per finger.

* LOSSLESS INTEGRATOR
* PA, PB and D share the source s and T holds D at I_D, so PA and PB carry
* 8/20 I_D times the ratio of their gate current to that of X. With one-finger
* input diodes against two-finger states, tau dI(X)/dt = I(GA) - I(GB) and
* tau = n C U_T / (2 I_O).
.subckt integ VDD VSS GA GB X PB PCAS NC
* D runs at I_O/8 per finger against I_O/2 for a state finger, so s stays above
* VSS, and the division by I(X) holds, down to x = -0.75.
XPA ca GA s VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=8 m=8
XPB X GB s VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=8 m=8
XD cd X s VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=20 m=20
XT s dd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=4 m=4
* drain cascodes hold PA and D near the voltage of X, where PB's drain sits
XCA pa NC ca VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=8 m=8
XCD dd NC cd VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=20 m=20
* forced current I_D = 5/2 I_O
XSD sdm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=5 m=5
XSDC dd PCAS sdm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
* charge mirror, one finger each to keep the pa pole fast at low PA current
XMA pa pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XMO mo pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XMOC X PCAS mo VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
.ends integ


* SERVO INTEGRATOR
* The integrator cell at 1/8 of the main rate per unit of input: PA and PB run
* 2/8 of I_D = I_O/2 against a two-finger z.
.subckt servo VDD VSS GA GB X PB PCAS NC
XPA ca GA s VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XPB X GB s VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XD cd X s VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=8 m=8
XT s dd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XCA pa NC ca VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XCD dd NC cd VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=8 m=8
XSD sdm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XSDC dd PCAS sdm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XMA pa pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XMO mo pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XMOC X PCAS mo VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
.ends servo

* F CELL
* A = I(X) and B = 2 I(Z) - I(X). Stages A and B each add n U_T ln(B/A) to the
* gate of M5, so I(M5)/I(M6) = (B/A)^2. M5 sinks I(TO) (1 - F(u))/2 from OUT and
* M6 sinks I(TO) (1 + F(u))/2 from OUTB, with u = (A - B)/(A + B), so the
* integrator sees G F(u) with G = I(TO)/I_O and no dc term in G.
.subckt f_lp VDD VSS X Z OUT OUTB TD R5 R6 PB PCAS NC
* z reference, I(Z) into pz and nz
XZC zcm Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XZCC pz NC zcm VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XPZ pzm pz VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=8 m=8
XPZC pz PCAS pzm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XPN pnm pz VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=8 m=8
XPNC nz PCAS pnm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
* NZC sits in or near triode, so NZ acts close to a plain diode
XNZ nzm nz VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=4 m=4
XNZC nz vg nzm VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=4 m=4

* stage A, B into M1 and A into M2
XPF1 pf1m pz VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=16 m=16
XPF1C XIN PCAS pf1m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XXF xfm X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XXFC XIN NC xfm VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XM1 XIN XIN ra VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XM2 q2 vg ra VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XTA ra nz VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=8 m=8

* stage B, B into M3 and A into M4
XPF2 pf2m pz VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=16 m=16
XPF2C q2 PCAS pf2m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XM3 q2 q2 rb VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XM4 w XIN rb VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XTB rb nz VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=8 m=8
* MC4 holds M4's drain near q2 and returns A to VDD
XMC4 VDD vgg w VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=4 m=4

* output pair into both integrator inputs
* M5 and M6 drain a1 and b1 without a cascode. At ff 85 C and 2 nA the diodes
* sit only 0.33 V above VSS, too little for a cascode over M5 and TO.
XM5 OUT q2 t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XM6 OUTB vg t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XTO t TD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=26 m=26

* copy pair for the servo and the detector, on a tail of its own
XM5S R5 q2 ts VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XM6S R6 vg ts VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XTS ts TD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=10 m=10

* gate bias stack, I_O/2 (less at ss -40 C, 200 nA and 3.0 V, where XPGC has
* no headroom left)
* BG and BGR run dense so that vg keeps TA, TB and TO at 4 U_T or more at
* ff 85 C and 2 nA.
XBGG vgg vgg vg VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=8 m=8
XBG vg vg vgr VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=4 m=4
XBGR vgr vgr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XPG pgm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XPGC vgg PCAS pgm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
.ends f_lp

* STATE CLAMP
* FL sources current into X only once I(X) falls to about I_O/16 (at tt). Without it
* a lossless state driven to zero current winds its capacitor far down, and the
* loop locks into a clipped relaxation cycle after power-up.
.subckt clamp VDD VSS X CT PB PCAS
XCB cb cb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=16 m=16
XCT CT CT cb VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XFL VDD CT X VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XSC scm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XSCC CT PCAS scm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
.ends clamp

.subckt osc_core VDD VSS IO OUTI OUTQ
* INPUT AND PFET REFERENCE
* RSC and IOT share a gate, so RS sees the drain voltage of IOD.
XIOT IO IO iob VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XIOD iob iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XRS rsm iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XRSC pb IO rsm VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XPR pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2

* CASCODE BIASES
* The diode sides of the pfet mirrors carry no cascode, so a cascode bias still
* settling after power-up turns the sources off instead of collapsing pb.
XPC1 pc1 pc1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=8 m=8
XPC2 pcas pcas pc1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=8 m=8
XPCS pcsm iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XPCSC pcas IO pcsm VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XNC1 nc1 nc1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XNC2 nc2 nc2 nc1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XSNC sncm pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XSNCC nc2 pcas sncm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1

* FIRST INTEGRATOR, x
* a1 = 9/2 + G/2 - 2(1 + x) - (1 + y) - G(1 - F)/2 and b1 = 3/2 + G/2 - G(1 + F)/2,
* so x' = G F - 2x - y. TA1 and TB1 add half the F tail to both sources, which
* keeps a1 and b1 near 3/2 at every G up to G_max.
XSA1 sa1m pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=9 m=9
XSA1C a1 pcas sa1m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=3 m=3
XSB1 sb1m pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=3 m=3
XSB1C b1 pcas sb1m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XTH tp gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=13 m=13
XTP tp tp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XTA1 sa1m tp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XTB1 sb1m tp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XMA1 a1 a1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XMB1 b1 b1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XDMP a1 x1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=4 m=4
XYA1 a1 x2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XI1 VDD VSS a1 b1 x1 pb pcas nc2 integ
XC1_1 x1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1_2 x1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1_3 x1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1_4 x1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XK1 VDD VSS x1 k1_ct pb pcas clamp
* KA1 and KB1 hold a1 and b1 above about I_O/32. A diode driven to zero
* current would let M5 or M6 pull the F tail, and with it the other diode, to VSS.
XKA1 kap k1_ct a1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
* KAP and KAM copy what KA1 supplies, up to the I_O of KAL, into kx. The KW
* stack takes the first I_O/4 or so, and KXD and KX sink the rest from x1
* itself. A caught a1 stands for a negative input of the x integrator, so x
* must fall. The sink acts on x1 and not on b1: an a1 held below the F
* tail's source t lets M5 conduct backwards, and M6 then drains b1 down to
* its own catch. The stack keeps the sink off where mismatch lets KA1
* conduct a little in normal running.
XKAP kap kap VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XKAM kx kap km VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XKAL km pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XKW1 kw iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XKW2 kx iob kw VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XKXD kx kx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XKX x1 kx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XKB1 VDD k1_ct b1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1

* SECOND INTEGRATOR, y
* a2 = 1 and b2 = 2 - (1 + x), so y' = x.
XSA2 sa2m pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XSA2C a2 pcas sa2m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XSB2 sb2m pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=4 m=4
XSB2C b2 pcas sb2m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XMA2 a2 a2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XMB2 b2 b2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XXB2 b2 x1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XI2 VDD VSS a2 b2 x2 pb pcas nc2 integ
XC2_1 x2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2_2 x2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2_3 x2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2_4 x2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XK2 VDD VSS x2 k2_ct pb pcas clamp

* CEILING ON x2
* The CY2 stack copies about I(x2)/4 against the I_O of CR2, and CH2 takes the
* excess once I(x2) passes about 4 I_O. CM2 copies it into cx, where the CV
* stack takes about the first I_O/4 and CN2, CL2 sink the rest from x2.
* After a fast fall of I_O, x2 holds the old bias, the divided currents of
* its integrator shrink with I_O/I(x2) below what its charge mirror leaks,
* and x2 winds up. The stacked copy keeps the idle draw near I_O/4.
XCY2A cy x2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XCY2B ch2 x2 cy VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XCR2 ch2 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XCH2 ch2 ch2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XCM2 cx ch2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XCV1 cv iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XCV2 cx iob cv VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XCN2 cx cx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XCL2 x2 cx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1

* F AND ITS GAIN CONTROL
* GL limits the control branch to I_O/2 and GE, driven from the slow node gc,
* sets it below that, so G = G_max e^c/(1 + e^c) with G_max = (26/5)/2 = 2.6.
* The cell's own ratio, not a clamp on gc, makes the limit.
XF VDD VSS x1 z a1 b1 gd r5 r6 pb pcas nc2 f_lp
XGL gm pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XGE gd gc gm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XGD gd gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=5 m=5

* COPY PAIR RECTIFIER
* HP carries I(GD), so H5 and H6 each source half the copy pair's tail into r5
* and r6. The diodes P5 and P6 take what M5S and M6S sink beyond it, which is
* the copy pair's output rectified into its two halves.
XHN hp gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=5 m=5
XHP hp hp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XH5 r5 hp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XH6 r6 hp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XP5 r5 r5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XP6 r6 r6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
* KF5 and KF6 take the surplus of H5 and H6, so r5 and r6 stay within a few
* n U_T of the crossover instead of swinging to VDD. FA and FB set their gate
* two pfet diode drops below VDD at I(GD)/20 a finger.
XFA fq fq VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=4 m=4
XFB fk fk fq VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=4 m=4
XFS fk gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XKF5 nk fk r5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XKF6 nk fk r6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1

* OFFSET SERVO, z
* The positive half of F into sa and the negative half into sb, so the servo
* drives z until F has zero mean. A fixed bias on sa and sb would stay while
* the halves shrink with G, and its mismatch then winds G down to zero, so
* the inputs carry the rectified halves alone.
XQ6 sa r6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XQ5 sb r5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XMSA sa sa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XMSB sb sb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XS VDD VSS sa sb z pb pcas nc2 servo
* start-up clamp on z: the F cell takes its bias from I(z), so a z that stays
* near zero current after power-up starves F and the servo with it. ZC compares
* I(z)/2 against the I_O/8 of the ZP stack, and below I(z) = I_O/4 zk rises and
* ZD lifts z. Above it ZD is held off by its negative gate-source voltage.
XZP1 zp1 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XZP2 zp2 pb zp1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XZP3 zp3 pb zp2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XZP4 zk pb zp3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XZC zk z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XZD VDD zk z VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
* ceiling on z: ZY copies I(z)/2 against the I_O of ZR, and ZH takes the
* excess once I(z) passes 2 I_O, which ZM and ZN turn into a sink on z. A
* fall of I_O leaves z holding the old bias, which starves the F cell's
* cascodes and reverses the servo. ZL is a stack of four because a single
* finger's off current at 85 C (50 pA at sf, 2 nA) outweighs the servo when
* G sits at the floor, and z then stays low for good.
XZY zh z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XZR zh pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=2 m=2
XZH zh zh VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XZM zm zh VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XZN zm zm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XZL1 zl1 zm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XZL2 zl2 zm zl1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XZL3 zl3 zm zl2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XZL4 z zm zl3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XCZ_1 z VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCZ_2 z VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCZ_3 z VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCZ_4 z VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* AMPLITUDE DETECTOR AND INTEGRAL PATH, gc
* D5 and D6 source the full-wave rectified F into gc through LA, which limits
* their sum to I(GD), and R sinks the reference 2/5 I(GD). A larger amplitude
* lifts gc and lowers G. LA lets gc rise at most 1.5 times as fast as it can
* fall: a tighter limit compresses the rectified peaks, and the loop then
* settles near a saturated F.
XLA la hp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XD5 gc r5 la VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=3 m=3
XD6 gc r6 la VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=3 m=3
XR gc gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XCC_1 gc VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCC_2 gc VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCC_3 gc VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCC_4 gc VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* CONTROL CLAMP
* EC is GE weakened fourfold by a series stack. Once its current passes the
* I_O/2 of KS (c above about ln 4), kn rises and KD lifts gc. Below that kn
* sits at VSS and KD is held off by its negative gate-source voltage.
XEC1 ec1 gc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XEC2 ec2 gc ec1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XEC3 ec3 gc ec2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XEC4 kn gc ec3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XKS kn iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XKD VDD kn gc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1

* GAIN FLOOR
* LC, a replica of GE from VDD, sources into kl against the I_O/8 of the LS
* stack, so kl falls once I(GE) drops below about I_O/8 (G at most 0.65, less
* the share of NKO), and the follower LP pulls gc down through the I_O/2
* limit LL. Above that kl sits near VDD and LP at a negative gate-source
* voltage. Every other current that lowers gc is a ratio of I(GD), so without
* the floor a fall of the supply or of I_O that turns GE off leaves G at zero
* for good. LC reads gc rather than a copy of I(GD): at ff 85 C and 2 nA the
* off current of a gd copy alone passes the threshold while GD carries nothing.
XLC kl gc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XLS1 ls1 iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XLS2 ls2 iob ls1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XLS3 ls3 iob ls2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XLS4 kl iob ls3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XLP lp kl gc VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XLL lp iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1

* PROPORTIONAL PATH
* KF5 and KF6 together carry the full-wave rectified F, and NKO takes half
* of it from the control diode, so G drops at once with the amplitude. The gd
* pole smooths the ripple at 2 f.
XNK nk nk VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
XNKO gd nk VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1

* OUTPUTS, I(x1)/2 and I(x2)/2
XOI OUTI x1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1
XOQ OUTQ x2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=1 m=1

* DUMMIES
* The layout's dummy fingers, every terminal on their rail. eis::assemble prints
* their count, which these lines must follow.
XDUMN VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=76 m=76
XDUMP VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=33 m=33
.ends osc_core
