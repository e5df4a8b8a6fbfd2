# Review of the oscillator core

We reviewed the new core (cells/osc_core.spice), its testbench (benches/osc.sp) and post script (benches/osc_post.py with benches/wave.py) against the user's brief and the locked specification (signoff/osc.limits.toml). Every run is a schematic run in ngspice 45 with the sky130A models, one thread, no extraction. We ran the bench at the five sign-off corners at 20 nA, at tt for 63.2 nA, at ss -40 C for 200 nA and at 3.0 and 3.6 V (tt and ss -40 C), plus longer and slower-ramp variants, DC operating points, single mismatch samples, and `signoff sim ... --schematic` at tt and ff_hot (which adds 2, 200 and 1 nA and 30 mismatch samples). The scripts and their commands are listed in doc/studies/review_osc_core/README.md. Every command below runs from the repository root.

The figures the post script prints come in this order: cycles, f_khz, settle_pct, thd_pct (OUTI), thd_pct (OUTQ), idd_ua.

## V1. No oscillation at ff_hot (high)

At ff, 85 C, MiM high, the loop rings down after power-up and never builds up. The bench prints f_khz = 0, settle_pct = 100 and thd_pct = 100 at 20 nA. The sign-off tool gives the same result at 2 nA and 1 nA. The OUTI swing falls from 0.47 I_O (cycle 5) to 0.09 I_O (cycle 53), so the small-signal G_eff is about 0.999 (decay per cycle exp(2 pi (G_eff - 1))).

| Row | Limit | ff_hot |
|---|---|---|
| freq_20n | 30 to 70 kHz | 0 kHz |
| settle (2 nA, 20 nA) | at most 5 % | 100 % |
| thd_20n | at most 5 % | 100 % |

At the other end, tt already runs at a G_eff of about 1.15. The x swing at tt is 0.91 I_O peak to peak, and the solution of x' = G F(x) - 2x - y reaches that swing only at G of about 1.15 (0.41 at the design value 33/32). The design's G margin of 1/32 is therefore far smaller than its spread over the corners.

Reproduce:
- `signoff sim signoff/osc.toml osc --corner ff_hot --schematic`
- `doc/studies/review_osc_core/run_bench.sh ff_85_20n ff 85 3.3 20n high`, then `python3 doc/studies/review_osc_core/envelope.py /tmp/review_osc_core/ff_85_20n/osc.txt`
- `python3 doc/studies/review_osc_core/g_spread.py` (swing against G)

## V2. Clipped relaxation cycle at ss_cold and sf_cold (high)

At ss and sf, -40 C, MiM low, the core runs in a clipped cycle. I(x1) falls to 0.08 nA (I_O/250) and I(x2) peaks at 113 nA (5.6 I_O).

| Corner | f_khz | settle_pct | thd_pct OUTI / OUTQ | Limit on THD |
|---|---|---|---|---|
| ss_cold, 3.3 V | 39.76 | 1.76 | 34.2 / 24.2 | 5 % |
| sf_cold, 3.3 V | 37.93 | 0.54 | 34.6 / 24.6 | 5 % |
| ss_cold, 3.0 V | 43.63 | 1.89 | 33.1 / 25.9 | 5 % |
| ss_cold, 3.6 V | 38.39 | 1.85 | 34.0 / 22.7 | 5 % |
| ss_cold, 200 nA | 389.4 | 0.71 | 36.1 / 26.8 | (no row) |

This is not an artefact of the fast supply ramp. With a 40-period ramp and 160 cycles the core settles into the same cycle (OUTI swing 1.31 I_O). The post script then reports it dead, because the OUTQ swings alternate between 1.49 and 1.35 I_O and fail the 95 % hold test.

Row thd_20n fails at both corners. The frequency of the clipped cycle also depends on the supply at ss_cold, and the supply_pushing row fails there (V5).

Reproduce:
- `doc/studies/review_osc_core/run_bench.sh ss_m40_20n ss -40 3.3 20n low`
- `doc/studies/review_osc_core/run_bench.sh sf_m40_20n sf -40 3.3 20n low`
- `RAMP_PERIODS=40 CYCLES=160 doc/studies/review_osc_core/run_bench.sh ss_slow_ramp ss -40 3.3 20n low`

## V3. The integrators lose their law below I(X) = I_O/2 (high)

In the integrator, D has 10 fingers at I_D = 5/2 I_O, which is 0.25 I_O a finger. The state X is referred to two fingers, which is 0.5 I_O (1 + x) a finger. D shares its gate with that reference, so in weak inversion the shared source sits at

V(s) = U_T ln(2 (1 + x)).

That is 18 mV at x = 0 and 27 C, and zero at x = -0.5. Below I(X) = I_O/2, T cannot hold D at I_D. The forcing loop saturates (dd goes to the rail), PA and PB are no longer scaled by 1/I(X), and the integrator's gain drops in proportion to I(X). The clamp's comment places the lower limit of the state at I_O/16, eight times lower.

