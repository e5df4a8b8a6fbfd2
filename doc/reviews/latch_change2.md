# Review of the catch sink on x1 and the ceiling on x2 in osc_core

The change has two parts. The current that the a1 catch XKA1 supplies, copied by XKAP and XKAM and limited to I_O/2 by XKAL, now goes into kx, where the stack XKW1, XKW2 takes about the first I_O/4 and XKXD, XKX sink the rest from x1. A new ceiling on x2 copies I(x2)/2 in XCY2 against the 3/2 I_O of XCR2, and above I(x2) = 3 I_O the excess runs through XCH2, XCM2 into cx, where the stack XCV1, XCV2 takes about the first I_O/4 and XCN2, XCL2 sink the rest from x2.

We ran the schematic of the change (`change`) and, to separate the two parts, the same schematic with the drain of XCL2 moved to VSS (`unceiled`). `unceiled` keeps the device list, so a mismatch seed gives it the same draw as `change`. Every run is a schematic run in ngspice with one thread, at most four at a time on cores 4 to 7. The decks come from the earlier review's script (doc/studies/review_latch/runs.py), which doc/studies/review_latch2/runs.py loads from the checkout and extends with the probes ch2 and cx, the drain currents of XCY2 and XCL2, and the `unceiled` variant. Cases and corners are those of the earlier review (doc/reviews/latch_change.md). Every case ends 240 nominal periods after its last event, and settle is the spread of the last 10 cycle amplitudes of OUTI and OUTQ (100 where the block does not oscillate).

Every command runs from the root of a checkout that holds the reviewed cells (KAL at I_O/2, before it was raised to I_O), and `runs.py` below stands for `taskset -c 4-7 python3 doc/studies/review_latch2/runs.py`. Run folders are under build/studies/review_latch2.

## Normal running

On the osc bench the ceiling stays off at every corner and current we ran. The peak of I(XCY2) stays between 0.71 and 1.07 I_O against the 1.5 I_O of XCR2, so the ceiling has a margin of 1.4 (ff 85 C, 1 nA) to 2.1 (fs 85 C, 20 nA). Frequency, THD and supply current of `change` and `unceiled` agree within 0.2 % in frequency and 0.2 percentage points in THD. XCL2 carries only its off current, which at 85 C is of the same size as that of XKX (finding LC2-3).

| corner | I_O | f (kHz) | THD OUTI / OUTQ (%) | settle (%) | idd (uA) | I(XCY2) peak / I_O | I(XCL2) / I_O |
|---|---|---|---|---|---|---|---|
| tt | 1 nA | 2.190 | 5.01 / 2.74 | 0.16 | 0.0497 | 0.83 | 0.0006 |
| tt | 2 nA | 4.314 | 2.38 / 1.12 | 0.02 | 0.0928 | 0.80 | 0.0003 |
| tt | 20 nA | 42.47 | 1.71 / 1.56 | 0.09 | 0.877 | 0.78 | 0 |
| tt | 200 nA | 427.2 | 2.01 / 2.21 | 0.08 | 8.62 | 0.77 | 0 |
| ss -40 C | 1 nA | 3.138 | 3.65 / 2.18 | 0.19 | 0.0491 | 0.87 | 0 |
| ss -40 C | 2 nA | 6.207 | 1.50 / 1.61 | 0.09 | 0.0922 | 0.85 | 0 |
| ss -40 C | 20 nA | 61.13 | 2.27 / 2.37 | 0.05 | 0.878 | 0.83 | 0 |
| ss -40 C | 200 nA | 617.8 | 2.66 / 2.95 | 0.23 | 8.65 | 0.83 | 0 |
| ff 85 C | 1 nA | 1.443 | 14.48 / 5.68 | 0.45 | 0.0437 | 1.07 | 0.0266 |
| ff 85 C | 2 nA | 3.024 | 8.12 / 3.15 | 0.17 | 0.0867 | 0.90 | 0.0135 |
| ff 85 C | 20 nA | 31.41 | 2.17 / 1.29 | 0.29 | 0.873 | 0.75 | 0.0014 |
| ff 85 C | 200 nA | 317.9 | 1.80 / 1.80 | 0.23 | 8.62 | 0.73 | 0.0001 |
| sf -40 C | 1 nA | 3.125 | 3.54 / 2.56 | 0.12 | 0.0499 | 0.93 | 0 |
| sf -40 C | 2 nA | 6.164 | 1.72 / 1.68 | 0.11 | 0.0935 | 0.90 | 0 |
| sf -40 C | 20 nA | 60.68 | 2.49 / 2.52 | 0.24 | 0.886 | 0.87 | 0 |
| sf -40 C | 200 nA | 613.2 | 2.90 / 3.13 | 0.19 | 8.72 | 0.86 | 0 |
| fs 85 C | 1 nA | 1.580 | 2.97 / 1.58 | 3.59 | 0.0473 | 0.80 | 0.0051 |
| fs 85 C | 2 nA | 3.167 | 2.02 / 0.69 | 1.87 | 0.0906 | 0.75 | 0.0026 |
| fs 85 C | 20 nA | 31.77 | 1.57 / 1.11 | 0.64 | 0.869 | 0.71 | 0.0003 |
| fs 85 C | 200 nA | 320.2 | 1.79 / 1.73 | 0.35 | 8.55 | 0.72 | 0 |

