# Review of the recover change in osc_core

The change adds three parts to osc_core so that row 3 holds again after the supply or I_O moves while the block runs:

- a gain floor (XLC, XLS1 to XLS4, XLP, XLL), in which a replica of XGE is compared with I_O/8 and a follower pulls gc down through an I_O/2 limit once the replica falls below it,
- a ceiling on z (XZY, XZR, XZH, XZM, XZN, XZL), which sinks the excess from z once I(z) passes 2 I_O,
- a return of the a1 catch current into b1 (XKA1's drain on kap, mirrored into b1 by XKAP and XKAM).

We read the diff of cells/osc_core.spice as given and the testbench benches/recover.sp with benches/recover_post.py, and ran the schematic of the working tree at the time, which is that of commit c709e9b (before KAL and the stacked ZN and ZL were tried). The rerun commands below now load the committed schematic. Every run is a schematic run in ngspice 45 with the sky130A models in the deck form of doc/studies/regulated_build/runs.py, `ngbehavior=hsa`, one thread per run and at most three of our runs at a time. Run folders are under build/studies/review_recover. Every command runs from the project root.

- `doc/studies/review_recover/runs.py VARIANTS CORNERS CASES [--seeds A-B]` builds one deck per combination and prints the figures of benches/recover_post.py (cycles after the event, settle_pct, idd_ua) with the frequency, final swing over I_O and THD of OUTI, and the ranges of gc, z, kl, b1 and kap over the last tenth of the record. Cases `event1` to `event5` are the bench's own events. `step_A_B` moves I_O from A to B nA in 10 us at the nominal supply after 60 periods, `brownout_N` takes supply and I_O to 0 in 1 us for 20 us and back in 1 us, `late_N` ramps I_O in 1 us 25 periods after the supply, and `run_N` is a plain 2-period power-up of 180 periods. Every case ends 240 periods after the event (180 for `run_N`).
- Variants are `change` (working tree), `before` (the three parts removed and XKA1's drain back on VDD), and `no_floor`, `no_ceiling`, `no_return`, each with one part removed.
- `doc/studies/review_recover/osc_check.py VARIANTS CORNERS CURRENTS` runs benches/osc.sp unchanged (60 cycles) and prints benches/osc_post.py's figures, THD of OUTI and then OUTQ.
- `doc/studies/review_recover/trace.py FOLDER [COUNT]` prints the supply, I_O, the OUTI swing and every probed node at evenly spaced times of one run.

Corners beyond the five use the same model sets at another temperature or supply: `sf_hot` is sf at 85 C and 3.3 V, `sf_hot_3v0` sf at 85 C and 3.0 V, `ss_hot` ss at 85 C and 3.3 V, and `ff_cold_3v0`, `fs_cold_3v0`, `ss_hot_3v6`, `sf_hot_3v6` follow the same pattern. Note that events 1 to 3 of the bench start at vdd+0.3, so at the 3.6 V corners they start at 3.9 V. Those runs are outside the supply range and are not used for any finding.

## Normal running

On the five corners at 20 nA (`python3 doc/studies/review_recover/runs.py change,before tt,ss_cold,ff_hot,sf_cold,fs_hot run_20`) the change moves f by at most 0.5 % and settle_pct stays at or below 0.20 %. The new parts cost 4.9 to 13.8 nA of supply current at 20 nA, and the worst total is 0.876 uA (sf -40 C), below the 1 uA of row 5.

| corner | idd before (uA) | idd change (uA) | f before (kHz) | f change (kHz) |
|---|---|---|---|---|
| tt | 0.8541 | 0.8679 | 42.791 | 42.751 |
| ss -40 C | 0.8558 | 0.8680 | 61.681 | 61.622 |
| ff 85 C | 0.8587 | 0.8636 | 31.733 | 31.581 |
| sf -40 C | 0.8625 | 0.8763 | 61.237 | 61.189 |
| fs 85 C | 0.8521 | 0.8638 | 32.003 | 31.946 |

At sf 85 C the change repairs events 1, 2, 4 and 5, which the schematic before the change does not survive (`python3 doc/studies/review_recover/runs.py change,before sf_hot event1,event2,event3,event4,event5`: before, every event ends with settle_pct 100). At ss 85 C all five events settle (settle_pct 0.05 to 0.12). Events 4 and 5 also settle at ss 85 C and sf 85 C at 3.6 V, and at ff and fs -40 C at 3.0 V (`python3 doc/studies/review_recover/runs.py change ss_hot_3v6,sf_hot_3v6,ff_cold_3v0,fs_cold_3v0 event4,event5`). A brown-out at 20 nA, I_O arriving 25 periods after the supply at 2 nA and a step of I_O from 2 to 20 nA in 10 us all settle at tt, ff 85 C and sf 85 C (`python3 doc/studies/review_recover/runs.py change tt,ff_hot,sf_hot step_2_20,step_20_1,brownout_20,late_2`).

## Findings

| ID | Finding | Severity |
|---|---|---|
| RC1 | A fall of I_O from 20 to 2 nA in 10 us at tt leaves the block dead with a state winding up and 59 uA of supply current, and the catch return causes it | high |
| RC2 | Event 3 at sf 85 C ends dead, and the z ceiling is what holds it there | high |
| RC3 | The z ceiling sinks current from z in normal running at 85 C, which raises THD and lowers f (THD 2.14 % at ff 85 C and 20 nA) | medium |
| RC4 | A fall of I_O from 20 to 1 nA in 10 us at tt ends in the same wind-up (151 uA), which the catch return causes | medium |

## RC1 Fast fall of I_O at tt (high)

The bench moves I_O from 20 to 2 nA over 1 ms (event 4), and the change passes that. The same fall in 10 us, which a current DAC will make, does not recover at tt and 3.3 V:

| variant | cycles | settle_pct | idd (uA) | z (V) |
|---|---|---|---|---|
| change | 7863 | 100 | 59.33 | 0.463 |
| no_return | 234 | 0.00 | 0.0918 | 0.436 to 0.437 |
| no_floor | 87 | 100 | 57.25 | 0.462 |
| no_ceiling | 0 | 100 | 90.98 | 0.834 to 0.861 |
| before | 0 | 100 | 9.554 | 0.809 to 0.836 |

With the change, z stays at 0.463 V (the normal 2 nA value is 0.436 V), but a1 is held near 0 V by its catch and the x2 state voltage keeps rising, from 0.72 V at 4.7 ms to 1.37 V at 56 ms of the record (the event is at 1.4 ms), so the supply current grows with it. The 7863 "cycles" are crossings of a relaxation on OUTI of 0.2 to 1.6 nA peak to peak, not an oscillation that passes the bench's criterion. The comment on XKAP and XKAM names this wind-up of x and y as what the return prevents, yet with only the return removed (XKA1's drain back on VDD) the same step settles, at 4.339 kHz and THD 2.34 %, exactly as a plain 2 nA power-up. The floor and the ceiling recover the block here, and the return is what keeps it wound up. The schematic before the change is dead in this case too, with 9.6 uA. The requirement states that limiting how fast I_O may move is no repair, so event 4 passing at 1 ms does not cover the case.

```
python3 doc/studies/review_recover/runs.py change,before,no_return,no_ceiling,no_floor tt step_20_2
python3 doc/studies/review_recover/trace.py build/studies/review_recover/change/tt_step_20_2_0 12
```

## RC2 Event 3 at sf 85 C (high)

Event 3 (2 nA, supply from 3.6 to 3.0 V in 10 ms) runs normally before the event at sf 85 C (OUTI 1.2 to 1.6 nA peak to peak), stops during the supply ramp, and never restarts:

| variant | cycles | settle_pct | gc (V) | z (V) | kl (V) |
|---|---|---|---|---|---|
| change | 0 | 100 | 2.446 | 0.191 | 1.830 |
| no_floor | 0 | 100 | 2.944 | 0.187 | |
| no_ceiling | 189 | 0.07 | 2.391 to 2.396 | 0.211 to 0.213 | 2.981 to 2.983 |
| no_return | 0 | 100 | 2.446 | 0.191 | 1.830 |
| before | 0 | 100 | 2.780 | 0.229 | |

Without the ceiling the oscillation also dies during the ramp, and the floor (kl falling to 2.03 V) restarts it. With the ceiling, z is held about 20 mV lower and the floor stalls at its own threshold. kl sits at 1.83 V, between the rails, and lp stays at 1 mV, so XLP carries almost no current into XLL and gc is not pulled down further. The floor senses I(XGE) through XLC, and kl between the rails shows that XLC just balances the I_O/8 of the LS stack. The floor therefore holds I(XGE) at its threshold, while gd stays at 0.027 V against 0.050 V in the running no_ceiling case, and G stays too low to start. The five named corners do not cover sf at 85 C, but the temperature and supply are both inside the ranges of the corner table.

```
python3 doc/studies/review_recover/runs.py change,no_floor,no_ceiling,no_return sf_hot event3
python3 doc/studies/review_recover/runs.py before sf_hot event3
python3 doc/studies/review_recover/trace.py build/studies/review_recover/change/sf_hot_event3_0 26
```

## RC3 z ceiling active in normal running (medium)

The comment on the ceiling says it acts once I(z) passes 2 I_O. In normal running zh sits only 22 to 30 mV below VDD (30 mV at ff 85 C and 20 nA, 22 mV at sf 85 C, 3.0 V and 2 nA), so XZH and XZM are not fully off and XZL sinks a small current from z. Any current into z acts as an offset of the servo, which then settles with a nonzero mean of F. At sf 85 C and 2 nA z is held 18 mV lower than before the change. With the ceiling removed the figures return to those of the schematic before the change.

ff 85 C, 20 nA, benches/osc.sp unchanged:

| variant | f (kHz) | THD OUTI (%) | THD OUTQ (%) |
|---|---|---|---|
| change | 31.58 | 2.143 | 1.252 |
| before | 31.73 | 1.528 | 0.9624 |
| no_ceiling | 31.72 | 1.506 | 0.9676 |

The stretch row of THD at most 2 % held at ff 85 C before the change and fails after it.

sf 85 C, 2 nA, power-up at 3.0 V:

| variant | f (kHz) | swing over I_O | THD OUTI (%) | z (V) |
|---|---|---|---|---|
| change | 3.570 | 0.550 | 15.63 | 0.194 |
| before | 3.809 | 0.640 | 3.61 | 0.212 |

ff 85 C, one of the five corners, shows the same at 2 nA (power-up, 180 periods):

| variant | f (kHz) | THD OUTI (%) | z (V) |
|---|---|---|---|
| change | 3.037 | 7.98 | 0.243 to 0.244 |
| before | 3.168 | 4.30 | 0.254 to 0.256 |
| no_ceiling | 3.169 | 4.25 | 0.254 to 0.256 |

The same 16 % THD appears at sf 85 C and 3.3 V after events 4 and 5 (16.03 %) and at 3.6 V after a power-up (16.41 % against 4.13 % before). Row 4 is set at 20 nA only, so no binding row fails at 2 nA, but the drop of f at 2 nA (4.1 % at ff 85 C, 6.3 % at sf 85 C) raises the 2 to 200 nA slope of row 2 by up to about 0.014.

```
python3 doc/studies/review_recover/osc_check.py change,before,no_ceiling ff_hot 20n
python3 doc/studies/review_recover/runs.py no_floor,no_ceiling,no_return ff_hot run_20
python3 doc/studies/review_recover/runs.py change,before sf_hot_3v0,sf_hot_3v6 run_2
python3 doc/studies/review_recover/runs.py change,before,no_ceiling ff_hot run_2
```

## RC4 Catch return locks a fall of I_O to 1 nA at tt (medium)

I_O from 20 to 1 nA in 10 us at tt ends as in RC1: z stays at 0.423 V, a1 is caught near 0 V and x2 rises from 0.68 V at 5.5 ms to 1.77 V at 110 ms of the record. With only the catch return removed (XKAP and XKAM out, XKA1's drain on VDD) the same step settles, so the return is what holds the block in the wind-up here.

| variant | cycles | settle_pct | idd (uA) | f (kHz) | z (V) |
|---|---|---|---|---|---|
| change | 128 | 100 | 151.3 | | 0.423 |
| no_return | 238 | 0.00 | 0.0492 | 2.202 | 0.398 to 0.399 |
| no_floor | 139 | 100 | 152.5 | | 0.423 |
| no_ceiling | 0 | 100 | 279.3 | | 1.034 to 1.079 |
| before | 0 | 100 | 300.7 | | 1.024 to 1.070 |

The step settles with the change at ff 85 C (THD 13.9 %) and sf 85 C (THD 30.2 %). 1 nA is below the control range and only a stretch row asks for oscillation there, but the part that was added against the wind-up of x and y is what produces it in this case, and a supply current above 150 uA from a block of 1 uA is a hazard of its own.

```
python3 doc/studies/review_recover/runs.py change,before,no_ceiling,no_floor,no_return tt step_20_1
python3 doc/studies/review_recover/runs.py change ff_hot,sf_hot step_20_1
python3 doc/studies/review_recover/trace.py build/studies/review_recover/change/tt_step_20_1_0 20
```

## Not run

- The five events at the five named corners were not rerun. We ran them at ss 85 C and sf 85 C, and events 4 and 5 at the 3.0 and 3.6 V corners listed above.
- Mismatch was not covered. The run over 12 seeds at tt was stopped after seeds 1 and 2 of the change (f 36.94 and 33.47 kHz, THD 3.10 and 12.04 %) to make room for the variant runs of RC1, and no seed of the schematic before the change was run to compare with, so these two figures carry no finding.
- Steps of I_O from 20 to 200 nA, a brown-out at 2 nA, I_O arriving late at 20 nA, and RC1's case at corners other than tt were not run.
- Rows 2 and 6 were not measured directly. The slope remark in RC3 is computed from the 2 nA frequencies alone.
- The extracted netlist was not run, and the dummy counts of the diff were not checked against the layout.
