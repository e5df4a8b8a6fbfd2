# Review of the catch sink on x1 in osc_core

The change takes the current that the a1 catch XKA1 supplies, mirrored by XKAP and XKAM and limited to I_O/2 by XKAL, out of the integrator input b1 and sinks it from the state node x1 through a new nfet mirror (XKXD, XKX). A caught a1 stands for a negative input of the x integrator, and the sink makes x1 fall instead of dragging b1 down. benches/recover.sp gains events 6 to 10 (falls of I_O in 1 us, brown-outs at 20 and 200 nA, I_O 25 periods late), and signoff/osc.toml gains their rows.

We ran the schematic of the change as given in latch_change.diff (cells/osc_core.spice of the review worktree, with XKXD and XKX and no other sink parts) and, for comparison, the committed schematic (HEAD, b145efd). The schematic in the main checkout has since gained a stack XKW1, XKW2 on kx. None of our runs covers that version, and the commands below run whatever cells/osc_core.spice the checkout holds. Every run is a schematic run in ngspice with the sky130A models in the deck form of doc/studies/regulated_build/runs.py, `ngbehavior=hsa`, one thread per run, at most four runs at a time on cores 4 to 7. Run folders are under build/studies/review_latch. Every command runs from the project root, and `runs.py` in the tables stands for `python3 doc/studies/review_latch/runs.py`.

- `python3 doc/studies/review_latch/runs.py recover VARIANTS CORNERS CASES [--seeds A-B] [--fine] [--gear]` builds one deck per combination and prints the figures of benches/recover_post.py (cycles after the event, settle_pct over both outputs, idd), the frequency of OUTI and its ratio to 2.2e12 I_O, the last swings of OUTI and OUTQ over I_O, the ranges of x1, x2, a1, gc, z and kl over the last tenth of the record, and the mean drain currents of XKX and XKA1 over I_O. Where the block does not oscillate it names the outputs that still swing.
- Cases: `eventN` is the bench's own event N. `io_A_B[_E]` moves I_O from A to B nA in E us (1 us) after 60 periods at A. `brown_N[_D]` takes supply and I_O to 0 in 1 us for D us (20) and back in 1 us. `late_N[_P]` brings I_O in 1 us, P periods (25) after a 1 us supply ramp. `vstep_N_A_B` steps the supply from A to B volts in 1 us at N nA, `bounce_A_B_K` makes K round trips of I_O from A to B nA and back with 1 us edges and 20 periods at each level before a last fall to B, and `run_N` is a plain two-period power-up. Every case ends 240 periods of the final I_O after the event.
- The time step is 1 % of the final period, as in the bench, but at most 10 % of the starting period. `--fine` halves it and `--gear` changes the integration method.
- `python3 doc/studies/review_latch/runs.py osc VARIANTS CORNERS CURRENTS [--seeds A-B]` runs benches/osc.sp unchanged and prints benches/osc_post.py's figures (THD of OUTI, then OUTQ) with the mean and peak of I(XKX) and I(XKA1) over the FFT window.
- Variants: `change`, `committed`, `kal_N` (the change with N fingers in XKAL, so a limit of N I_O/2), `unsunk` (XKX's drain on VSS) and `returned` (XKAM's drain back on b1, XKXD and XKX idle on VSS). The mismatch draw of a seed depends on the device list, because at seed 1 `committed` runs normally while `returned`, with the same wiring, is dead. `unsunk` and `returned` keep the change's device list and so compare with the change seed by seed.
- `python3 doc/studies/review_recover/trace.py FOLDER [COUNT]` prints the probed nodes of one run at evenly spaced times.

Corners beyond the five are those of doc/studies/review_recover/runs.py. `sf_hot_3v0` is sf at 85 C and 3.0 V, and `ss_hot_3v6`, `sf_hot_3v6`, `ff_cold_3v0`, `fs_cold_3v0`, `ss_hot`, `ff_cold`, `sf_hot` and `fs_cold` follow the same pattern. Every one of them lies inside the stated process, temperature and supply ranges.

## Normal running

On the osc bench the change leaves frequency, THD, settling and supply current where the committed schematic has them, at every corner and current we ran (`runs.py osc change,committed tt,ss_cold,ff_hot,sf_cold,fs_hot 1n,2n,20n,200n`). THD differs by at most 0.07 percentage points and frequency by at most 0.1 %. XKX carries a nearly constant current in normal running (peak within about 10 % of the mean), which is off current of XKX and XKAM rather than catch action (XKA1 stays at 0.1 to 0.2 % of I_O). At 85 C and low I_O it reaches 3.2 % of I_O.

