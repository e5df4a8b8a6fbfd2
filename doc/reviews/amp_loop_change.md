# Review of the amplitude loop change in osc_core

The change replaces the fixed F gain of osc_core with an amplitude loop. The F tail XTO copies a control branch in which XGL limits the current to I_O/2 (G_max = 2.6) and XGE, driven from the slow node gc, sets it below that. A full-wave rectifier on a copy pair (XM5S, XM6S) charges gc against the reference sink XR, and XNKO takes part of the control current as a proportional path. An offset servo drives z from the two rectified halves, and clamps act on the states, on z and on gc. We looked at commits e0c4a04 and 9d03962 against c6872c5 (cells/osc_core.spice, benches, signoff/osc.toml), at analysis/amp_loop.py with doc/studies/amp_loop.rst and at doc/studies/slow_node_leakage/leak.py.

Every run is a schematic run of the cell of 9d03962 in ngspice 45 with the sky130A models and ngbehavior=hsa, one thread per run, at most three of our runs at a time, in a clone of the project. While we worked, HEAD moved to 47160bf. Its cell differs only in the dummy counts, whose every terminal is on a rail, and its benches are unchanged, so the findings apply to it. The fault patches and notes of daf5861 and 47160bf were not read. Our scripts are in doc/studies/review_amp_loop and write only under build/studies/review_amp_loop. Each command below runs from the project root.

- `probe.py` builds the osc bench's own deck at one corner, with zero-volt sources in series with XTO, XGE and XNKO, runs it and prints the bench's figures through benches/osc_post.py, together with the tail current over I_O (`tail_g`), GE's current over I_O/2 (`ge_frac`), NKO's share of GE and the mean gc and z voltages over the same FFT window.
- `samples.py` runs `probe.py`'s deck for the nominal and 30 mismatch seeds.
- `corners.py` runs it at the five corners and 2, 20 and 200 nA, and prints the real cycle at which the OUTI swing stays within 1 % of its final value.

Our deck gives the same figures as `signoff sim` to four digits (tt 20 nA: f 42.79 kHz, g_reg 1.366 against 42.791 and 1.3656 from `signoff sim signoff/osc.toml osc --corner tt --schematic`).

## Summary

On the nominal schematic every binding row is met at the five corners, as the change claims. The loop does not hold under mismatch, and two of its figures do not measure what their names say.

| ID | Finding | Severity |
|---|---|---|
| AL1 | The settled amplitude follows the detector's mismatch, and 7 of 30 tt samples miss freq_20n_mc | high |
| AL2 | A dc latch with both states far above their bias draws up to 16 µA at the cold corners | high |
| AL3 | The loop locks into a clipped cycle with G far below G_max | high |
| AL4 | g_reg and g_frac are not the tail current | medium |
| AL5 | The bench stops before the hot corners have settled | medium |
| AL6 | Supply current above 1 µA on 8 of 30 tt samples | low |

## AL1 Amplitude set by the detector's mismatch (high)

`python3 doc/studies/review_amp_loop/samples.py --corner tt` (30 seeds, 20 nA, 60 bench cycles) gives:

| figure | nominal | 30 seeds |
|---|---|---|
| samples outside 30 to 70 kHz | | 7 (seeds 9, 13, 19, 26, 29 dead, seed 12 at 14.07 kHz, seed 16 at 28.64 kHz) |
| settled OUTI swing against nominal | 1.000 | 0.424 (seed 17) to 2.740 (seed 18) |
| live samples within ±10 % of the nominal swing | | 3 of 25 (seeds 5, 6 and 8) |
| THD, worst of OUTI and OUTQ | 1.63 % | 40.4 % (seed 4), 260 % (seed 12) |

`signoff sim signoff/osc.toml osc --corner tt --schematic` reports the same rows as missed: freq_20n_mc with 7 of 30 outside, settle_20n_mc 7 of 30 and thd_20n_mc 22 of 55 values. The issue asks that all 30 tt samples start on the schematic, and the plan asks that the detected amplitude stays within ±10 % of its reference on the worst of 30 samples.

The rectifier compares the copy pair's rectified output with XR, which is 2/5 of the control current through a separate mirror (XHN, XHP, XH5, XH6 against XGD and XR, one to five fingers each). Any ratio error of that chain is the model's delta. doc/studies/amp_loop.rst already shows 5 % of amplitude per 0.01 of delta and asks for sigma(delta) near 0.008, and no part of the change sizes the chain for it (XR has 2 fingers, XH5, XH6 and XHP one each). The quadrature detector, which the plan names first, has no such term.

