# Start-up of osc_core at the hot corners, 2 nA

At ff and fs, 85 C, high MiM and I_O = 2 nA the F cell loses its gain because its three tails (TA, TB, TO) run with almost no drain voltage. We moved the output pair one device down and raised the gate reference vg, so the tails stay out of triode, and we drew the output tail one finger larger. Every run below is a schematic run in ngspice 45 with the sky130A models, one thread per run and at most four runs at a time.

## Cause

At ff 85 C a 4/1 nfet finger carries 28.5 pA at V_GS = 0 (1.1 pA at tt 27 C, `results/iv.txt`). At 2 nA the gate voltages of the core are therefore very low: x1 sits at 0.249 V and a1 at 0.326 V. The F cell sets the drains of its tails from vg, a stack of two diodes at I_O/16 per finger, one V_GS of M2 or M6 below it. At ff_hot 2 nA this leaves TO with 27 mV (0.9 U_T) and TA and TB with 35 and 49 mV.

| cell | corner | I_O (nA) | vds TA, TB, TO (mV) | I(TO)/I_O | I(M5) / I(M6) (I_O) | dI(OUT)/dI(x) | over 2 G_F | damping |
|---|---|---|---|---|---|---|---|---|
| drawn | ff_hot | 2 | 35, 49, 27 | 1.51 | 1.09 / 0.42 | 0.700 | 0.339 | 1.895 |
| drawn | fs_hot | 2 | 120, 124, 91 | 1.89 | 1.03 / 0.85 | 1.647 | 0.798 | 1.998 |
| drawn | tt | 2 | 230, 233, 203 | 2.00 | 1.07 / 0.93 | 1.840 | 0.892 | 1.974 |
| drawn | ff_hot | 20 | 169, 172, 138 | 1.95 | 1.03 / 0.92 | 1.839 | 0.892 | 1.956 |
| drawn | tt | 20 | 361, 361, 330 | 2.01 | 1.01 / 1.00 | 1.984 | 0.962 | 2.004 |
| drawn | ss_cold | 200 | 672, 671, 645 | 2.03 | 0.98 / 1.05 | 2.110 | 1.023 | 2.079 |

dI(OUT)/dI(x) is the small-signal F output current per unit of x1's state current, and damping is the same ratio for XDMP. Both are read from an AC source on x1 at the loop's dc point (`cause.py`, `acprobe.py`).

- TO should carry 33/16 of I(NT), 2.02 I_O. At ff_hot 2 nA it carries 1.51 I_O, and the output pair is pushed far off centre (I(M5)/I(M6) = 1.09/0.42). More fingers only pull t lower: 52 fingers give 1.81 I_O at 18 mV (`results/tail_op.txt`). This is why the loop does not start with the tail at 52 fingers.
- The F gain falls to 0.70, against 1.84 at tt 2 nA and 1.84 at ff_hot 20 nA, while the damping stays at 1.90. At fs_hot 2 nA the tails have 91 to 124 mV and the gain is 1.65 against a damping of 2.00. The per-device probe (`fprobe.py`, `results/f_cell_probe.txt`) shows the tails following their drains: at fs_hot 2 nA TB moves by -0.34 and TO by -0.33 per unit of x, so M4 carries only 0.58 of the signal current A.
- On the cell with C5 removed and XBGR at one finger, ideal current sources in place of the tails (diagnostic decks d_*) raise the gain at ff_hot 2 nA from 1.75 to 1.99 (TA alone) and 1.90 (TB alone). TA and TB limit what is left.
- The output stack C5, M5 and TO must fit under a1, 0.326 V at ff_hot 2 nA. Raising vg alone (XBGR at one finger, C5 kept) moved the ff_hot threshold from none to 38.5 fingers, but tt 2 nA became worse (31.5 to 35.5) because M5 lost its drain voltage.

Leakage is not the cause.

- The cell gives no ad, as, pd or ps, so the kit models carry no junction current at all. The 3.3 pA per node that an operating point shows is gmin (1 pS per junction across 3.3 V). With gmin at 1e-18 S every node leaks 0.05 pA or less.
- With junctions estimated at 0.5 um of diffusion per side of every finger (`leak_area.py`), the leakage at ff 85 C is 8.3 pA out of x1 and x2 (3.3 % of I_O/8 = 250 pA, 0.4 % of I_O at 2 nA), 1.7 pA out of z, 6.6 pA out of each pa node, 16.5 pA out of dd and 15 to 27 pA out of t. These are nearly independent of voltage, so they shift dc points and add no loss. With these junctions the thresholds of the drawn cell are unchanged (ff_hot 2 nA none, fs_hot 2 nA 36.5, tt 2 nA 31.5).

