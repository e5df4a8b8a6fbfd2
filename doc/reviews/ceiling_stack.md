# Review of the stacked sink of the z ceiling in osc_core

The change replaces the one-finger sink XZL of the z ceiling by a series stack of four fingers (XZL1 to XZL4, gates on zm), with the diode XZN left at one finger. The sink then copies about a quarter of the excess that XZN carries, and its off current in normal running falls by about the same factor. Nothing else in the checkout changed: layout/osc_core.tcl, the dummy count, doc/analysis.rst, doc/design_review.rst and signoff/pending are as committed.

We ran the schematic of the checkout (`change`) against the one at HEAD (`committed`, one XZL finger) in ngspice, one thread a run and at most three runs at a time on cores 4 to 7. The sky130A model lines are those of doc/studies/regulated_build/runs.py. `doc/studies/review_ceiling/runs.py` loads doc/studies/review_latch/runs.py, adds zh and zm to the probed nets, the current of XZL (committed) or XZL4 (change) to the printed device currents, the THD of OUTI and OUTQ over the last 16 periods after the event, and the 85 C and -40 C corners at 3.0 and 3.6 V (`sf_hot_3v0` is sf at 85 C and 3.0 V, and so on). Its `osc` mode runs benches/osc.sp unchanged (60 cycles) and its `recover` mode runs the recover bench's events or its own supply and I_O traces (`io_A_B` is I_O from A to B nA in 1 us after 60 periods, `run_N` a plain power-up of 180 periods). Run folders are under build/studies/review_ceiling. Every command runs from the checkout's root, and `runs.py` below stands for `taskset -c 4-7 python3 doc/studies/review_ceiling/runs.py`.

Note that events 1 to 3 of the recover bench start at vdd+0.3, so at a 3.6 V corner they start at 3.9 V. Such runs are outside the supply range and are not used for any finding.

## Normal running

On the osc bench the ceiling stays off at every corner and current we ran, and the stack takes far less from z than the single finger did. Over 25 corners (the nine at 3.3 V and every 85 C and -40 C one at 3.0 and 3.6 V) and 1, 2, 20 and 200 nA, the mean current of XZL4 is at most 0.0144 I_O (sf 85 C, 3.6 V, 1 nA), 0.0073 I_O at 2 nA, 0.0007 I_O at 20 nA and 0.0001 I_O at 200 nA. The committed XZL draws up to 0.049 I_O at 1 nA and 0.0026 I_O at 20 nA. Frequency moves by at most 0.44 % at 20 nA and 0.05 % at 200 nA. At 85 C it rises more at low current, by up to 5.3 % at 2 nA and 12 % at 1 nA (sf 85 C, 3.6 V), because z is no longer pulled down by the off current. The supply current at 20 nA rises by up to 12 nA (sf 85 C), and the worst value is 0.8892 uA (sf -40 C, 3.6 V).

| corner | supply | f change / HEAD (kHz) | OUTI THD change / HEAD (%) | idd change / HEAD (uA) | I(ZL)/I_O change / HEAD |
|---|---|---|---|---|---|
| tt | 3.3 V | 42.48 / 42.47 | 1.64 / 1.69 | 0.8726 / 0.8719 | 0.0001 / 0.0002 |
| ss -40 C | 3.3 V | 61.16 / 61.14 | 2.16 / 2.21 | 0.8734 / 0.8726 | 0.0000 / 0.0001 |
| ff 85 C | 3.3 V | 31.50 / 31.41 | 1.67 / 2.17 | 0.8744 / 0.8676 | 0.0004 / 0.0015 |
| sf -40 C | 3.3 V | 60.73 / 60.71 | 2.39 / 2.44 | 0.8811 / 0.8803 | 0.0000 / 0.0001 |
| fs 85 C | 3.3 V | 31.79 / 31.77 | 1.46 / 1.56 | 0.8663 / 0.8646 | 0.0001 / 0.0004 |
| sf 85 C | 3.0 V | 38.72 / 38.57 | 1.80 / 2.62 | 0.8730 / 0.8617 | 0.0007 / 0.0026 |
| sf 85 C | 3.6 V | 38.84 / 38.67 | 2.01 / 2.96 | 0.8850 / 0.8732 | 0.0007 / 0.0026 |
| ss 85 C | 3.0 V | 39.27 / 39.23 | 1.50 / 1.63 | 0.8683 / 0.8656 | 0.0002 / 0.0006 |
| ss 85 C | 3.6 V | 39.38 / 39.34 | 1.61 / 1.78 | 0.8789 / 0.8760 | 0.0002 / 0.0006 |

