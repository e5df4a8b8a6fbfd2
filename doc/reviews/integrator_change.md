# Review of the pfet companding integrators (cells/integrator.spice)

Everything below was run with ngspice 45, one thread per run, at most three
runs at once, from scripts in a scratch folder outside the repository. Those
scripts and their decks were not kept. None of the commands named below can
be rerun from the repository, and each is marked so where it appears. The
models come from the combined sky130A library. MiM corners were added by
including parameters_cap_low/high.spice after the section, as analysis/eq8.py
does. Nothing in the repository was changed by the review. The review table
in doc/design_review.rst (R4 to R10) keeps its findings.

Most findings use a closed-loop bench (osc.py, not kept, so it cannot be rerun from the repository). It holds both cells at
transistor level, with four MiM units from CAP to VDD on each cell, and
ideal, lag-free B-sources in place of the F cell and the mirrors:

- I(IN, lossy) = I_O (3 + F(x)) - I_out,lossy - I_out,lossless, clipped at 0
- I(IN, lossless) = I_out,lossy
- F(x) = 2 G_F x / (x^2 + 1), with x = I_out,lossy / I_O - 1

VDD ramps from 0 V, in 10 us unless a case says otherwise. To check the
bench, we swapped in ideal integrators (tau = 3.59 us) and it gave back
equation (6) at G = 1.10: 44.23 kHz (0.9978 f0), THD of x 2.372 %, peak
0.3673. THD is taken over the last 20 periods, harmonics 2 to 9. Each run
reads the rest of the loop as ideal, so every figure here is a best case for
the finished oscillator.

## Faults

| ID | Severity | Failing case (numbers from a run) | Limit broken | Deck / command | Smallest fix seen |
|----|----------|-----------------------------------|--------------|----------------|-------------------|
| F1 | high | See F1 below. With tt_mm at seeds 1 to 30 and I_O = 20 nA, the lossless reference has sigma 0.173 (0.705 to 1.298 I_O) and the lossy small-signal gain has sigma 0.099 (0.855 to 1.205). In closed loop at G_F = 0.90, 8 of the 12 seeds run die out, and 3 more settle with THD of x between 7.9 and 9.8 %. | Rows 3 and 4 on mismatch seeds. sigma(x0) at most 0.029 and sigma(G) at most 1.5 % (eq6.rst). | `python3 mismatch.py`, `python3 run_mm.py`, neither kept, so neither can be rerun from the repository | Area cannot close the gap. The x0 must be cancelled by construction (see F1). |
| F2 | high | The ncasc and pbias lines bias each other and have a zero-current state. With ideal F and G_F = 1.10 at 3.3 V, neither ss -40 C nor sf -40 C oscillates at 200 nA within 300 us: 1 crossing, y held at -1.000. | Row 3 at ss and sf, 200 nA | `python3 startup_bias.py`, `python3 run_osc4.py`, neither kept, so neither can be rerun from the repository | Drive XNCSRC's gate from pcasc_top, not pbias. Shown to work (`python3 run_fix.py`, not kept, so it cannot be rerun from the repository). |
| F3 | high | The two integrators alone lag 0.385 rad at tt, 44.3 kHz (0.419 rad with the well capacitance), and 0.47 rad at ss. At G_F = 1.10 with ideal F, THD of x is 6.94 % and THD of y 7.52 % at tt, and THD exceeds 5 % at every corner run. | Lag held near 0.1 rad (locked). Row 4. | `python3 aclag.py`, `python3 run_osc1.py`, `run_osc3.py`, none kept, so none can be rerun from the repository | Cut the lag at the loop nodes (odrain of the lossless cell first). This conflicts with F1. |
| F4 | high | At ff 85 C and fs 85 C, 20 nA, the loop runs at 29.24 and 29.34 kHz. That is with G_F = 0.90, the well capacitance and the drawn c_int with its extracted wiring. At G_F = 1.10 without those additions it runs at 29.35 and 29.49 kHz. eq8 predicts 33.0 kHz. | Row 1 (30 kHz minimum) | `python3 run_osc2.py`, `run_osc3.py`, `run_osc5.py`, none kept, so none can be rerun from the repository | Re-centre k on the closed-loop ff minimum and ss maximum (about 3/2, by calculation only). |
| F5 | medium | eq8 counts only the n-well of XD. Eight more source-tied wells sit on signal nodes, about 11.2 fF each (see F5). They add 0.034 rad of lag at tt and 0.038 rad at ss, and take 2.5 % off f (38.62 to 37.66 kHz at G_F = 1.10). | 0.1 rad lag budget, eq8's capacitance table | `aclag.py` (cells c, d), `run_osc3.py` (osc_tt_wells), neither kept, so neither can be rerun from the repository | Tie the cascode wells to VDD. That leaves source-tied wells only on XB, XD and XB2, which the translinear loops need. |
| F6 | low | At tt and 20 nA, a VDD step from 3.0 to 3.6 V in 1 us moves I_out of the lossy cell by +28.7 % for a moment (+34.8 % with the well capacitance). The static change is +0.21 %. | None of the binding rows. It contradicts eq8's statement that a supply step does not move V_SG(XO). | `python3 supply_step.py`, not kept, so it cannot be rerun from the repository | Reword the claim to apply to static supply changes only. |
| F7 | low | eq8 gives the MiM 15.81 um sides, and the kit model adds 0.15 um to that, which gives 2.038 pF at tt. The drawn c_int units are 15.66 um (1.9996 pF). The extracted array is 2.103 pF. | eq8's frequency table (1.9 % on C) | Reading eq8.py against cells/c_int.spice and doc/c_int.rst. No script was used, and all three files are in the repository. The 15.81 um is in analysis/eq8.py as it stood before commit 6694686. | Pass w = l = 15.66 and add the extracted wiring capacitance. |