Smaller contributions were measured and left as they are.

- The output conductance of PB and the clamp FL load x1 and x2 with a damping of 0.062 and 0.069 at ff_hot 2 nA, against 0.032 and 0.033 at tt 2 nA (`node_loss.py`). PB has 0.186 V across it (0.378 V at tt), which is V_GS of D at I_O/8 a finger. The clamps source 0.012 and 0.020 I_O at the dc point. Together this is about 0.033 in G, one finger of the tail.
- The integrator lags are smaller at fs_hot 2 nA (0.075 and 0.073 rad, tail at 40 fingers so that it oscillates) than at tt 2 nA (0.118 and 0.096 rad), which costs about one more finger.
- XT, XCD, XPZC, XNZC and XNTC run in triode at every corner by design, and XPGC has 0 V across it at ss_cold 200 nA in the drawn cell already.

## Change

```diff
--- cells/osc_core.spice
+++ cells/osc_core.spice
@@ -46,7 +46,7 @@
 * F CELL
 * A = I(X) and B = 2 I(Z) - I(X). Stages A and B each add n U_T ln(B/A) to the
 * gate of M5, so I(M5)/I(M6) = (B/A)^2 and OUT = G I_O (1 - F(u)) with
-* u = (A - B)/(A + B) and G = I(TO) / (2 I_O) = 33/32.
+* u = (A - B)/(A + B) and G = I(TO) / (2 I_O) = 34/32.
 .subckt f_lp VDD VSS X Z OUT PB PCAS NC
 * z reference, I(Z) into pz and nz
 XZC zcm Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
@@ -55,7 +55,7 @@
 XPZC pz PCAS pzm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
 XPN pnm pz VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=8
 XPNC nz PCAS pnm VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2
-* NZC on vg puts NZ's drain at the tails' drain voltage
+* NZC and NTC sit in triode, so NZ and NT act as plain diodes
 XNZ nzm nz VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
 XNZC nz vg nzm VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
 
@@ -78,11 +78,12 @@
 XMC4 VDD vgg w VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
 
 * output pair, M5 is the output and M6 returns to VDD
-XM5 o5 q2 t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+* M5 drains OUT without a cascode. At ff 85 C and 2 nA, a1 sits only 0.33 V
+* above VSS, too little for a cascode over M5 and TO.
+XM5 OUT q2 t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
 XM6 o6 vg t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
-XC5 OUT nco o5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
 XC6 VDD nco o6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
-XTO t nt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=132 l=1 nf=33
+XTO t nt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=136 l=1 nf=34
 
 * tail reference, I_O into NT
 XPT ptm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2
@@ -91,13 +92,15 @@
 XNTC nt vg ntm VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
 
 * gate bias stacks, I_O/2 each
+* BG and BGR run dense so that vg keeps TA, TB and TO at 4 U_T or more
+* at ff 85 C and 2 nA. nco sets M6's drain near a1, where M5's drain sits.
 XBGG vgg vgg vg VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8
-XBG vg vg vgr VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8
-XBGR vgr vgr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8
+XBG vg vg vgr VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4
+XBGR vgr vgr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
 XPG pgm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
 XPGC vgg PCAS pgm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
-XBO nco nco nor VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
-XBOR nor nor VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
+XBO nco nco nor VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+XBOR nor nor VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
 XPO pom PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
 XPOC nco PCAS pom VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
 .ends f_lp
```

The change has four parts, all in the F cell and all in whole unit fingers. The cell loses 16 nfet fingers.

| part | devices | effect at ff_hot 2 nA |
|---|---|---|
| M5 drains OUT, C5 removed | XM5, XC5 | the output stack under a1 is M5 and TO only |
| denser vg stack | XBGR 8 to 1, XBG 8 to 4 fingers | vg 0.28 to 0.52 V, TA/TB/TO 184/188/150 mV |
| denser nco stack | XBO, XBOR 2 to 1 finger | o6 0.29 V, near a1, so M6 keeps 0.14 V (0.12 V at tt 20 nA, 0.08 V without this step) |
| output tail | XTO 33 to 34 fingers | G_F = 34/32 |