All rows are at 20 nA on the osc bench without mismatch (`runs.py osc change,committed CORNERS 1n,2n,20n,200n --jobs 3`, with CORNERS as in CS3 below, printed to build/studies/review_ceiling/osc_all.txt). Without mismatch OUTI's THD at 20 nA is at most 2.39 % at 3.3 V (sf -40 C) and 2.55 % at 3.6 V (sf -40 C) with the change. At 85 C it is below 2 % at 3.0 and 3.3 V and reaches 2.12 % at fs 85 C, 3.6 V (HEAD 2.24 %).

## The aimed cases

Both aimed cases are mended on the schematic without mismatch:

- Event 3 (2 nA, 3.6 to 3.0 V in 10 ms) at sf 85 C settles with 201 cycles and 0.01 %, where HEAD ends dead with kl at 1.83 V (`runs.py recover change,committed sf_hot event3 --jobs 3`). With mismatch seeds 1 to 3 the change settles in all three (at most 0.07 %), and HEAD is dead at seed 3 (`runs.py recover change,committed sf_hot event3 --seeds 1-3 --jobs 3`). At ss 85 C event 3 settles with both (0.05 and 0.07 %).
- At ff 85 C and 20 nA OUTI's THD falls from 2.17 to 1.67 % (`runs.py osc change,committed ff_hot 20n,2n,200n --jobs 3`).

## Findings