| Case | Observation |
|---|---|
| DC point, ss -40 C, 3.0 V | V(s) of xi1 and xi2 is 23 and 20 mV at x = 0 |
| tt, 20 nA, transient | xi2 s falls to 0.95 mV at the y valley, I(x2) = 0.59 I_O, dd 0.91 V |
| ss_cold, 20 nA, transient | s of both integrators reaches 0 V, dd of xi1 reaches 3.03 V and dd of xi2 2.69 V at the valleys |
| tt mismatch sample 1 | latched DC state, OUTI 16.4 nA and OUTQ 1.13 nA constant from 0.36 ms to the end, xi2 s = 40 uV, xi2 dd = 3.293 V |

Sample 1 shows that the saturated integrator also gives a second, stable DC state. The y integrator sits at I(x2) = 0.11 I_O with its source at ground, and the loop stays there.

Reproduce:
- `PROBE="xdut.x1 xdut.x2 xdut.xi1.s xdut.xi2.s xdut.xi1.dd xdut.xi2.dd" doc/studies/review_osc_core/run_bench.sh tt_probe tt 27 3.3 20n`, then `python3 doc/studies/review_osc_core/probe_summary.py /tmp/review_osc_core/tt_probe` (the same with `ss_probe ss -40 3.3 20n low`)
- `doc/studies/review_osc_core/run_mismatch.sh 1 "xdut.x1 xdut.x2 xdut.xi2.s xdut.xi2.dd"`
- `doc/studies/review_osc_core/op_check.sh ss -40 3.0 20n low`

Smallest fix seen: make the ratio of D current to D fingers well below the state reference's (for example I_D = I_O/2 on 10 fingers), so that V(s) stays above 4 U_T down to the clamp level.

## V4. Mismatch rows fail in most samples (high)

The sign-off tool's 30 fixed-seed samples at tt, 20 nA:

| Row | Limit | Result |
|---|---|---|
| freq_20n_mc | 30 to 70 kHz, every sample | 18 of 30 outside. 10 do not oscillate (0 kHz), 8 run at 19.5 to 29.5 kHz |
| settle_20n_mc | at most 5 %, every sample | 10 of 30 at 100 % |
| thd_20n_mc | at most 5 %, every sample | 29 of 30 samples fail on OUTI or OUTQ (only sample 21 passes, 4.17 / 3.57 %) |

The hand estimate agrees. With the kit's A_VT (8.2 mV um nfet, 12 mV um pfet) and n U_T = 33.6 mV, each gain path that sets G_eff spreads by much more than the 3.1 % design margin:

| Contributor | sigma of dVt | sigma of G_eff |
|---|---|---|
| damping copy DMP (w = 16) | 2.05 mV | 6.1 % |
| x charge mirror MA/MO (two w = 8 pfets) | 6.0 mV | 17.9 % |
| x integrator PA/PB (two w = 16) | 2.9 mV | 8.6 % |
| F input XXF, ZC and low-pass PA, PB (four w = 8) | 5.8 mV | 17.3 % |

Combined, this gives a sigma of about 27 %. DMP alone puts 31 % of samples below G_eff = 1. The chance that 30 of 30 samples land between 1 and 1.1 is 4e-26. The same mismatch also offsets u in F (XXF, ZC and the low-pass pair), which lowers the gain further by about 3 u0^2.

Reproduce:
- `signoff sim signoff/osc.toml osc --corner tt --schematic` (per-sample figures in build/signoff/osc.sim.osc/spec/osc/tt_io_20n_sample_N/post.log)
- `doc/studies/review_osc_core/run_mismatch.sh 1` reproduces sample 1 exactly (idd_ua = 0.916153)
- `python3 doc/studies/review_osc_core/g_spread.py`

Smallest fix seen: none within sizing. The G_eff window (1 to about 1.1) is narrower than any practical mirror matching in weak inversion. The gain needs an amplitude control or a much larger G margin with a THD budget to match.

## V5. Supply pushing at ss_cold (medium)

At ss, -40 C, MiM low, 20 nA the frequency is 43.63 kHz at 3.0 V, 39.76 kHz at 3.3 V and 38.39 kHz at 3.6 V. Against 3.0 V that is -8.9 % and -12.0 %, so the supply_pushing row (within +/- 5 %) fails. At tt the same sweep holds (44.49, 44.51 and 44.53 kHz, +0.08 %). The cause is V2, because the clipped cycle's period depends on the saturated nodes.

Reproduce: `doc/studies/review_osc_core/run_bench.sh ss_m40_20n_3v0 ss -40 3.0 20n low`, with 3.3 and 3.6 in place of 3.0.

## V6. Tuning slope below 0.9 from 63 to 200 nA at tt (medium)