The THD of 14.5 % and 8.1 % at ff 85 C and 1 and 2 nA is the same on `unceiled` (14.7 % and 8.1 %), and row 4 binds at 20 nA only.

## Findings

| ID | Finding | Failing case and figures | Severity | Command |
|---|---|---|---|---|
| LC2-1 | The bench's own event 6 (20 to 2 nA in 1 us) leaves the block dead at tt. The ceiling causes it, because `unceiled` settles in the same case | `signoff sim` recover, tt, event 6: settle_pct 100, cycles 0, idd 0.0936 uA, so rows recover_settle and recover_cycles fail. `runs.py` io_20_2 at tt gives the same state. `unceiled`: settle 0.05 %, 210 cycles, 4.315 kHz | high | `taskset -c 4-7 signoff sim signoff/osc.toml recover --schematic --corner tt --at event=6` and `runs.py recover change,unceiled tt io_20_2` |
| LC2-2 | The same dead dc state is reached from other fast falls and from repeated steps, at four of the five corners | 100 to 2 nA at tt, 20 to 1 nA at tt, ss -40 C, sf -40 C and fs 85 C, and three round trips 20 to 2 to 20 nA at tt: settle 100 %, no cycle, idd 0.047 to 0.094 uA. The same at tt with half the step. `unceiled` latches in these falls instead (150, 389 and 147 uA at tt 100 to 2, tt 20 to 1 and fs 85 C 20 to 1 nA) | high | `runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot io_200_2,io_100_2,io_20_1`, `runs.py recover change tt io_100_2,io_20_1 --fine`, `runs.py recover change tt,ss_cold io_20_200,late_2,bounce_20_2_3` and `runs.py recover unceiled tt,fs_hot io_100_2,io_20_1` |
| LC2-3 | XCL2 puts a standing off current on x2 at 85 C, in addition to that of XKX on x1 | ff 85 C: 2.7 % of I_O at 1 nA, 1.4 % at 2 nA. sf 85 C, 3.0 and 3.3 V, 2 nA: 2.5 %. fs 85 C, 1 nA: 0.5 %. No effect on f, THD or settling in normal running | low | `runs.py osc change,unceiled tt,ss_cold,ff_hot,sf_cold,fs_hot 1n,2n,20n,200n` and `runs.py recover change sf_hot_3v0,sf_hot,ss_hot io_20_2,io_100_2` |

### LC2-1 and LC2-2 The dead state held by the ceiling (high)

Every dead run ends in the same dc state. At tt and 2 nA, after 20 to 2, after 100 to 2 and after the round trips, the nodes read alike to the millivolt: x1 0.465 V, x2 0.506 V, a1 0.259 V, b1 0.280 V, z 0.463 V, gc 2.297 V (2.61 V in running), kl 3.300 V, kx 0.200 V, ch2 2.597 V and cx 0.422 V, with 0.0936 uA of supply current. In the run of 100 to 2 nA, where the fall ends at 0.28 ms, the trace is constant from 3.4 ms to the end of the record at 55 ms.

In this state the ceiling is active and holds x2. XCY2 carries 2.03 I_O, so I(x2) is about 4 I_O, and XCL2 sinks 0.42 I_O from x2. The catch is also active (XKA1 supplies 0.39 I_O into kap), but XKX sinks only 0.009 I_O from x1, so nearly all of the copied catch current ends in the XKW stack. The sink on x1 therefore does not move x1, the ceiling balances the wind-up of x2 instead of removing it, and the amplitude loop sits with gc at 2.30 V without starting the oscillation. The state at 1 nA is of the same kind (tt: x2 0.467 V, I(XCY2) 2.06 I_O, I(XCL2) 0.46 I_O, XKX 0.025 I_O, 0.047 uA).