### F1 detail, mismatch

DC at I_O = 20 nA, one deck per seed, both cells in it (`mismatch.py` into
runs/mm_N, not kept, so it cannot be rerun from the repository):

| Quantity | Nominal tt | Mean over 30 seeds | sigma | Min | Max |
|----------|-----------|------|-------|-----|-----|
| Lossy I_out / I_in at I_in = I_O | 1.0225 | 1.049 | 0.163 | 0.736 | 1.428 |
| Lossy small-signal gain (0.9 to 1.1 I_O) | 0.9955 | 1.016 | 0.099 | 0.855 | 1.205 |
| Lossless reference (I_in where the cell stops integrating) / I_O | 1.0042 | 1.001 | 0.173 | 0.705 | 1.298 |

The lossless reference fixes the mean of x, so F sees x + x0 with
x0 = reference - 1. Here sigma(x0) = 0.173, against the 0.029 that eq6.rst
allows at G = 1.10. The lossy gain g moves the effective G by about
0.6 (g - 1), which gives sigma(G) of about 6 % against the 1.5 % budget. The
source of the spread is the kit's pfet_g5v0d10v5 mismatch. It is 12 mV um
divided by sqrt(WL) (sw_mm_vth0 in models_global.spice), which is 4.2 mV per
8/1 finger and 2.1 mV per four-finger device. A four-device loop then gives
4.2 mV / (n U_T = 47.6 mV), or 8.9 % on I(XD). The lossless reference also
carries the XR, XB2, XF, XQ loop and the bias mirrors.

Closed loop, tt_mm, G_F = 0.90, 20 nA, 4 ms (`run_mm.py`,
not kept, so it cannot be rerun from the repository). The nominal tt
loop at this G_F gives THD 2.98 % on x and 3.61 % on y, with peak x 0.366:

| Seed | Reference | Gain | Result |
|------|-----------|------|--------|
| 2, 3, 4, 14, 18, 22, 23, 25 | 0.71 to 1.30 | 0.86 to 1.03 | decays, peak x under 0.001 (row 3 fails) |
| 1 | 1.077 | 1.205 | settles, THD x 9.60 %, y 6.84 % (row 4 fails) |
| 6 | 1.171 | 1.185 | settles, THD x 9.78 %, y 5.34 % (row 4 fails) |
| 29 | 1.005 | 1.187 | settles, THD x 7.95 %, y 6.84 % (row 4 fails) |
| 8 | 0.969 | 0.875 | settles, peak x 0.105, THD x 0.65 % |

At G_F = 1.10, seed 4 gives THD of x 18.3 % and seed 12 gives 15.0 %
(`run_osc1.py`, not kept, so it cannot be rerun from the repository). Meeting sigma(x0) = 0.02 by area would take about
1270 um² per loop device, 40 times the present 32 um². The lag of F3 would
grow by roughly the same factor. The offset therefore has to be removed by
construction, not by sizing. One way is to reference the F-cell input to a
low-passed copy of the same current instead of I_O. Then only one copy
pair's mismatch remains in x0.

### F2 detail, bias start-up

XNCSRC (gate on pbias) feeds the ncasc diodes, and XPBCASC (gate on ncasc)
carries the pbias current. Nothing starts this pair. The table shows the
lossy cell alone, I_in = I_O, VDD ramped to 3.3 V (`startup_bias.py`,
`bias_op.py`, neither kept, so neither can be rerun from the repository):

| Corner, I_O, ramp | ncasc at end (V) | ncasc at op (V) | I_out / I_in at end |
|-------------------|------------------|-----------------|---------------------|
| ss -40 C, 200 nA, 2 us | 0.476 | 1.873 | 0.000 (at 42 us) |
| ss -40 C, 200 nA, 1 ms | 0.463 | 1.873 | 0.358 (at 1.04 ms) |
| ss -40 C, 20 nA, 2 us | 0.453 | 1.655 | 0.803 (at 402 us) |
| sf -40 C, 200 nA, 2 us | 0.442 | 1.616 | 0.749 (at 42 us) |
| tt and fs at 200 and 20 nA, sf at 20 nA, ff and ss at 2 nA | equal to op | | 1.00 to 1.03 |

Closed loop with G_F = 1.10 at 3.3 V:

- ss -40 C and sf -40 C, 200 nA: one crossing in 300 us (about 150
  periods). At ss, x creeps from -1 to -0.07 and y stays at -1.000.
- ss -40 C, 3.0 V, 200 nA: x and y both stay at -1 for 200 us.
- ss -40 C, 20 nA: the loop first swings through a relaxation of 2.4 ms,
  about 130 periods, before it oscillates. This holds for a 10 us and for a
  1 ms ramp.

In a copy of the netlist, XNCSRC's gate was moved to pcasc_top (the XGCTOP
diode, which IB biases directly). With that copy, ss and sf at 200 nA
settle at 497 kHz (147 crossings, spread 0.02 to 0.04 %), and ss at 20 nA
settles at 54.9 kHz. The change costs 40 nA at 20 nA for the two cells
(357 to 397 nA), because XNCSRC then runs at I_O, not I_O/5. Its headroom,
mismatch and lag at the other corners were not checked.

### F3 detail, loop lag

The excess phase comes from AC at the corner's eq8 frequency. For the lossy
cell it is the phase beyond atan(omega tau), with tau taken from |H|. For
the lossless cell it is the phase beyond -90 degrees (`aclag.py`, not kept, so it cannot be rerun from the repository):

| Corner, I_O, f | Lossy (rad) | Lossless (rad) | Sum (rad) | Sum with well capacitance (rad) |
|----------------|-------------|----------------|-----------|---------------------------------|
| tt, 20 nA, 44.3 kHz | 0.146 | 0.239 | 0.385 | 0.419 |
| ss -40 C, 20 nA, 64 kHz | 0.161 | 0.272 | 0.433 | 0.471 |
| ff 85 C, 20 nA, 33 kHz | 0.133 | 0.209 | 0.342 | 0.372 |
| tt, 2 nA, 4.5 kHz | 0.138 | 0.212 | 0.350 | 0.384 |