| corner | I_O | f change / committed (kHz) | THD OUTI change / committed (%) | settle change / committed (%) | idd change / committed (uA) | I(XKX) / I_O |
|---|---|---|---|---|---|---|
| tt | 1 nA | 2.200 / 2.202 | 4.93 / 4.87 | 0.05 / 0.19 | 0.0493 / 0.0493 | 0.0080 |
| tt | 2 nA | 4.335 / 4.335 | 2.37 / 2.37 | 0.10 / 0.16 | 0.0920 / 0.0920 | 0.0047 |
| tt | 20 nA | 42.75 / 42.75 | 1.68 / 1.68 | 0.09 / 0.09 | 0.868 / 0.868 | 0.0018 |
| tt | 200 nA | 431.1 / 431.0 | 1.97 / 1.96 | 0.03 / 0.05 | 8.53 / 8.53 | 0.0017 |
| ss -40 C | 1 nA | 3.154 / 3.156 | 3.59 / 3.56 | 0.25 / 0.20 | 0.0486 / 0.0487 | 0.0064 |
| ss -40 C | 2 nA | 6.245 / 6.244 | 1.47 / 1.47 | 0.13 / 0.13 | 0.0913 / 0.0913 | 0.0039 |
| ss -40 C | 20 nA | 61.64 / 61.62 | 2.21 / 2.21 | 0.27 / 0.22 | 0.869 / 0.869 | 0.0017 |
| ss -40 C | 200 nA | 624.9 / 624.7 | 2.58 / 2.58 | 0.20 / 0.21 | 8.55 / 8.56 | 0.0017 |
| ff 85 C | 1 nA | 1.447 / 1.448 | 14.45 / 14.47 | 0.50 / 0.59 | 0.0429 / 0.0428 | 0.0319 |
| ff 85 C | 2 nA | 3.035 / 3.037 | 8.12 / 8.11 | 0.16 / 0.16 | 0.0854 / 0.0853 | 0.0165 |
| ff 85 C | 20 nA | 31.58 / 31.58 | 2.16 / 2.15 | 0.30 / 0.24 | 0.863 / 0.863 | 0.0026 |
| ff 85 C | 200 nA | 320.3 / 320.2 | 1.77 / 1.77 | 0.16 / 0.20 | 8.53 / 8.53 | 0.0018 |
| sf -40 C | 1 nA | 3.145 / 3.147 | 3.52 / 3.48 | 0.07 / 0.07 | 0.0495 / 0.0495 | 0.0066 |
| sf -40 C | 2 nA | 6.201 / 6.201 | 1.70 / 1.70 | 0.10 / 0.11 | 0.0925 / 0.0926 | 0.0041 |
| sf -40 C | 20 nA | 61.20 / 61.19 | 2.44 / 2.43 | 0.28 / 0.27 | 0.876 / 0.876 | 0.0018 |
| sf -40 C | 200 nA | 620.4 / 620.4 | 2.79 / 2.79 | 0.24 / 0.07 | 8.62 / 8.62 | 0.0018 |
| fs 85 C | 1 nA | 1.584 / 1.585 | 2.94 / 2.91 | 3.78 / 4.02 | 0.0468 / 0.0468 | 0.0115 |
| fs 85 C | 2 nA | 3.179 / 3.179 | 2.03 / 2.02 | 2.06 / 2.15 | 0.0896 / 0.0896 | 0.0063 |
| fs 85 C | 20 nA | 31.94 / 31.94 | 1.59 / 1.59 | 0.63 / 0.63 | 0.860 / 0.860 | 0.0019 |
| fs 85 C | 200 nA | 322.5 / 322.5 | 1.70 / 1.70 | 0.35 / 0.34 | 8.46 / 8.46 | 0.0017 |

The 8.1 % and 14.5 % THD at ff 85 C and 2 and 1 nA are the same on the committed schematic, and row 4 binds at 20 nA only.

## Findings