| id | failing case | severity | command |
|---|---|---|---|
| CS1 | LVS of osc_core fails. The layout still draws one ZL finger, so netgen finds 182 devices in the layout against 185 in the schematic and the nets zl1 to zl3 unmatched. `signoff run --only lvs` ends SIGNOFF FAIL on lvs, which signoff/pending does not list, so CI will fail. With the schematic at HEAD the same layout matches uniquely. | high | `taskset -c 7 doc/studies/review_ceiling/lvs.sh`, then `make gds && signoff run signoff/osc.toml --only lvs` |
| CS2 | Mismatch at 85 C, 20 nA, 3.3 V. At ff 85 C seed 4 the osc bench finds no oscillation after 60 cycles (f 0 kHz, settle 100 % against row 3's 5 %), where HEAD gives 27.27 kHz and 2.29 %. Over 180 periods the same sample builds up, but with OUTI THD 8.13 % (HEAD 6.95 %), OUTQ 12.67 % (6.99 %) and idd 0.942 uA (0.872 uA). At ff 85 C seed 2 the 60-cycle settle is 7.37 % (HEAD 3.39 %). Over seeds 1 to 6 at ff and sf 85 C, OUTI's THD is higher with the change in 9 of 12 samples, and idd reaches 0.955 uA at sf 85 C seed 4 (HEAD 0.879 uA) against row 5's 1 uA. | medium | `runs.py osc change,committed ff_hot,sf_hot 20n --seeds 1-6 --jobs 3`, then `runs.py recover change,committed ff_hot run_20 --seeds 4 --jobs 3` |
| CS3 | THD at 1 and 2 nA rises at most corners without mismatch, because the off current of the single XZL no longer offsets the servo. At ss 85 C, 1 nA, OUTQ's THD after 180 periods is 5.21 % against 0.85 % at HEAD. On the osc bench at fs 85 C, 1 nA, OUTQ is 6.04 % (HEAD 1.58 %), and at tt, 2 nA, OUTI is 3.05 % (HEAD 2.39 %). No binding row is set at these currents (row 4 is at 20 nA), so no limit is crossed. | low | `runs.py recover change,committed ss_hot run_1 --jobs 3`, and `runs.py osc change,committed tt,ss_cold,ff_hot,sf_cold,fs_hot,ss_hot,sf_hot,ff_cold,fs_cold,ss_hot_3v0,ss_hot_3v6,sf_hot_3v0,sf_hot_3v6,ff_hot_3v0,ff_hot_3v6,fs_hot_3v0,fs_hot_3v6,ss_cold_3v0,ss_cold_3v6,sf_cold_3v0,sf_cold_3v6,ff_cold_3v0,ff_cold_3v6,fs_cold_3v0,fs_cold_3v6 1n,2n,20n,200n --jobs 3` |
| CS4 | Build-up at fs 85 C, 3.6 V, 2 nA is slower. The 60-cycle osc bench settle is 5.79 % against row 3's 5 % (HEAD 4.10 %). Over 180 periods it settles to 0.05 %, so this is the bench's length (review:cycle_count) made worse, and it lies outside the sign-off corners. | low | the osc command of CS3 (row fs_hot_3v6 2n), and `runs.py recover change,committed fs_hot_3v6,fs_hot,ff_hot_3v6 run_2,run_1 --jobs 3` |
| CS5 | The documents still describe the single finger. doc/analysis.rst says that ZL draws 30 pA and raises THD to 2.15 %. RC2 and RC3 of doc/design_review.rst say "None kept", and signoff/pending's review:ceiling_hot and stretch:thd_20n_stretch quote 2.14 and 2.17 % at ff 85 C. The change brings none of the layout, views and documented figures that the issue asks for with a repair. | low | `grep -n "ZL\|ceiling_hot\|2.17" doc/analysis.rst doc/design_review.rst signoff/pending` |

## Cases that did not fail

- The recover bench at the five corners, events 1 to 10: all 50 points settle, at most 0.26 % (sf -40 C, event 8), with 152 to 336 cycles (`taskset -c 4-7 signoff sim signoff/osc.toml recover --schematic --at event=1,2,3,4,5,6,7,8,9,10 --samples 0 -j 3 --out build/review_ceiling_recover`). This covers I_O from 20 to 2 nA in 1 ms and in 1 us, to 5 nA in 1 us, both brown-outs, both fast power-ups and the supply steps.
- Fast falls of I_O in 1 us, the ceiling's own job: 200 to 2 nA and 20 to 2 nA settle at tt, ss -40 C, ff 85 C, sf -40 C, fs 85 C and sf 85 C (at most 0.10 %, 163 to 336 cycles), and HEAD settles at sf 85 C as well (printed to build/studies/review_ceiling/io_change.txt and io_first.txt, `runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot io_200_2,io_20_2 --jobs 3` and `runs.py recover change,committed sf_hot io_200_2,io_20_2 --jobs 3`). 20 to 1 nA settles at ss 85 C and sf 85 C, 3.6 V (`runs.py recover change,committed ss_hot,sf_hot_3v6 event3,run_1,io_20_1 --jobs 3`).
- Plain power-up over 180 periods at 1 and 2 nA settles at fs 85 C (3.3 and 3.6 V) and ff 85 C, 3.6 V, at most 0.08 %.

## What was not run

- The extracted netlist. The layout does not hold the stack (CS1), so nothing after extraction was run. The earlier attempt that stacked both ZN and ZL latched on the extracted netlist at sf -40 C, 20 nA, and whether this stack does the same is open.
- Fast falls of I_O at 3.0 and 3.6 V, at ss 85 C, at ff and fs -40 C and at the other 85 C crossings. That batch was stopped after the five corners above to keep to the time allowed, so falls from 200 nA at 85 C and 3.0 V are not covered.
- Mismatch beyond seeds 1 to 6 at ff and sf 85 C, 20 nA, and seeds 1 to 3 of event 3 at sf 85 C. No mismatch run covers the fast falls of I_O, the brown-outs or tt, and the project's 30-sample rows were not rerun.
- Runs with half the time step or with gear integration. The DRC, LEF and fault checks of signoff were not run.