The 0.16 rad in eq8 is for the lossy cell only. The lossless cell lags
0.24 rad. That is consistent with the odrain pole, which carries the seven
XQ gates. Closed loop at tt, 20 nA, against F ratio:

| G_F | Peak x | THD x (%) | THD y (%) | f (kHz) |
|-----|--------|-----------|-----------|---------|
| 1.10 | 0.716 | 6.94 | 7.52 | 38.62 |
| 1.00 | 0.564 | 5.12 | 5.71 | 39.62 |
| 0.95 | 0.474 | 4.12 | 4.74 | 40.00 |
| 0.90 | 0.366 | 2.98 | 3.61 | 40.30 |
| 0.85 | 0.215 | 1.57 | 2.09 | 40.53 |

Other runs at G_F = 1.10:

| Corner, I_O | THD x (%) | THD y (%) |
|-------------|-----------|-----------|
| ff 85 C, 20 nA | 6.80 | 6.46 |
| fs 85 C, 20 nA | 6.69 | 6.32 |
| ss -40 C, 20 nA | 7.15 | 8.85 |
| tt, 2 nA | 7.28 | 7.18 |
| tt, 200 nA | 6.97 | 8.48 |

The peak of x at G_F = 0.90 matches equation (6) at G = 1.10, so the
integrators alone add about +0.20 to the effective G. The F ratio would
have to sit near 0.90. A loop at G_F = 0.85 still oscillates, so a G fault
near 0.85 to 0.9 passes rows 3 and 4. In the transistor loop THD of y is
above THD of x, where the ideal loop gives y about a third of x. The
lossless cell adds its own distortion, so y is the output that binds.

### F4 detail, frequency

Closed loop at 20 nA:

| Case | f (kHz) | eq8 (kHz) |
|------|---------|-----------|
| tt, G_F = 0.90 | 40.30 | 44.3 |
| tt, G_F = 0.90, wells and c_int with wiring | 38.50 | |
| ff 85 C, G_F = 1.10 | 29.35 | 33.0 |
| ff 85 C, G_F = 0.95 | 30.21 | |
| ff 85 C, G_F = 0.90 | 30.40 | |
| ff 85 C, G_F = 0.90, wells and c_int with wiring | 29.24 | |
| fs 85 C, G_F = 1.10 | 29.49 | 33.1 |
| fs 85 C, G_F = 0.90, wells and c_int with wiring | 29.34 | |
| ss -40 C, G_F = 1.10 | 54.46 | 64.0 |

"c_int with wiring" is the drawn cells/c_int.spice plus 87 fF to VDD, 11 fF
to VSS and 7 fF between the two nodes, which are the values in
doc/c_int.rst. The F cell and the mirrors will only lower these figures
further. Scaling from the runs above, k = 3/2 would put ff near 31.3 kHz
and ss near 58 kHz. That was not simulated.

### F5 detail, well capacitance

A four-finger well with the 0.33 um enclosure is 8.34 x 11.22 um. At
Magic's nwell area coefficient of 120 aF/um² that is 11.2 fF. A five-finger
well is 13.8 fF and a one-finger well 3.5 fF. The wells sit on these nodes:

- Lossy: IN, bdrain, CAP, ddrain, odrain, pcasc_top.
- Lossless: IN, bdrain, CAP, ddrain, pcasc_top, ref_top, ref_drain,
  odrain, fdrain.

The kit's n-well diode (pd2nw, with its sidewall term) gives about 19 fF per
four-finger well at 2.3 V. Magic's extraction leaves the sidewall out. The
deck with the well capacitors added is integrator_wells.spice. It was not
kept, so it cannot be rerun from the repository.

## Checked and held