| ID | Finding | Failing case and figures | Severity | Command |
|---|---|---|---|---|
| LC1 | A fall of I_O over the whole control range, 200 to 2 nA in 1 us, still latches at four of the five corners | tt 59.9 uA, ss -40 C 128.9 uA, sf -40 C 106.0 uA, fs 85 C 25.2 uA, no cycle in 240 periods (settle_pct 100). At tt the same with half the step (54.8 uA) and with gear (59.5 uA). The committed schematic latches too (67.6 uA at tt) | high | `runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot io_200_2` and `runs.py recover change tt io_200_2 --fine` (and `--gear`) and `runs.py recover committed tt io_200_2` |
| LC2 | A fall of 100 to 2 nA in 1 us latches at fs 85 C | 13.5 uA, settle_pct 100, x2 1.07 to 1.12 V | high | `runs.py recover change fs_hot io_100_2` |
| LC3 | Event 6 (20 to 2 nA in 1 us) at sf 85 C and 3.0 V ends dead with the change, where the committed wiring recovers | change: 0.077 uA, settle_pct 100, every node static from about 9 ms to the end at 56 ms, kl 1.83 V. The same with half the step and with a 10 us edge (0.077 uA). Committed: settle_pct 0.08 %, 3.570 kHz. `returned` (same draw and devices as the change): 0.06 %. `unsunk`: latched at 3.05 uA | high | `runs.py recover change,committed,unsunk,returned sf_hot_3v0 event6` and `runs.py recover change sf_hot_3v0 io_20_2 --fine` and `runs.py recover change sf_hot_3v0 io_20_2_10` |
| LC4 | More sink through KAL does not help. The sink acts on x1, which in the latch already stands still far below its running range, and nothing acts on the wound-up x2 | 200 to 2 nA in 1 us: kal_4 (2 I_O) 55.3 uA at tt, kal_16 (8 I_O) 50.5 uA at tt and 147.0 uA at ss -40 C, every one with settle_pct 100 | medium | `runs.py recover kal_4,kal_16 tt io_200_2` and `runs.py recover kal_16 ss_cold io_200_2` |
| LC5 | A fall of 20 to 1 nA in 1 us (the stretch row's current) latches at the cold corners | ss -40 C 251.0 uA, sf -40 C 217.5 uA, settle_pct 100 | medium | `runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot io_20_1` |
| LC6 | After 200 to 2 nA at ff 85 C the block recovers too late for the cycle count of the recover rows | 119 cycles after the event (recover_cycles asks for 120), settle_pct 0.01 %, 3.036 kHz | low | `runs.py recover change ff_hot io_200_2` |
| LC7 | XKX puts a standing sink on x1 at 85 C that the committed schematic does not have | 3.2 % of I_O at ff 85 C and 1 nA, 1.7 % at 2 nA, 1.2 % at fs 85 C and 1 nA, 2.7 % at sf 85 C, 3.0 V and 2 nA. No effect on f, THD or settling in normal running (table above) | low | `runs.py osc change tt,ss_cold,ff_hot,sf_cold,fs_hot 1n,2n,20n,200n` |

### LC1 Fall over the whole control range (high)

The fall from 200 to 2 nA in 1 us ends in the state that issue 28 names, except that x1 is no longer high. At tt, x1 sits at 0.285 V from 1.8 ms (the fall is at 0.14 ms) to the end, below its running range of 0.39 to 0.45 V at 2 nA. a1 is at 2 mV and b1 at 11 mV, and x2 rises steadily from 0.77 V at 1.8 ms to 1.37 V at 54.7 ms. XKA1 supplies 259 I_O into a1 and XKX sinks 0.44 I_O from x1, which is the KAL limit. The floor is active (kl 1.88 V). Since x1 does not move while XKX sinks from it, some source on x1 balances the sink. The clamp XFL in XK1 is the part built to source there, but we did not record its current. The sink does not reach x2, which keeps rising. The committed schematic latches in the same case (67.6 uA, x1 at 0.50 V, x2 at 1.36 to 1.41 V, OUTI relaxing alone), so the change does not cause this latch but also does not repair it.

| corner | settle_pct | idd (uA) | x1 (V) | x2 (V) | a1 (V) | I(XKX) / I_O |
|---|---|---|---|---|---|---|
| tt | 100 | 59.9 | 0.285 | 1.317 to 1.372 | 0.002 | 0.442 |
| ss -40 C | 100 | 128.9 | 0.521 | 1.447 to 1.508 | 0.061 to 0.066 | 0.453 |
| ff 85 C | 0.01 | 0.086 | 0.207 to 0.274 | 0.196 to 0.277 | 0.295 to 0.352 | 0.017 |
| sf -40 C | 100 | 106.0 | 0.410 | 1.325 to 1.382 | 0.028 to 0.031 | 0.437 |
| fs 85 C | 100 | 25.2 | 0.189 | 1.178 to 1.224 | 0.000 | 0.440 |

The outcome depends on the edge. At tt the same fall in 10 us, 100 us and 1 ms settles (settle_pct 0.00 %). Smaller falls from 200 nA settle at the five corners (200 to 5 and 200 to 10 nA at tt, ss -40 C, ff 85 C, sf -40 C and fs 85 C, 200 to 20 nA at all five), and 100 to 2 nA settles except at fs 85 C (LC2). The requirement states that limiting how fast I_O may move is no repair, so the slower edges do not cover the case.

```
python3 doc/studies/review_latch/runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot io_200_2
python3 doc/studies/review_latch/runs.py recover change tt io_200_2 --fine
python3 doc/studies/review_latch/runs.py recover change tt io_200_2 --gear
python3 doc/studies/review_latch/runs.py recover committed tt io_200_2
python3 doc/studies/review_recover/trace.py build/studies/review_latch/recover/change/tt_io_200_2_0 30
```

### LC2 Fall of 100 to 2 nA at fs 85 C (high)

At fs 85 C the fall from 100 to 2 nA in 1 us ends in the same state as LC1 (x1 0.189 V, a1 0 V, x2 1.07 to 1.12 V, 13.5 uA). The same corner settles from 200 to 5 nA and from 50 to 2 nA, so the latch is not bounded by the size of the fall alone.

### LC3 Dead state at sf 85 C and 3.0 V (high)

Event 6 of the change's own bench, run at sf 85 C and 3.0 V, leaves the block dead. OUTI makes 15 cycles after the fall and stops. From about 9 ms to the end of the record every probed node is constant: x1 0.206 V, x2 0.229 V, a1 0.278 V, b1 0.276 V, z 0.191 V, gc 2.446 V, kl 1.830 V and kx 8 mV, with 0.077 uA of supply current. The block runs at this corner from a plain power-up at 2 nA (`run_2`: 3.567 kHz, settle_pct 0.02 %), so this is a second dc state, which the requirements exclude.

| variant | settle_pct | idd (uA) | cycles | remark |
|---|---|---|---|---|
| change | 100 | 0.077 | 15 | dead, I(XKX) 0.027 I_O |
| change, `io_20_2 --fine` | 100 | 0.077 | 12 | dead |
| change, `io_20_2_10` | 100 | 0.077 | 10 | dead, 10 us edge |
| committed | 0.08 | 0.083 | 111 | 3.570 kHz |
| returned | 0.06 | 0.083 | 110 | 3.570 kHz |
| unsunk | 100 | 3.05 | 0 | latched, x2 0.67 to 0.74 V |

The committed wiring with the change's device list recovers, so the sink on x1 is what turns this case dead. At sf 85 C and 3.3 V the same fall settles (0.07 % with a 10 us edge, 0.09 % for event 6), and at 3.0 V a fall from 20 to 1 nA, a brown-out at 2 nA and a late I_O at 2 nA all settle, so the dead state is reached from 20 to 2 nA at the low supply. In the dead state XKX draws 2.7 % of I_O from x1 with its gate at 8 mV, which is its off current at 85 C. We did not isolate whether that current alone holds the state. The change's signoff rows run events 6 and 7 at the five corners (events 8 to 10 at one or two of them) and at no crossing, which is why they do not show this. Note that the recovery of the committed schematic takes long enough to leave only 110 to 111 cycles after the event, below the 120 of the recover rows.

### LC4 The KAL limit (medium)

With 4 fingers (a limit of 2 I_O) and 16 fingers (8 I_O) in XKAL, the fall of LC1 latches as before, and XKX then sinks 1.7 and 6.4 I_O from x1 while x1 stays still at 0.23 and 0.18 V at tt. Raising the limit therefore is no repair, and we found no case in which the I_O/2 limit itself decides the outcome. We did not record the peak of I(XKX) during the recoveries that succeed. The latch is held by x2, on which the change has no path.

### LC5 Fall to 1 nA at the cold corners (medium)

From 20 to 1 nA in 1 us the block latches at ss -40 C (x2 1.83 to 1.92 V, 251 uA) and sf -40 C (x2 1.68 to 1.77 V, 217 uA). It settles at tt (2.201 kHz), ff 85 C (1.447 kHz) and fs 85 C (1.588 kHz). I_O of 1 nA is a stretch row, so we rate this lower than LC1.

### LC6 Late recovery at ff 85 C (low)

After the fall from 200 to 2 nA at ff 85 C the block settles (0.01 %), but only 119 whole OUTI cycles follow the event in the 240 nominal periods of the record. At the 0.69 ratio of f to 2.2e12 I_O of this corner, those periods hold about 165 cycles, so the recovery took some 45 cycles. A recover row on this case would fail recover_cycles by one cycle.

### LC7 Off current of XKX on x1 (low)

XKX's drain is on the state node, so its off current at 85 C is a constant input to the x integrator. In normal running it has no visible effect (table under normal running), but it is present in the dead state of LC3 and grows with temperature against an I_O that does not.

## Cases that did not fail

Every case below settles within 5 % on both outputs with at least 120 cycles. Where a case ends at 3.3 V and at 1, 2, 20 or 200 nA at one of the five corners, its final frequency lies within 0.3 % of the osc bench's figure. The crossings have no osc bench run to compare with.

| cases | corners | figures | command |
|---|---|---|---|
| events 6 to 10 of the bench | tt, ss -40 C, ff 85 C, sf -40 C, fs 85 C | settle_pct 0.01 to 0.28 %, 143 to 336 cycles, idd 0.086 to 8.62 uA | `runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot event6,event7,event8,event9,event10` |
| events 6 to 10 | ss 85 C and sf 85 C at 3.3 and 3.6 V, ff and fs -40 C at 3.0 and 3.3 V | settle_pct 0.02 to 0.18 %, 189 to 274 cycles | `runs.py recover change ss_hot_3v6,sf_hot_3v6,ff_cold_3v0,fs_cold_3v0,ss_hot,ff_cold,sf_hot,fs_cold event6,event7,event8,event9,event10` |
| events 7 to 10 | sf 85 C, 3.0 V | settle_pct 0.00 to 0.08 %, 192 to 213 cycles | `runs.py recover change sf_hot_3v0 event7,event8,event9,event10` |
| 200 to 20, 50 to 2, 100 to 5 nA, and 20 to 2 nA in 0.1 and 10 us, 20 to 5 nA in 100 us | five corners | settle_pct 0.00 to 0.17 % | `runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot io_200_20,io_50_2,io_100_5,io_20_2_0.1,io_20_2_10,io_20_5_100` |
| 200 to 5, 200 to 10 nA | five corners | settle_pct 0.00 to 0.08 % | `runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot io_200_5,io_200_10,io_100_2` |
| 100 to 2 nA | tt, ss -40 C, ff 85 C, sf -40 C | settle_pct 0.00 to 0.01 % | as above |
| 200 to 2 nA in 10 us, 100 us, 1 ms | tt | settle_pct 0.00 % | `runs.py recover change tt io_200_2_10,io_200_2_100,io_200_2_1000` |
| 20 to 1 nA | tt, ff 85 C, fs 85 C | settle_pct 0.00 to 0.02 % | `runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot io_20_1` |
| rise of I_O from 2 to 200 nA in 1 us, brown-out at 2 nA | five corners | settle_pct 0.03 to 0.16 %, 164 to 337 cycles | `runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot io_2_200,brown_2` |
| supply 3.6 to 3.0 V and 3.0 to 3.6 V in 1 us at 2 nA, I_O 25 periods late at 20 nA | five corners | settle_pct 0.00 to 0.26 %, 162 to 339 cycles | `runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot vstep_2_3.6_3.0,vstep_2_3.0_3.6,late_20` |
| three round trips 20 to 2 to 20 nA, then 2 nA | tt, sf -40 C, fs 85 C | settle_pct 0.04 to 0.08 %, 155 to 330 cycles | `runs.py recover change tt,sf_cold,fs_hot bounce_20_2_3` |
| 20 to 2 nA in 10 us, 20 to 1 nA, brown-out and late I_O at 2 nA | sf 85 C at 3.3 V, and at 3.0 V all but the first | settle_pct 0.01 to 0.10 % | `runs.py recover change sf_hot_3v0,sf_hot io_20_2_10,io_20_1,brown_2,late_2` |
| normal running at 1, 2, 20, 200 nA | five corners | table under normal running | `runs.py osc change,committed tt,ss_cold,ff_hot,sf_cold,fs_hot 1n,2n,20n,200n` |

## Mismatch

With mismatch at tt (seeds 1 to 4 on the recover cases, 1, 2 and 5 to 12 on the osc bench at 20 nA), the change's netlist gives draws that do not oscillate or run far from the rows. Seed 1 is dead from a plain power-up at 2, 5 and 20 nA (1.21 uA at 20 nA), and seeds 2 and 5 to 9 run at 16 to 44 % THD at 20 nA. Seeds 2, 7, 9 and 11 draw 1.00 to 1.23 uA at 20 nA, and seed 5 settles only to 5.37 %. These come from the draw and not from the sink: `returned`, the committed wiring with the change's device list, gives the same figures on every one of these seeds (seed 1 dead with 1.21 uA, THD of the other seeds within 1.1 percentage points, supply current within 0.002 uA). The project already holds the mismatch rows open (review:offset_x0, review:integrator_mismatch). Event 6, event 7, event 9 and the fall of 200 to 20 nA settle on seeds 3 and 4. Note that event 9 on seed 1 gives a settle figure of 2.24 % with both outputs swinging at 22.5 kHz, 5 % of the frequency of normal running at 200 nA, because recover_post.py does not check the frequency. Only its count of 13 cycles fails there.

```
python3 doc/studies/review_latch/runs.py recover change tt event6,event7,event9,io_200_20 --seeds 1-4
python3 doc/studies/review_latch/runs.py osc change,committed tt 2n,5n,20n --seeds 1,2
python3 doc/studies/review_latch/runs.py osc unsunk,returned tt 2n,20n --seeds 1,2
python3 doc/studies/review_latch/runs.py osc change tt 20n --seeds 5-12
python3 doc/studies/review_latch/runs.py osc returned tt 20n --seeds 5-12
```

## The later schematic with XKW1 and XKW2

After our runs, the main checkout's schematic gained a stack (XKW1, XKW2) that takes the first I_O/4 or so of the KAM current before KXD. We ran a few of the failing cases on that version, from a copy of the review worktree with the main checkout's cells/osc_core.spice, with the same command.

| case | tt | ss -40 C | fs 85 C | sf 85 C, 3.0 V |
|---|---|---|---|---|
| 200 to 2 nA in 1 us | latched, 61.7 uA | latched, 151.2 uA | latched, 21.2 uA | 0.00 %, 165 cycles |
| 100 to 2 nA in 1 us | 0.00 % | 0.01 % | 0.00 %, 128 cycles | dead, 0.077 uA |
| event 6 | 0.10 % | 0.12 % | 0.04 % | 0.06 %, 182 cycles |

LC1 remains as it is. LC2 and the event 6 case of LC3 settle on this version, but the dead state of LC3 is reached from 100 to 2 nA at sf 85 C and 3.0 V, with the same node voltages (x1 0.206 V, x2 0.229 V, kl 1.830 V) and 0.077 uA.

```
python3 doc/studies/review_latch/runs.py recover change tt,fs_hot,sf_hot_3v0,ss_cold io_200_2,io_100_2,event6
```

## What was not run

- On the later schematic with XKW1 and XKW2, nothing beyond the table above.
- No extracted netlist, no layout check (DRC, LVS) of the two new fingers, and no `signoff sim` of the changed rows. The bench's events were run through the study script, which takes the bench's sources as written.
- No supply dips without loss of I_O (`dip`), no late I_O at 200 nA, no brown-out longer or shorter than 20 us, and no rise of I_O other than 2 to 200 nA and the rises inside `bounce_20_2_3`. Supply steps, round trips and the late I_O at 20 nA ran at the corners named above only.
- No Monte Carlo over 30 seeds, no mismatch at any corner other than tt, and no check of which device draws the mismatch failures come from.
- No search over the phase of the oscillation at the moment of the fall. Every fall starts 62 periods after power-up.
- Rows 1, 2, 4 and 6 were not rerun beyond the osc bench figures above (frequency at 20 nA, THD at 20 nA), and the tune and supply benches were not run.
