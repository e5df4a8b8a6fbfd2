# Review of the F-cell bias change in osc_core

We reviewed the change to `f_lp` in cells/osc_core.spice: no cascode over M5, denser vg and nco stacks (XBG 8 to 4 fingers, XBGR 8 to 1, XBO and XBOR 2 to 1) and XTO at 34 fingers. The baseline is the cell of commit 3cd202e. While we worked, the change was committed as fc62a64, and the cell at HEAD (ec29d69) is byte-identical to the one we simulated, so every finding applies to HEAD.

Every run is a schematic run in ngspice 45 with the sky130A models, one thread per run, at most three of our runs at a time, fixed seeds (tt_mm seeds 1 to 30 through `signoff sim --samples 30`). The review edited no project file. Its scripts are in doc/studies/review_f_bias, and every command below runs from that folder. `./run_all.sh` repeats the whole review in about 75 minutes. The scripts were run in a scratch folder and moved there afterwards with only their paths changed; they have not been run again from the new place.

## Summary

The claim holds on the schematic. Every corner starts and settles at 2 nA, and every binding row is met at the five corners (freq 33.6 to 68.2 kHz, settle at most 0.31 %, THD at most 3.91 %, idd at most 0.887 uA, tune slope 0.993 to 1.016, supply pushing at most 0.17 %). The mismatch rows fail as before (12, 11 and 35 of 49 values outside, against 12, 11 and 36 of 50).

No binding row fails, so we have no high findings. The change does cost margin in several places:

- the extra tail finger raises G_eff and THD everywhere
- the output current now follows the voltage of a1
- the F cell's systematic offset spreads further across corners
- the vgg stack runs out of headroom at the cold corners at 3.0 V
- the frequency margin at ss_cold shrinks to 1.8 kHz

## Findings