| case | corner | settle (%) | idd (uA) | x1 (V) | x2 (V) | a1 (V) | gc (V) | I(XCY2) / I_O | I(XCL2) / I_O | I(XKA1) / I_O | I(XKX) / I_O |
|---|---|---|---|---|---|---|---|---|---|---|---|
| event 6 (`signoff sim`) | tt | 100 | 0.0936 | | | | | | | | |
| 20 to 2 nA | tt | 100 | 0.0936 | 0.465 | 0.506 | 0.259 | 2.297 | 2.03 | 0.42 | 0.39 | 0.009 |
| 100 to 2 nA | tt | 100 | 0.0936 | 0.465 | 0.506 | 0.259 | 2.297 | 2.03 | 0.42 | 0.39 | 0.009 |
| 3 round trips 20 to 2 nA | tt | 100 | 0.0936 | 0.465 | 0.506 | 0.259 | 2.297 | 2.03 | 0.42 | 0.39 | 0.009 |
| 20 to 1 nA | tt | 100 | 0.0474 | 0.428 | 0.467 | 0.216 | 2.333 | 2.06 | 0.46 | 0.44 | 0.025 |
| 20 to 1 nA | ss -40 C | 100 | 0.0472 | 0.632 | 0.665 | 0.465 | 2.150 | 2.03 | 0.42 | 0.47 | 0.023 |
| 20 to 1 nA | sf -40 C | 100 | 0.0469 | 0.519 | 0.551 | 0.352 | 2.242 | 2.05 | 0.44 | 0.48 | 0.022 |
| 20 to 1 nA | fs 85 C | 100 | 0.0473 | 0.360 | 0.404 | 0.120 | 2.444 | 2.07 | 0.48 | 0.34 | 0.020 |
| 100 to 2 nA, half step | tt | 100 | 0.0936 | 0.465 | 0.506 | 0.259 | 2.297 | 2.03 | 0.42 | 0.39 | 0.009 |
| 20 to 1 nA, half step | tt | 100 | 0.0474 | 0.428 | 0.467 | 0.216 | 2.333 | 2.06 | 0.46 | 0.44 | 0.025 |

Whether a fall ends here does not follow from its size. At tt the falls of 200 to 2 and 50 to 2 nA settle, while 20 to 2 and 100 to 2 nA end dead. With a 10 us edge, 100 to 2 and 20 to 1 nA settle at tt. The requirements rule out a limit on how fast I_O may move, so the slower edges do not cover the case.

With the ceiling removed (`unceiled`, which is part one of the change alone) the same falls end in the high-current latch of issue 28 (tt 100 to 2 nA: 150 uA, x2 1.27 to 1.33 V, a1 2 mV; tt 20 to 1 nA: 389 uA; fs 85 C 20 to 1 nA: 147 uA), while 20 to 2 nA at tt settles there. The ceiling thus removes the latch in these cases, but it adds a dead state that `unceiled` does not reach at tt 20 to 2 nA, and this state fails the bench's own event 6.

```
taskset -c 4-7 signoff sim signoff/osc.toml recover --schematic --corner tt --at event=6
taskset -c 4-7 python3 doc/studies/review_latch2/runs.py recover change,unceiled tt io_20_2
taskset -c 4-7 python3 doc/studies/review_latch2/runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot io_200_2,io_100_2,io_20_1
taskset -c 4-7 python3 doc/studies/review_latch2/runs.py recover change tt io_100_2,io_20_1 --fine
taskset -c 4-7 python3 doc/studies/review_latch2/runs.py recover change tt,ss_cold io_20_200,late_2,bounce_20_2_3
taskset -c 4-7 python3 doc/studies/review_latch2/runs.py recover unceiled tt,fs_hot io_100_2,io_20_1
python3 doc/studies/review_recover/trace.py build/studies/review_latch2/recover/change/tt_io_100_2_0 16
```

The `signoff sim` call with `--at event=6` also lists the brown-out and late I_O rows as missed at event 6. Those rows belong to events 8 to 10, and only recover_settle and recover_cycles apply to this run.

### LC2-3 Off current of XCL2 (low)

The gate of XCL2 is held near VSS by the XCV stack, and its drain is on the state node x2. At 85 C its off current is a constant sink on x2 of 0.5 to 2.7 % of I_O at 1 and 2 nA, the same size as that of XKX on x1. In normal running `change` and `unceiled` agree, so it has no visible effect there.

## Mismatch