| I_O | f_khz (tt) |
|---|---|
| 2 nA | 4.467 |
| 20 nA | 44.51 |
| 63.2 nA | 141.29 |
| 200 nA | 351.03 |

The segment from 63.2 to 200 nA has a slope of ln(351.03/141.29)/ln(3.162) = 0.79, against a minimum of 0.9 in row tune_slope. THD at 200 nA is 22 to 29 % at tt (no row), which shows that G_eff rises with I_O. At ff_hot the 20 nA point does not oscillate at all (V1), so the row cannot be met there either.

Reproduce: `doc/studies/review_osc_core/run_bench.sh tt_27_63n tt 27 3.3 63.2456n`, and `signoff sim signoff/osc.toml osc --corner tt --schematic` for 2, 20 and 200 nA.

## V7. The settle figure accepts a ring-down (medium)

benches/wave.py judges a waveform as oscillating when the last of 10 swings is at least 95 % of the first. A decaying ring-down with G_eff above about 0.9992 passes that test. At ff_hot, a 240-cycle run of the unchanged bench gives f_khz = 32.48, settle_pct = 0.86 and thd_pct = 0.60 / 0.47, which passes every 20 nA row. The OUTI swing is still falling (0.071 I_O at cycle 99, 0.063 I_O at cycle 169, G_eff 0.9997). The 80-cycle run of the same corner reports a dead oscillator, so the verdict on row settle flips with run length alone. Row settle asks for oscillation that "builds up and settles", which a ring-down does not.

Reproduce: `CYCLES=240 doc/studies/review_osc_core/run_bench.sh ff_long ff 85 3.3 20n high`, then `python3 doc/studies/review_osc_core/envelope.py /tmp/review_osc_core/ff_long/osc.txt`.

Smallest fix seen: require the swing to have grown from its start-up minimum, or fit the envelope slope over the last cycles and require it to be zero within a stated bound.

## V8. Supply current above 1 uA in mismatch samples (low)

At tt, 20 nA, samples 21, 23, 24 and 27 draw 1.003, 1.156, 1.036 and 1.077 uA against the brief's row 5 limit of 1 uA. The corners draw 0.84 to 0.87 uA. The locked specification has no mismatch row for supply current, so this breaks the brief's row only under mismatch.

Reproduce: `signoff sim signoff/osc.toml osc --corner tt --schematic` (post.log of each sample).

## V9. Comments that the circuit contradicts (low)

- The first integrator's comment gives a1 = 9/2 - 2(1 + x) - (1 + y) and b1 = 5/2 - G(1 + F), and concludes x' = F - 2x - y. Those two lines give a1 - b1 = G F - 2x - y + (G - 1), which is a gain of G on F and a constant term of 1/32.
- The clamp's comment says FL holds I(X) at about I_O/16. At ss_cold, I(x1) falls to 0.08 nA (I_O/250), from the OUTI minimum of 0.04 nA in `doc/studies/review_osc_core/run_bench.sh ss_m40_20n ss -40 3.3 20n low`. Above I_O/16 the integrator has already lost its law (V3).

## What held

- Frequency at 20 nA lies inside 30 to 70 kHz at tt (44.51), ss_cold (39.76), sf_cold (37.93) and fs_hot (33.78 kHz).
- fs_hot at 20 nA passes every row (settle 0.05 %, THD 2.98 / 2.32 %).
- tt at 2 and 20 nA settles (0.03 and 0.07 %), and THD at 20 nA is 4.83 / 3.56 %, with only 0.17 % left to the limit.
- Supply current at 20 nA is 0.84 to 0.87 uA at every corner, and the bench counts I_O and both output currents in it (both are drawn from the supply node).
- Supply pushing at tt is +0.08 % from 3.0 to 3.6 V.
- At the DC point at ss -40 C and 3.0 V, every pfet current source keeps more than 100 mV across it. These devices have less than 100 mV across them there: the vgg cascode PGC (38 uV, because the three-diode stack needs vgg = 2.61 V and leaves 0.39 V for PG and PGC), the low-pass cascode XCD (3.6 mV), PCSC (49 mV), NTC (62 mV), PZC (65 mV), the integrators' XCD (79 and 74 mV), the F output cascode C6 (87 mV) and T in each integrator (V3). PG still delivers 8.8 nA, and that current only biases the gate of MC4. Apart from T, we did not show a row that fails through any of them.

## What we did not run

- Extracted netlists (there is no layout of osc_core yet).
- AC or step tests of the forcing loops inside the integrators and the low-pass. We did not check their stability.
- The full -40, 27 and 85 C sweep over every process. We ran only the five sign-off corners, and the tt and ss -40 C supply sweeps.
- The 2 and 200 nA points at ss_cold, sf_cold and fs_hot (except 200 nA at ss -40 C), and the 6.3 nA tuning point at any corner.
- Mismatch at corners other than tt and ff_hot, and MiM mismatch.