| ID | Failing case (command, figure) | Severity | Suggested fix |
|---|---|---|---|
| F1 | **G_eff and THD raised by XTO 34.** `python3 variants.py ss -40 3.0 2e-7`: THD of OUTI 4.92 % at ss -40 C, 3.0 V, 200 nA, against 4.07 % before the change. With only the tail put back to 33 it is 4.04 %, and the old cell with 34 fingers gives 4.93 %. At 2.9 V it reaches 4.99 % (`python3 margin_low_supply.py`). `python3 variants.py sf -40 3.6 1e-9 old,old_to34,new_to33,new`: 4.78 % at sf -40 C, 3.6 V, 1 nA (4.05 % before). The binding points all rise except sf_cold (`./sim_all.sh`, runs/sim_new_osc.txt and runs/sim_old_osc.txt): tt 2.33 to 2.82 %, ss_cold 3.02 to 3.40 %, ff_hot 1.12 to 2.35 %, fs_hot 1.04 to 2.19 %, sf_cold 3.91 to 3.91 %. The stretch row thd_20n_stretch now has 7 of 10 values above 2 % (4 before). `cd new && python3 -m analysis.osc_core --g-start`: G_eff 1.046 to 1.283, with 1.236 at sf_cold 20 nA and 1.283 at sf_cold 200 nA. | medium | The finger cannot simply go back. With the cascode restored and 33 fingers, ff_hot and fs_hot do not start at 2 nA (`variants/cascode_to33`, runs/sim_cascode_to33_osc.txt). Without the cascode and with 33 fingers, both start, but fs_hot settles only to 0.98 % (out/variants.txt). The extra finger buys 1.5 fingers of start margin at the hot corners at 2 nA (threshold 32.5) and costs THD at every other point. We suggest finding and removing the hot, low-current G loss instead of raising G everywhere. Until then, THD should be characterised at 3.0 V, 200 nA at the cold corners and at 1 nA sf_cold, where it now sits 0.08 and 0.22 points under 5 %. |
| F2 | **Output current follows a1.** M5 now drains a1 directly. Over the last 10 cycles its V_DS falls to 94.8 mV (3.66 U_T) at tt 20 nA, against 118.7 mV under the old cascode. It falls to 55.8 mV (2.77 U_T, 5 mV above vdsat) at sf -40 C, 3.3 V, 200 nA and to 57.5 mV at sf -40 C, 3.0 V, 20 nA (`./headroom_batch.sh`, out/hr_new_*). In the F cell alone with OUT forced (`./outdep_batch.sh`, out/outdep_new.txt), I(OUT) at x = 0 changes by 1.41 % over the a1 swing of tt 20 nA (0.604 to 0.644 V). It changes by 2.46 % at sf_cold 200 nA and 0.5 to 2.2 % at the other points. G at the mean a1 is 0.6 to 1.8 % below G with OUT at 1.0 V. The F balance point x0 moves by 0.0071 over tt's a1 swing, against 0.0002 in the old cell (`./offset_batch.sh`, `python3 offset.py old tt 27 3.3 2e-8 0.604,0.626,0.644,1.0`). The supply has no part in it. At ff_hot 2 nA the a1 range is the same within 1 mV at 3.0, 3.3 and 3.6 V, and I(OUT) at x = 0 differs by 0.4 % between 3.3 and 3.6 V. | low | No row fails. The cascode is kept out for the hot corners' headroom (F1 shows why it cannot simply return), so we suggest stating the dependence in the cell note and counting the 0.6 to 1.8 % G loss and the a1-dependent x0 in the G_eff and x0 budgets. |
| F3 | **F offset spreads across the corners.** `./offset_batch.sh` and `./offset_old_batch.sh`, with x0 taken at the mean a1 of each point: fs_hot 2 nA gives -0.055 against -0.003 before the change. The spread over the corners is -0.055 (fs_hot 2 nA) to +0.027 (sf_cold 200 nA), against -0.027 to +0.021 before, and the x0 budget is 0.02. `python3 fcell_op.py new fs 85 3.3 2e-9 0.44`: the tails TA and TB carry 2.048 I_O against 1.994 I_O from the feeds PF1 and PF2. M2 and M4 then carry 1.054 and 1.105 I_O against 0.995 and 0.941 for M1 and M3. The cause is the denser vg stack. With the old stacks x0 is +0.005 (`python3 offset.py new_old_stacks fs 85 3.3 2e-9 0.440,1.0`), and with the cascode restored it is -0.065. Raising NZ's drain to its gate removed an nfet ratio error that used to cancel the pfet feed's ratio error (PF1 at 0.276 V against PN at 0.330 V). | low | No row fails (THD 0.80 / 1.16 % at fs_hot 2 nA). The tail and feed ratio should be matched at the corner extremes. Making the feed cascodes PF1C and PF2C 4 fingers only shifts every corner by +0.02 to +0.04 and leaves the spread (out/offset_feed_cascode4.txt), so the pfet feed and the nfet tails need the same drain conditions. The systematic x0 should be added to doc/analysis.rst beside sigma(x0). |
| F4 | **The vgg stack runs out of headroom at the cold corners, and two comments are wrong.** `python3 headroom.py new ss -40 3.0 2e-7 --cap low --all`: XPGC has 0.1 mV across it, XPG 11 mV, and I(PG) is 29.9 nA against I_O/2 = 100 nA (72 nA before the change). vgg is 2.989 V on a 3.0 V supply. XPOC is down to 43 mV (106 mV before). XPGC sits at 0 to 0.7 mV at every cold point run and at tt 3.0 V, 200 nA. At ss -40 C, 3.0 V, 20 nA, PG gives 8.4 nA of 10 nA. With vg lowered, XNZC leaves triode at ss -40 C, 3.0 V, 200 nA (V_DS 85.7 mV, 50 mV above vdsat), and XNTC reaches the triode edge (34.8 mV, 1.4 mV below vdsat). That contradicts the new comment "NZC and NTC sit in triode" and the "at every corner" of doc/studies/hot_start. "Gate bias stacks, I_O/2 each" fails at the same point. The loop does not mind: it runs at 2.7 V (`python3 margin_low_supply.py`). | low | Give the two lower diodes of the vg stack (BG, BGR) their own I_O/2 pfet source, so that only vgg, which drives MC4 alone, can run out of headroom. Otherwise limit both comments to what holds, for example triode "above 3.0 V at -40 C and 200 nA". This is the situation RL5 (stacked nfet gate against a two-high pfet stack in 3.0 V) describes, and it is now tighter. |
| F5 | **Frequency margin at ss_cold.** `./sim_all.sh`: freq_20n at ss_cold is 68.20 kHz (68.22 kHz at 3.6 V in runs/sim_new_osc_vdd.txt), 1.78 kHz (2.5 %) under 70 kHz. Before the change it was 67.40 kHz. With the cascode restored and the rest of the change kept it is 67.25 kHz (`python3 variants.py ss -40 3.3 2e-8`), so the cascode removal adds 0.95 kHz. | low | Keep the margin in view when k is set again on the extracted netlist (DR3). Extraction should lower f at ss_cold, but the schematic margin is now 2.5 %. |
| F6 | **Stretch point at 1 nA.** fs_hot at 1 nA does not start at 3.0, 3.3 or 3.6 V (runs/sim_new_osc.txt and runs/sim_new_osc_vdd.txt). ff_hot at 1 nA and 3.6 V settles only to 2.59 %. `python3 headroom.py new ff 85 3.0 1e-9 --cap high --all`: TO falls to 91 mV (2.94 U_T), TB to 121 mV and NT to 68 mV (2.2 U_T), so the comment's "4 U_T or more" holds at 2 nA only. At fs_hot 1 nA every tail has 6.6 U_T or more (`python3 headroom.py new fs 85 3.0 1e-9 --cap high --all`), so there the cause is not tail headroom. | low | Stretch row only (settle_1n now misses at fs_hot alone, against tt, ff_hot and fs_hot before). Name 2 nA as the lower limit of the 4 U_T comment. The fs_hot 1 nA cause is still open. |