Fix: size the reference chain for sigma(delta) ≤ 0.008 (these devices carry only averaged current and can take area), or return to the quadrature detector. Then rerun the 30 seeds.

## AL2 DC latch at high state current (high)

`signoff sim signoff/osc.toml osc --corner ss_cold --schematic` (and sf_cold, fs_hot) prints, among its 30 samples at 20 nA, idd_ua of 15.2 (ss_cold seed 19), 8.42 (ss_cold seed 13), 16.2 (sf_cold seed 19) and 5.30 (fs_hot seed 13), each with f_khz = 0 and headroom of 1.85 to 5.39.

`python3 doc/studies/review_amp_loop/probe.py --corner ss_cold --seed 19 --nodes x1 x2 z gc gd zk kn k1_ct k2_ct a1 b1 a2 b2 pb pcas nc2` gives idd_ua = 15.29 at I_O = 20 nA (765 I_O), headroom 4.57, so both states carry more than 4.5 times their bias, and no oscillation. At the end of the run x1 is 0.811 V and x2 1.029 V, b2 is pulled to 0.019 V, the z clamp is off (zk 0.002 V) and the control clamp is on (kn 3.298 V).

Every state clamp in the cell acts from below (FL, KA1, KB1, ZD). Nothing bounds a state from above, and the integrator's division by I(X) is only claimed down to x = -0.75. The plan asks that the clamps be shown never to lock the loop, and names the 30 seeds at ss_cold and fs_hot as a run outside CI.

Fix: find the entry into this state from the waveforms of seed 19 and add an upper bound on the state currents (or on the F output that drives them), then rerun the 30 seeds at ss_cold, sf_cold and fs_hot.

## AL3 Clipped cycle with G below G_max (high)

`python3 doc/studies/review_amp_loop/probe.py --corner tt --seed 9 --cycles 120 --envelope`: seed 9, which the 60-cycle bench calls dead, oscillates in a clipped cycle. Over the last window f is 30.19 kHz, THD of OUTI and OUTQ is 22.3 and 37.5 %, headroom 0.014, and the OUTI swing holds at 1.050 I_O from cycle 45 to 75, 2.3 times the nominal 0.451 I_O. The tail is 1.207 I_O (0.46 of G_max), so the loop is not at its limit and still holds the clipped cycle.

F(u) saturates at its peak, so the rectified F output that the detector reads stops growing with the swing of x and y. A state that clips at its clamp is then invisible to the loop, which settles at a G that keeps the clipped cycle going. The plan's own condition was that the clamps never lock the loop into a clipped cycle.

Fix: detect the amplitude of x and y (the quadrature detector) or limit the F input range so that the rectified output stays monotonic over every reachable swing.

## AL4 g_reg and g_frac are not the tail current (medium)