| Check | Result | Limit | Run |
|-------|--------|-------|-----|
| Supply, tt, G_F = 0.90, 20 nA | 40.22 kHz at 3.0 V, 40.36 kHz at 3.6 V (+0.35 %) | ±5 % (row 6) | run_osc5.py, not kept, so it cannot be rerun from the repository |
| Static supply, lossy cell, tt, 20 nA | I_out +0.21 % from 3.0 to 3.6 V | | supply_step.py, not kept, so it cannot be rerun from the repository |
| Current of both cells at 20 nA, including 2 x 20 nA into IB | 346 to 358 nA in the nominal corner runs, 322 to 402 nA over the mismatch seeds, 397 nA with the F2 fix | 1 uA for the whole block (row 5), so about 645 nA is left for the F cell, mirrors and IO mirror | osc runs, none kept, so none can be rerun from the repository |
| Lossy headroom, ss -40 C, 3.0 V, 200 nA, I_in 0.3 to 3 I_O | I_out / I_in between 1.057 and 0.998. XNCASC falls into triode (V_DS 31 mV at I_O, 10 mV at 3 I_O), but XNSINK keeps 0.76 to 0.79 V. At sf -40 C, 3.0 V, XNCASC has 49 to 19 mV. At ss, 20 nA, 3.0 V it keeps 290 mV. | | headroom.py, not kept, so it cannot be rerun from the repository |
| Lossless op, tt, 200 nA | The 1e9 s hold bench converges to I_out = 1.4 nA (a latched dc solution). In transient the 200 nA loop oscillates normally (361.7 kHz), so this is a bench artefact. | | op200.py, run_osc2.py, neither kept, so neither can be rerun from the repository |
| n-well to substrate leakage, ff 85 C, 93.6 um², 39 um, 2.3 V | 3.3 pA, 0.23 % of XD's 1.4 nA at I_O = 1 nA. An off 8/1 pfet leaks 1.1 pA. | | leak.py, not kept, so it cannot be rerun from the repository |
| ff 85 C, 1 nA, G_F = 0.90 | settles (spread 0.008 %), 1.632 kHz, THD x 3.04 %, y 2.62 % | | run_mm.py (osc_ff_1n), not kept, so it cannot be rerun from the repository |
| Tuning slope, tt, G_F = 1.10 | 4.060, 38.62 and 361.7 kHz at 2, 20 and 200 nA, slopes 0.978 and 0.971 per decade | 0.9 to 1.1 | run_osc1.py, run_osc2.py, neither kept, so neither can be rerun from the repository |
| Tuning slope, ss -40 C with the F2 fix | 54.9 to 497 kHz, slope 0.957 | 0.9 to 1.1 | run_fix.py, not kept, so it cannot be rerun from the repository |
| Tuning slope, ff 85 C, G_F = 0.90 | 1.632 to 30.40 kHz over 1 to 20 nA, slope 0.976 | 0.9 to 1.1 | run_mm.py, run_osc5.py, neither kept, so neither can be rerun from the repository |
| Settling of every nominal run that oscillated | spread of the last 10 swings 0.002 to 0.05 % | 5 % | osc runs, none kept, so none can be rerun from the repository |

## Not checked

- The F cell, the mirrors between the cells, the IO input mirror and their
  lag. All were ideal in the bench.
- An extracted integrator layout. The well capacitance is estimated with
  Magic's area coefficient, and no routing was added except the c_int
  wiring.
- Closed-loop mismatch for 18 of the 30 seeds. All 30 were run at DC.
  Mismatch of the F cell and the mirrors was not included.
- The half-decade slope segments. Only the three decade points were run.
- Row 6 at ss, sf, ff and fs. The effect on f of the XNCASC triode at ss
  and sf, 3.0 V, 200 nA.
- The F2 fix at tt, ff and fs, its headroom and its mismatch. Ramps slower
  than 1 ms, and IO arriving after VDD.
- Noise, and the y-output distortion of the lossless cell on its own.