## Checked and found clean

- **Start-up.** We tried five power-up variants at eight points (`./startup_batch.sh`, `python3 startup.py new ff 85 3.3 2e-9`): the bench ramp, a 40-period ramp with 160 cycles, I_O arriving after VDD, I_O present before VDD, and a 1 us ramp. The points were ff_hot and fs_hot 2 nA at 3.0 and 3.3 V, ss and sf -40 C 200 nA at 3.0 V, tt 20 nA, and ss_cold and sf_cold 20 nA. Every run settles to the same f within 0.01 % and reaches 90 % of its final swing by cycle 11 at the latest.
- **Supply.** At 3.0 and 3.6 V, every corner at 2, 20 and 200 nA starts and settles within 0.38 % (`signoff sim ... osc --at vdd=3.0,3.6`). Supply pushing is at most 0.17 % (0.170 % before).
- **Headroom at the hot corners, 2 nA, 3.0 to 3.6 V.** Over the cycle TA, TB, TO, M5 and M6 stay at 4.13 U_T or more at ff_hot and 4.69 U_T or more at fs_hot. a1 sits at 0.308 to 0.339 V at ff_hot, which matches the comment's 0.33 V. With the cascode restored at ff_hot 2 nA, M5 drops to 2.95 U_T and C5 to 1.7 U_T (out/hr_new_cascode_ff_85_3.3_2e-9.txt), so the reason given for removing it holds. NT at 3.5 U_T is its own V_GS, and XPZC at 2.8 to 3.4 U_T is as before the change.
- **Headroom at the cold corners, 200 nA.** TA, TB and TO have 0.6 V or more at 3.0 and 3.3 V. M5 is covered in F2.
- **XNTC** sits in deep triode (3 to 6 mV) at every point run except ss -40 C, 3.0 V, 200 nA (35 mV, F4). The ripple of the TO current, which follows nt, is ±2.5 to 3.9 %, against ±2.4 to 3.2 % before the change.
- **nco and o6.** The mean of o6 lies 12 to 35 mV below the mean of a1 at every point run, as the comment says.
- **The F comment G = 34/32.** I(TO)/(2 I_O) is 1.047 to 1.080 in the F cell alone from 2 to 200 nA, and 1.133 at ff_hot 1 nA.
- **Mismatch.** At tt, 20 nA, seeds 1 to 30, 19 samples start against 20 before. Only sample 24 changes state, and it was at 26.6 kHz, already failing (out/mc_compare.txt).
- **Faults.** Both patches apply to the new cell. g_below_one fails settle at all 15 points and thd_20n at all 5, so its settle entry now catches. half_capacitor gives 84.7 kHz at ss_cold and 80.2 kHz at sf_cold (`./faults.sh`).
- **Tests.** tests/test_osc_core.py and tests/test_f_cell.py pass on the new tree (70 tests).

## Not run

- No extracted netlist and no junction estimate. F1 and F5 margins are schematic figures.
- No G-start search on the old cell. The old thresholds quoted in this note come from doc/analysis.rst at 3cd202e.
- Mismatch only at tt and 20 nA. There were no mismatch runs at the hot corners at 2 nA, where the start margin is 1.5 fingers.
- Temperatures other than the five corners (for example ff at 27 C or ss at 85 C), and I_O between the bench points.
- No in-loop lag measurement (`--lags`) and no supply-step transient.
- The old cell's output-current sweep was run at tt only (it needs about 10 minutes a point), and its balance point at four corners.
- The mechanism behind fs_hot not starting at 1 nA.

## Scripts

| script | does |
|---|---|
| setup.sh | the new (ec29d69) and old (3cd202e) trees from git archive |
| sim_all.sh | `signoff sim` of osc, tune and supply at the five corners on both trees |
| review.py | decks, transient probes and operating-point parsing shared by the others |
| headroom.py, headroom_batch.sh | V_DS minimum, mean and maximum over the last 10 cycles, margin to vdsat, node ranges |
| fout.py, outdep.py, outdep_batch.sh | the F cell alone with OUT forced, I(OUT) and G over the a1 range |
| offset.py, offset_batch.sh, offset_old_batch.sh | the F balance point x0 with OUT held at the a1 voltages |
| fcell_op.py | currents and V_DS of M1 to M6, the tails and the feeds in the F cell alone |
| variants.py, make_variants.py | the osc bench on the cell with one part of the change undone |
| startup.py, startup_batch.sh | power-up variants |
| margin_low_supply.py | ss -40 C, 200 nA from 3.0 down to 2.7 V |
| mc_compare.py | per-sample comparison of the tt mismatch runs |
| faults.sh | the two planted faults on copies of the new tree |
| run_all.sh | all of the above in order |

The new tree was first taken from the working tree with rsync. setup.sh takes it from ec29d69, whose cell is the same file.