osc_post.py takes g_frac as 1 - exp(-(VDD - V(gm))/U_T), the weak-inversion fraction of XGL, and g_reg as G_max times that. The tail that G stands for is I(XTO)/I_O (the cell's G_max = (26/5)/2 = 2.6 assumes it).

| run | printed g_reg | I(XTO)/I_O | printed g_frac | I(XTO)/(2.6 I_O) | NKO share of GE |
|---|---|---|---|---|---|
| tt 20 nA nominal | 1.366 | 0.973 | 0.525 | 0.374 | 0.195 |
| tt 20 nA seed 10 | 2.583 | 1.580 | 0.993 | 0.608 | |
| tt 20 nA seed 21 | 0.735 | 0.694 | 0.283 | 0.267 | |
| tt 20 nA seed 9, 120 cycles | 1.916 | 1.207 | 0.737 | 0.464 | 0.368 |

The nominal row and seeds 10 and 21 are from `python3 doc/studies/review_amp_loop/samples.py --corner tt`. The last row is from the AL3 command. Over the five corners and three currents (`python3 doc/studies/review_amp_loop/corners.py --cycles 120`) printed g_reg is 1.240 to 1.732 while the tail is 0.957 to 1.193 I_O.

Two terms differ. XNKO takes 19.5 to 37 % of GE's current before XGD, so the tail is lower than GE's current says. GE carries 0.459 of I_O/2 at tt where the formula reads 0.525. Over the 30 tt seeds printed g_reg runs from 0.94 (seed 27) to 2.20 (seed 4) times the tail, so the error is no fixed scale. The plan's g_frac ≤ 0.91 rule (AR5) is judged on this figure (seed 10 prints 0.993 at a tail of 0.61 G_max), and the note that compares g_reg with the analysis's G just above 1 compares a different quantity. The issue asked for one comparison of each new figure against a hand calculation or a second simulation, and the tail current above is such a second simulation.

Fix: measure the tail (a one-finger copy of XTO into a node the bench can read, or the device current in a schematic-only run), and print the proportional path's share apart.

## AL5 The bench stops before the hot corners settle (medium)

The bench runs 60 cycles of fest = 2.2e12 I_O, which is 38 to 41 real cycles at ff_hot and fs_hot. `python3 doc/studies/review_amp_loop/corners.py --cycles 120`:

| point | real cycle of 1 % settling | cycles in the 60-cycle bench | settle_pct in the bench | settle_pct at 120 cycles |
|---|---|---|---|---|
| ff_hot 2 nA | 30 | 40 | 1.15 % | 0.04 % |
| fs_hot 2 nA | 34 | 40 | 3.17 % | 0.08 % |
| ss_cold 2 nA | 37 | 79 | 0.02 % | 0.01 % |

The bench figures come from `signoff sim signoff/osc.toml osc --corner fs_hot --schematic` (and ff_hot, ss_cold). After power-up the swing overshoots and falls to 0.45 I_O near cycle 24 before it recovers to 0.525 I_O (`python3 doc/studies/review_amp_loop/probe.py --corner fs_hot --io 2n --cycles 120 --envelope`). In the bench the 16-period FFT window and the 10 judged cycles sit on that recovery, so settle, THD (OUTI 3.84 % in the bench against 4.11 % settled at fs_hot 2 nA) and the loop figures are read on an unsettled waveform. The slowest power-up settling is 37 real cycles, so a count of at least 53 real cycles at the slowest corner is needed, about 80 of the bench's nominal cycles.

Fix: set the count from the slowest corner's real frequency (or stop on a count of measured crossings), and print the real count.

## AL6 Supply current under mismatch (low)

`python3 doc/studies/review_amp_loop/samples.py --corner tt`: 8 of 30 samples draw more than 1 µA at 20 nA (up to 1.291 µA for seed 18, 64.6 I_O), against 0.854 µA nominal. idd_20n has no mismatch row, so no row fails. The plan aims at 45 I_O at the worst corner, and that aim is met only at the nominal point.

## Checked without a fault

- The nominal binding rows at the five corners on the schematic: freq_20n 31.73 to 61.67 kHz, settle at most 3.17 %, thd_20n at most 2.49 %, idd_20n at most 0.863 µA (`signoff sim signoff/osc.toml osc --corner CORNER --schematic` for each corner).
- Current recount at the nominal point: 0.854 µA at tt 20 nA is 42.7 I_O.
- ngbehavior: `python3 doc/studies/review_amp_loop/probe.py --corner tt --no-hsa` gives f 42.79 kHz, g_reg 1.366 and a tail of 0.973 I_O, the same as with hsa.
- Leakage at ff_hot 2 nA: `python3 doc/studies/slow_node_leakage/leak.py --vgc 2.822 --vz 0.255`, with the window means of gc and z from `probe.py --corner ff_hot --io 2n --cycles 120`, gives 2.83 pA out of gc and 0.14 pA out of z with the designed drivers taken out. XR sinks about 184 pA there (the tail is 1.193 I_O, XGD carries 5/26 of it and XR 2/5 of XGD), so 2.83 pA moves the amplitude by about 1.5 %, inside the 2 % budget of this design, though above the 1.7 pA that the plan derived for its own rates. The z figure is inside 0.9 pA.
- The settled OUTI swing over the five corners and three currents (`corners.py --cycles 120`) spans 0.379 to 0.636 I_O, and THD stays within the rows.

## Not checked

- The extracted layout and the working tree's layout/osc_core.tcl.
- The planted faults (G_max at 0.6, the fourfold reference, the halved capacitor).
- The tune and supply benches, and the crossings at 3.0 V.
- analysis/amp_loop.py beyond reading its note. The model has no proportional path (kp = 0) although the cell has XNKO, which we did not follow further.
- The cause of the entry into the AL2 latch.
- Our scripts have no tests of their own.