The first three parts together move the hot 2 nA thresholds to 32.5 fingers. With the first two parts only, THD at sf_cold 20 nA rose to 4.55 % (tail 33) and 4.73 % (tail 34). With the tail at 33 the hot corners start at 2 nA with G_eff = 1.015, fs_hot's last ten swings still spread by 0.98 %, and neither hot corner starts at 1 nA (osc_core_fix33.spice in results/benches.txt). The extra finger gives the hot corners at 2 nA the margin that tt at 2 nA has in the drawn cell (G_eff 1.046 against 1.048).

## Results

Start threshold of XTO in fingers (`gstart.py`, the bisection of analysis/osc_core.py on the copy). G_eff is the drawn count over the threshold.

| corner | I_O (nA) | drawn (33) | G_eff | changed (34) | G_eff |
|---|---|---|---|---|---|
| tt | 2 | 31.5 | 1.048 | 30.5 | 1.115 |
| tt | 20 | 29.5 | 1.119 | 29.5 | 1.153 |
| tt | 200 | 28.5 | 1.158 | 28.5 | 1.193 |
| ss_cold | 2 | 30.5 | 1.082 | 30.5 | 1.115 |
| ss_cold | 20 | 29.5 | 1.119 | 28.5 | 1.193 |
| ss_cold | 200 | 28.5 | 1.158 | 28.5 | 1.193 |
| ff_hot | 2 | none up to 52 | 0 | 32.5 | 1.046 |
| ff_hot | 20 | 31.5 | 1.048 | 29.5 | 1.153 |
| ff_hot | 200 | 29.5 | 1.119 | 28.5 | 1.193 |
| sf_cold | 2 | 29.5 | 1.119 | 28.5 | 1.193 |
| sf_cold | 20 | 27.5 | 1.200 | 27.5 | 1.236 |
| sf_cold | 200 | 26.5 | 1.245 | 26.5 | 1.283 |
| fs_hot | 2 | 36.5 | 0.904 | 32.5 | 1.046 |
| fs_hot | 20 | 31.5 | 1.048 | 30.5 | 1.115 |
| fs_hot | 200 | 30.5 | 1.082 | 29.5 | 1.153 |
| tt | 1 | 33.5 | 0.985 | 32.5 | 1.046 |
| ff_hot | 1 | none up to 52 | 0 | 33.5 | 1.015 |
| fs_hot | 1 | 43.5 | 0.759 | 34.5 | 0.986 |

The drawn column reproduces the project's table. With the estimated junctions the changed cell keeps 32.5 fingers at ff_hot and fs_hot, 2 nA.

The osc bench at 20 nA (80 cycles, no mismatch):

| corner | f (kHz) | THD I / Q (%) | settle (%) | idd (uA) | f (kHz) | THD I / Q (%) | settle (%) | idd (uA) |
|---|---|---|---|---|---|---|---|---|
| | drawn | | | | changed | | | |
| tt | 45.73 | 2.33 / 1.37 | 0.065 | 0.859 | 46.20 | 2.82 / 1.95 | 0.115 | 0.881 |
| ss_cold | 67.40 | 3.02 / 1.46 | 0.279 | 0.870 | 68.20 | 3.40 / 2.22 | 0.255 | 0.887 |
| ff_hot | 33.34 | 1.12 / 1.03 | 0.004 | 0.841 | 33.62 | 2.35 / 1.87 | 0.043 | 0.876 |
| sf_cold | 63.63 | 3.91 / 2.27 | 0.213 | 0.862 | 64.29 | 3.91 / 2.75 | 0.155 | 0.879 |
| fs_hot | 34.76 | 1.04 / 0.73 | 0.043 | 0.853 | 35.11 | 2.19 / 1.45 | 0.027 | 0.880 |

Settle at the other currents (f in kHz, settle in %, 100 where the bench finds no oscillation):

| corner | 2 nA drawn | 2 nA changed | 1 nA drawn | 1 nA changed | 200 nA changed |
|---|---|---|---|---|---|
| tt | 4.63, 0.13 | 4.67, 0.10 | dead | 2.34, 0.08 | 464.8, 0.10 |
| ss_cold | 6.86, 0.08 | 6.93, 0.16 | 3.46, 0.26 | 3.49, 0.19 | 689.2, 0.27 |
| ff_hot | dead | 3.29, 0.002 | dead | 1.60, 0.28 | 339.6, 0.06 |
| sf_cold | 6.48, 0.34 | 6.53, 0.17 | 3.27, 0.20 | 3.29, 0.15 | 648.4, 0.31 |
| fs_hot | dead | 3.49, 0.015 | dead | dead | 354.7, 0.03 |