At tt and 20 nA with seeds 1 to 8 on the osc bench, the ceiling does not clip the swing. The largest peak of I(XCY2) is 1.61 I_O (seed 7), above the nominal 1.5 I_O of XCR2, but I(XCL2) stays at 0 on every seed because the XCV stack takes the first I_O/4 of cx. `change` and `unceiled` give the same figures seed by seed (frequency within 0.05 %, THD within 0.1 percentage points, supply current within 0.001 uA). Some draws fail rows in both variants alike: seed 4 does not oscillate (0.798 uA), and seeds 5 and 7 run at 38.8 % and 16.7 % THD. These failures come from the draw, not from the ceiling.

```
taskset -c 4-7 python3 doc/studies/review_latch2/runs.py osc change,unceiled tt 20n --seeds 1-8
```

## Cases that did not fail

Every case below settles within 5 % on both outputs with at least 120 cycles after the event.

| cases | corners | figures | command (`runs.py recover change ...`) |
|---|---|---|---|
| 200 to 2 nA in 1 us | tt, ss -40 C, ff 85 C, sf -40 C, fs 85 C | settle 0.00 to 0.01 %, 160 to 337 cycles, 0.087 to 0.093 uA | `tt,ss_cold,ff_hot,sf_cold,fs_hot io_200_2,io_100_2,io_20_1` |
| 100 to 2 nA in 1 us | ss -40 C, ff 85 C, sf -40 C, fs 85 C | settle 0.00 to 0.01 %, 161 to 336 cycles | as above |
| 20 to 1 nA in 1 us | ff 85 C | settle 0.01 %, 154 cycles, 1.443 kHz | as above |
| brown-out at 2, 20 and 200 nA | tt, ss -40 C, ff 85 C, sf -40 C, fs 85 C | settle 0.01 to 0.25 %, 163 to 335 cycles, f within 0.1 % of the osc bench | `tt,ss_cold,ff_hot,sf_cold,fs_hot brown_2,brown_20,brown_200` |
| 20 to 2 and 100 to 2 nA in 1 us | sf 85 C at 3.0 and 3.3 V, ss 85 C | settle 0.00 to 0.06 %, 189 to 205 cycles | `sf_hot_3v0,sf_hot,ss_hot io_20_2,io_100_2` |
| rise 20 to 200 nA in 1 us, I_O 25 periods late at 2 nA | tt, ss -40 C | settle 0.01 to 0.08 %, 217 to 333 cycles | `tt,ss_cold io_20_200,late_2,bounce_20_2_3` |
| three round trips 20 to 2 to 20 nA | ss -40 C | settle 0.08 %, 336 cycles | as above |
| 50 to 2 nA in 1 us, 100 to 2 nA and 20 to 1 nA in 10 us | tt | settle 0.00 to 0.03 %, 232 to 235 cycles | `tt io_50_2,io_100_2_10,io_20_1_10` |
| normal running at 1, 2, 20 and 200 nA | five corners | table under normal running | `runs.py osc change,unceiled tt,ss_cold,ff_hot,sf_cold,fs_hot 1n,2n,20n,200n` |

The dead state at sf 85 C and 3.0 V of the earlier review (LC3 there) is not reached in the two falls we ran at that crossing. The fall of 200 to 2 nA of LC1 there settles at the five corners on this change.

No run showed x1 wound up. In every settled case x1 returns to its running range, and in the dead state it sits at most 11 mV above the top of that range at tt and 2 nA. We ran no case aimed at driving x1 high, and x1 has no ceiling of its own.

## What was not run

- Rises of I_O from 2 nA (2 to 20, 2 to 200 nA), and rises at ff 85 C, sf -40 C and fs 85 C.
- Round trips other than 20 to 2 nA at tt and ss -40 C, and round trips between 2 and 200 nA.
- Falls at the 85 C crossings other than sf 85 C at 3.0 and 3.3 V and ss 85 C at 3.3 V, and no fall of 200 to 2 nA at any crossing.
- Supply steps, supply dips, late I_O at 20 and 200 nA, late I_O at ff 85 C, sf -40 C and fs 85 C, and brown-outs other than 20 us.
- `signoff sim` other than event 6 at tt. Events 7 to 10 of the bench were not run, through the bench or the study script.
- Mismatch on any recover case, mismatch at a corner other than tt, and Monte Carlo over more than 8 seeds.
- A search over the phase of the oscillation at the moment of the fall. Every fall starts 62 periods after power-up.
- The split of the catch current between the XKW stack and XKXD in the dead state (only XKA1 and XKX were recorded), and a dc operating point of the dead state.
- The tune and supply benches (rows 2 and 6), the extracted netlist, and DRC or LVS of the new fingers in layout/osc_core.tcl.