- Tune bench, changed cell: every half-decade slope from 2 to 200 nA lies between 0.993 and 1.016 at all five corners. The drawn cell has no slope for the 2 to 6.32 nA and 6.32 to 20 nA segments at ff_hot and fs_hot, where 6.32 nA does not start either.
- Supply bench, changed cell: the frequency moves by 0.17 % or less from 3.0 to 3.6 V.
- Supply current at 20 nA is at most 0.887 uA (drawn 0.870 uA). The frequency rises by 0.8 to 1.2 %, to 68.2 kHz at ss_cold.
- Mismatch, tt_mm 20 nA, seeds 1 to 30: 19 samples oscillate and settle (drawn 20 and 19), f 26.8 to 55.4 kHz (drawn 24.7 to 54.7), and 16 samples have THD above 5 % (drawn 18). The mismatch rows fail as before.

## Not done

- No extracted netlist was run. The junction estimate uses 0.5 um of diffusion per finger side and no shared diffusions. It lowers f by 1.7 to 3.1 % and raises THD at every corner. With it the drawn cell gives 5.01 % THD at sf_cold 20 nA and the changed cell 4.59 %, and both give 4.71 % at ss_cold.
- fs_hot at 1 nA still does not start (threshold 34.5 fingers). We did not try to close it.
- NZC and NTC now sit in triode at every corner and could be removed. We did not measure that.
- Signoff and the project's tests were not run on the change. tests/test_osc_core.py expects 33 tail fingers, tests/faults/g_below_one.patch has the XC5 and 33-finger XTO lines as context, and doc/analysis.rst gives G_F = 33/32. All three must follow the change.
- One early batch ran five short operating points at once, once.

Tried and dropped (thresholds at ff_hot / fs_hot 2 nA, tail 33 unless noted):

| variant | result |
|---|---|
| XBGR 1 finger, C5 kept | 38.5 / 36.5, tt 2 nA 35.5 |
| C5 removed, vg as drawn | F gain 0.73 at ff_hot 2 nA, no start |
| C5 removed, XBGR 1 or 2 fingers | 33.5 / 32.5 and 35.5 / 33.5 |
| C5 removed, XBGR 1 finger, XC6 1 finger | THD 6.2 % at tt 20 nA, o6 moves the wrong way |
| M1 to M4 at 4 or 8 fingers | F gain +0.03, F lag up to 7.7 degrees |
| M5 and M6 at l = 2 or 4 | F gain 1.84 at ff_hot, 1.91 at ss_cold 200 nA, not unit fingers |
| XCT 4 fingers (weaker clamp) | no change |

## Scripts

Everything is in /tmp/w/hot2n and runs from there. `./run_all.sh` reruns the study in about 40 minutes and writes results/.

| script | does |
|---|---|
| common.py | imports analysis/osc_core.py from /work/main and points its run folders at runs/ |
| make_variants.py, make_fix.py | build the variant cells and osc_core_fix.spice (tail 34) and osc_core_fix33.spice from base.spice |
| opscan.py, compare_op.py | operating point with id, gm, gds, vds, vth, vdsat, ibd, ibs and GIDL of every device |
| cause.py | tail voltages and currents, F gain and damping per point |
| acprobe.py, fprobe.py | AC current on x1, ratios of the a1 terms and of every F device to I(x) |
| leak_nodes.py, leak_true.py, leak_area.py | junction current per node, with gmin lowered and with estimated junctions |
| node_loss.py | conductance on x1, x2 and z as a damping |
| iv.py, tail_op.py | unit-finger currents at V_GS = 0, tail current against tail fingers |
| lags.py, decay.py | in-loop lags, and G_eff from the decay of a loop below its threshold |
| gstart.py | start threshold per corner and current, `--junctions` for the estimate |
| batch.py, bench1.py, sweeps.py, mc.py | osc bench points, tune and supply benches, mismatch seeds |

    ./run_all.sh
    python3 gstart.py osc_core_fix.spice --corners ff_hot,fs_hot --currents 2e-9
    python3 batch.py --cells osc_core_fix.spice --corners tt,ss_cold,ff_hot,sf_cold,fs_hot --currents 20e-9
    python3 cause.py --cells base.spice,osc_core_fix.spice

## Running the study

`sh doc/studies/hot_start/run_all.sh` reruns every table above, with at most four ngspice runs at a time, in about 40 minutes. The cell before the change is taken from commit a1292e8, the variants and the changed cell are generated from it, and the run folders and results go to build/studies/hot_start. The tables were made with these scripts in a scratch folder. After they were moved here, only their paths were changed, and of the whole set only `iv.py` and `cause.py` were run again from this folder.
