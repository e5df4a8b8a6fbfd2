Design review
=============

Each finding below keeps its failing case, its severity, the fix taken into
the design and the test or run that covers it. A finding whose part does not
exist yet says "not built yet", and its part stands in signoff/pending.

- DR1 to DR8 come from the design review of the plan, which had only the
  requirements, the plan and the locked specification as input.
- R1 to R3 come from a second reading of the plan and the specification,
  which was not simulated. They were checked with the shortest simulation
  that could show them (doc/studies/mismatch_lag.rst,
  ``python3 doc/studies/mismatch_lag.py``).
- R4 to R10 come from a review of the integrator change (the pfet loops, the
  capacitor to VDD and the uncascoded sources), given only the requirements
  and the change. It ran after the change had been committed. Its findings
  and method are in doc/reviews/integrator_change.md.
- R11 to R14 come from the F-cell analysis itself (doc/analysis/f_cell.rst).
  The first F cell has not had a separate review.
- RL1 to RL5 come from the review of the revised plan (the low-pass
  reference, the damping copy and both integrators lossless).
- F1 to F6 come from the review of the F-cell bias change (no cascode over
  M5, denser vg and nco stacks, G_F = 34/32), given only the requirements
  and the change. It ran after the change had been committed. Its report
  is doc/reviews/f_bias_change.md and its scripts are in
  doc/studies/review_f_bias.
- AR1 to AR5 come from the review of the amplitude loop in the plan, which
  had only the requirements and the plan. The rows give what the regulated
  osc_core as built does about each.
- B5 to B9 were found while the regulated loop was built at transistor
  level, in the runs that the rows name.
- AL1 to AL6 come from the review of the amplitude loop change (the
  regulated schematic, its bench figures and its layout), given only the
  requirements and the change. It ran after the schematic had been
  committed (commit 9d03962) and before the pending list was rewritten. Its
  report is doc/reviews/amp_loop_change.md and its scripts are in
  doc/studies/review_amp_loop. It simulated the schematic only.
- L1 to L6 come from the review of the osc_core layout change (eis::assemble,
  the merged extracted netlist and the block faults), given only the
  requirements and the change, before it was committed. Its report is
  doc/reviews/layout_change.md and its scripts are in
  doc/studies/review_layout. B1 to B4 were found while the layout was built.
- RS1 and RS2 were found by running the block through supply and I_O
  steps, brown-outs and late I_O (benches/recover.sp).
- LC1 to LC7 come from the review of the catch sink on x1, given only the
  requirements and the change, before it was committed and before the KW
  stack, the I_O limit of KAL and the x2 ceiling were added. Its report is
  doc/reviews/latch_change.md and its scripts are in
  doc/studies/review_latch. It simulated the schematic only. The rows give
  the reruns of its commands on the committed schematic.
- LC2-1 to LC2-3 come from the review of the catch sink with the KW stack
  and the x2 ceiling, given only the requirements and the change, before it
  was committed and before KAL was raised from I_O/2 to I_O. Its report is
  doc/reviews/latch_change2.md and its script is
  doc/studies/review_latch2/runs.py. It simulated the schematic only. The
  rows give the reruns on the committed schematic with
  doc/studies/review_latch/runs.py.
- RC1 to RC4 come from the review of the guard change (gain floor, z
  ceiling, catch return), given only the requirements and the change, before
  the limit KAL and the ZL stack were added. Its report is
  doc/reviews/recover_change.md and its scripts are in
  doc/studies/review_recover. It simulated the schematic only. The rows give
  the reruns of its commands on the committed schematic.
- CS1 to CS5 come from the review of the ZL stack on z, given only the
  requirements and the change of the schematic, before it was committed.
  Its report is doc/reviews/ceiling_stack.md and its scripts are in
  doc/studies/review_ceiling. It simulated the schematic only. The variant
  single, added to its script afterwards, keeps the stack's device list with
  one finger on z, so a mismatch seed draws the same in both.
- V1 to V9 come from the review of osc_core (doc/reviews/osc_core.md), given
  only the requirements and the change. Its scripts are in
  doc/studies/review_osc_core. It reviewed the first osc_core schematic
  (commit b821b14); the fixes since then are noted in the rows, with the
  run on the present schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Equation (6) gives THD of the lossy output of 2.4 % at G = 1.10, 4.5 % at 1.20 and 6.4 % at 1.30. A G aimed at 1.15 to 1.3 fails thd_20n above G of about 1.23, and the worst of 30 samples at sigma(G) = 3 % reaches 4.9 %.
     - high
     - Effective G aimed at 1.09 to 1.13, F cell sized for sigma(G) of at most 1.5 %, THD held on both outputs, A² ≈ 4(G - 1)/(3G) used for sizing.
     - tests/test_eq6.py (THD at G = 1.10 and 1.20, a G on each side of 5 %, amplitude at 1.05) and doc/analysis/eq6.rst (``python3 -m analysis.eq6 --table gain``: 5 % at G = 1.2253, 2 % at 1.0838). The osc bench and rows thd_20n and thd_20n_mc are not built yet.
   * - DR2
     - Every signal node adds lag that does not scale with I_O. At 0.3 rad in the loop, G = 1.1 gives 5.1 % THD, f drops 5 % and G = 0.9 still oscillates, so a G fault near 1 passes.
     - high
     - Total loop lag held to 0.1 rad at f_osc, small signal-path gates, start-up threshold of G found by a transistor-level sweep of the F-cell ratio. R1 shows that the lag and matching budgets conflict and must be set together.
     - The lag model of equation (6) in tests/test_eq6.py and doc/analysis/eq6.rst (``--table lag``, ``--table threshold``): 0.3 rad inside the integrator loop gives 5.3 % THD at G = 1.1 and a start threshold of 0.85. The lag per mirror against area is in doc/studies/mismatch_lag.rst. The ac phase check per node and the transistor-level F-ratio sweep are not built yet.
   * - DR3
     - With k = 1.55 from equation (8), n = 2.21, the MiM corners and one gate of wiring on the node, ff_hot and fs_hot fall to 29.3 to 30.5 kHz and fail freq_20n.
     - high
     - k chosen as a unit ratio from the extracted netlist at tt, centred between the ss_cold maximum and the ff_hot minimum, and rechecked at both.
     - Not built yet (osc bench at ff_hot, fs_hot and ss_cold on the extracted netlist).
   * - DR4
     - A ring decaying at G = 0.98 still has zero crossings and 1.5 % THD over its last 10 cycles, so the G fault passes thd_20n. At f = 0 a slope or a supply change is not finite.
     - high
     - Oscillation only when each of the last 10 cycles has at least 5 % of I_O peak to peak and the last is at least 0.95 of the first; otherwise f_khz = 0, settle_pct = 100, thd_pct = 100, slope = 0, df_pct = 100. The G fault is sized to an effective G of at most 0.8.
     - tests/test_osc_post.py, tests/test_tune_post.py and tests/test_supply_post.py on synthetic rings (a dead point gives slope 0 on both of its segments, a dead supply run gives df_pct = 100). The G fault (tests/faults/g_below_one.patch, XTO at 20 of 32 fingers against a start threshold of 26.5 or more) is caught by thd_20n and by settle at every corner (100 %) in ``signoff run signoff/osc.toml``.
   * - DR5
     - signoff judges an analog cell's port order only when the cell gives ports, so a swap on the .subckt line passes. Netgen merges parallel W before its 1 % test, so one finger of four moved by 1.25 % passes.
     - high
     - osc_core gives ports = "VDD VSS IO OUTI OUTQ"; the W patch moves one loop device's merged W by 1.5 %.
     - The W fault is planted on the integrator's loop transistor PB in osc_core (tests/faults/loop_w_past_tolerance.patch, merged W from 32 to 32.48 um) and the port swap on osc_core's .subckt line (tests/faults/ports_swapped.patch). Both are caught by signoff's lvs in every ``signoff run`` (the swap by osc_core/port_order). ``make lvs`` alone does not see the swap, because netgen matches pins by name.
   * - DR6
     - An uncascoded 8/2 pfet_g5v0d10v5 source changes 8 % over a 0.6 V drain step at tt and 11.7 % at ss_cold, which fails supply_pushing.
     - high
     - Every pfet current output that sets a bias or a signal is cascoded.
     - The integrators cascode every nfet sink but leave three pfet sources (XSRC, XCHG, XQ) uncascoded, because their drains sit one V_SG below VDD at every supply. Their tau moves 0.12 % and their gain 0.3 % from 3.0 to 3.6 V (doc/analysis/eq8.rst, ``--table supply``), and a closed-loop bench with an ideal F moved f by 0.35 % at tt (R4 to R10 review). In osc_core every pfet source has a cascode. The supply bench on its schematic moves f by +0.12 % at ss_cold, +0.05 % at sf_cold and +0.17 % at most at any of the five corners (``signoff run signoff/osc.toml``, supply_pushing/schematic).
   * - DR7
     - A 4/4 nfet gives a top-segment slope of 0.89 at ss_cold and a 16/4 pfet 0.90 at sf_cold, which fails tune_slope.
     - medium
     - Unit finger chosen from n(I) sweeps from 3 to 620 nA at five corners and three temperatures.
     - doc/unit_finger.rst (``python3 doc/unit_finger_sweep.py --choose --dibl 0.5``: nfet 4/1 and pfet 8/1 x4, worst segment 0.962 and 0.966) and tests/test_unit_finger.py. The integrator's slope predicted from n(I) is 0.974 to 0.986 per corner (doc/analysis/eq8.rst, ``python3 -m analysis.eq8 --table freq``). The tune bench on osc_core gives 0.993 to 1.016 on every segment at the five corners (``signoff run signoff/osc.toml``, tune_slope/schematic). At tt it lies within 0.02 of equation (8) with n(I) (``python3 -m analysis.tune_slope``, tests/test_tune_slope.py).
   * - DR8
     - From a 1e-6 disturbance G = 1.05 needs 54 cycles to settle within 5 %, against 26 at G = 1.15. A cycle count set at the nominal G fails settle_20n_mc.
     - medium
     - Cycle count set from the lowest G of the mismatch spread; the bench reports its cycle count.
     - tests/test_eq6.py (cycle counts at G = 1.05 and 1.15: 53 and 24 from the first rising crossing, 54 and 25 with the part cycle before it). The osc bench, its cycle count and settle_20n_mc are not built yet.
   * - R1
     - Matching for sigma(G) of 1.5 % needs about 256 um² per device, where one nfet mirror lags 0.73 rad at 44 kHz, seven times the loop's 0.1 rad. Three nodes sharing 0.1 rad get about 11 um² each, where pair sigma is 5.9 %. Two such mirrors in G spread a nominal 1.11 past both the start-up and the THD limit.
     - high
     - Replaced by the revised loop. The absolute lag is absorbed by G_F, and what is budgeted is the spread of the effective G (+-0.04). The signal devices were kept small for lag, which leaves the matching open.
     - In-loop lags of osc_core at tt, 20 nA: 0.096, 0.098 and 0.047 rad (``python3 -m analysis.osc_core --lags``). sigma(G_eff) 20.7 % over 30 seeds (``--monte-carlo``). Open as review:g_eff_spread and in the mismatch rows.
   * - R2
     - Mismatch between bias-subtraction and signal copies offsets the operating point x0 on F. At x0 = 0.07 and peak x = 0.39, F itself has 5.0 % THD (second term 0.0276, third 0.0264). Two 8/2 pairs give sigma(x0) of 6.9 to 7.7 %, so about a third of samples exceed that offset.
     - high
     - F's input is referenced to a low-pass of x, so the dc of x no longer reaches F. The copy and low-pass mismatch remain.
     - sigma(x0) 0.21 with the low-pass in place, against 0.02 (``python3 -m analysis.osc_core --monte-carlo``). Open as review:offset_x0.
   * - R3
     - The Verilog-A model is compiled but nothing compares it with the transistor level. A model with the bipolar form of equation (8) (no n, k = 1) gives 61 kHz at 20 nA where the block runs near 44 kHz, and every row still passes.
     - high
     - Not built yet. The compiled model and the extracted netlist run in the same osc bench at 2, 20 and 200 nA and at two temperatures, and frequency, output mean, amplitude and phase are compared against stated tolerances, failing on a miss.
     - Not built yet. Open as view:verilog_a.
   * - R4
     - The two companding integrators alone lag 0.385 rad at f_osc at tt (0.146 rad lossy, 0.239 rad lossless) and 0.47 rad at ss with the well capacitance, against 0.1 rad for the whole loop. In a closed-loop bench with an ideal F at G = 1.10, THD of x is 6.9 % and of y 7.5 % at tt, and above 5 % at every corner run. G = 0.85 still oscillates, so a gain fault near 1 would pass.
     - high
     - Replaced: osc_core's nfet integrators lag 0.096 and 0.098 rad in the loop at tt, 20 nA, against 0.385 rad for the first cells.
     - ``python3 -m analysis.osc_core --lags``. The first cells stay in cells/integrator.spice and are not used by osc_core.
   * - R5
     - Mismatch of the pfet translinear loops (12 mV um, tt_mm, 30 seeds, 20 nA): the lossless cell's reference, which sets the mean of x, has sigma 0.173 of I_O against the 0.029 that equation (6) allows at G = 1.10, and the lossy cell's gain 0.099, about 6 % on G against 1.5 %. In closed loop at G = 0.90, 8 of 12 seeds die out and 3 settle at 7.9 to 9.8 % THD.
     - high
     - Replaced by nfet up-down loops (A_VT 8.2 against 12 mV um), with the offsets kept away from F by the low-pass.
     - sigma(b1) 0.38 and sigma(b2) 0.22 at the dc point over 30 seeds, against about 0.07 for headroom (``python3 -m analysis.osc_core --monte-carlo``). Open as review:integrator_mismatch.
   * - R6
     - The cascode bias lines ncasc and pbias bias each other and hold a zero-current state. At ss and sf, -40 C, 200 nA, the loop does not start within 300 us after a supply ramp, and at ss, 20 nA it needs about 130 periods.
     - high
     - Fixed: XNCSRC's gate moved from pbias to pcasc_top in both cells. It costs about one I_O per cell and moves the lossless reference to 1.019 I_O.
     - The review's start-up runs at ss and sf, 200 nA, on the fixed netlist; doc/analysis/eq8.rst tables rerun. A start-up bench of the oscillator is not built yet.
   * - R7
     - In the closed-loop bench at 20 nA the loop runs at 29.24 kHz at ff and 29.34 kHz at fs with the well capacitance and the drawn c_int with its wiring, against 33.6 kHz from equation (8), which fails freq_20n. At tt it runs 9 % below equation (8).
     - high
     - Fixed on the schematic: k = 2 (I_D = 5/2 I_O on 20 fingers, PA and PB on 8) puts f at 46.2 kHz at tt and 33.6 to 68.2 kHz over the five corners. It is set again from the extracted netlist (DR3).
     - ``signoff run signoff/osc.toml`` (freq_20n/schematic at five corners).
   * - R8
     - Equation (8) counts only the n-well of XD. Eight more source-tied wells sit on signal nodes at about 11.2 fF each, which add 0.034 rad of lag and take 2.5 % off f.
     - medium
     - Fixed: osc_core has no source-tied wells. Every nfet bulk is VSS and every pfet well is VDD.
     - cells/osc_core.spice, read line by line.
   * - R9
     - The equation (8) tables sized the MiM at 15.81 um, to which the kit model adds 0.15 um, so C was 1.9 % high against the drawn c_int.
     - low
     - Fixed: analysis/eq8.py uses the drawn 15.66 um. The extracted wiring of c_int adds another 5 % (doc/c_int.rst), which the closed loop must include.
     - doc/analysis/eq8.rst, doc/c_int.rst (``python3 -m analysis.cap_check``).
   * - R10
     - A supply step from 3.0 to 3.6 V in 1 us moves the lossy cell's output by 28.7 % for a moment (34.8 % with the well capacitance), while the static change is 0.21 %.
     - low
     - No fix. No binding row covers supply steps; the note now limits the claim to slow supply changes.
     - Review transient at tt, 20 nA.
   * - R11
     - The F cell at transistor level (60 tt_mm seeds, 20 nA) has sigma(x0) = 0.043 of I_O, worst -0.10, against 0.029 for 30 of 30 samples under 5 % THD at G = 1.10. R2 holds for the built cell. Most of it comes from bias devices (pfet feed mirror, reference and feed copies, tail A), which carry no signal lag.
     - high
     - Replaced by the F cell of osc_core (f_lp), referenced to the low-pass.
     - sigma(x0) 0.21 (``python3 -m analysis.osc_core --monte-carlo``). Open as review:offset_x0.
   * - R12
     - The F cell lags 0.160 rad at 44 kHz and 20 nA. Lag on the F path lowers f by about G times the lag, about 14 % here, at every I_O.
     - high
     - Fixed: f_lp lags 0.047 rad in the loop at tt, 20 nA, after the tails were cut to 8 fingers and its output moved onto a1.
     - ``python3 -m analysis.osc_core --lags``.
   * - R13
     - The F cell draws 8.75 I_O with IREF and its two outputs, against 4 in the current budget. With the integrators' 19.5 I_O the core stands near 28 of the 50 I_O that the supply row allows, before the input diode and the output copies.
     - medium
     - No change yet. The budget still closes, and the doubling mirror of the plan is not needed because the cell has a differential output.
     - doc/analysis/f_cell.rst, doc/analysis/eq8.rst (``--table supply``).
   * - R14
     - At 200 nA and -40 C the F cell needs about 3.2 V. At 3.0 V the feed cascode runs out of margin and x0 moves by 0.017.
     - medium
     - Replaced by f_lp, whose tails sit near 0.16 to 0.42 V. osc_core settles at ss -40 C at 3.0, 3.3 and 3.6 V and 20 nA (67.21, 67.28 and 67.29 kHz).
     - ``doc/studies/review_osc_core/run_bench.sh ss_m40_20n_3.0 ss -40 3.0 20n low`` (and 3.3, 3.6). The supply bench runs at 20 nA only. 200 nA at 3.0 V is in doc/studies/crossings.rst.
   * - RL1
     - The low-pass's dc gain error reaches F at full size, so sigma(x0) of 0.035 from the low-pass alone sends the worst of 30 samples past 5 % THD.
     - high
     - The x0 budget of 0.02 covers the copy mismatch, the low-pass gain error and F's input together.
     - Measured: sigma(x0) 0.21 over 30 seeds (``python3 -m analysis.osc_core --monte-carlo``), so thd_20n_mc fails. Open as review:offset_x0.
   * - RL2
     - At the real k the loop's branches add to more than the plan's 38 I_O.
     - low
     - Recounted branch by branch.
     - 42.0 I_O (0.841 uA) at the dc point (``python3 -m analysis.osc_core --branches``) and 44.0 I_O (0.881 uA) in oscillation (``signoff run signoff/osc.toml``, idd_20n at tt), at tt, 20 nA, against 50.
   * - RL3
     - Halving a capacitor raises f by about 1.26, not 1.41, so the fault is caught only at the cold corners.
     - medium
     - Plant the fault on the capacitor whose halving raises f most and state the frequency at ss_cold.
     - Halving C1 gives 58.4 kHz at tt, 84.7 at ss_cold, 80.2 at sf_cold, 43.1 at ff_hot and 44.9 at fs_hot. Halving C2 gives 65.8 at tt but only 52.5 at ss_cold, with 38 to 73 % THD, so it passes freq_20n there (``signoff sim signoff/osc.toml osc --schematic --at io=20n --samples 0`` on a copy with the patch applied). The fault is planted on C1 (tests/faults/half_capacitor.patch) and caught by freq_20n at ss_cold and sf_cold in ``signoff run signoff/osc.toml``. It moves to the layout with it.
   * - RL4
     - A sample at G_eff - 2.5 sigma needs many more cycles than the bench runs.
     - medium
     - Cycle count set from G_eff - 2.5 sigma(G) plus the FFT window.
     - Measured sigma(G_eff) is 20.7 % about a mean of 1.184, so G_eff - 2.5 sigma = 0.57 does not oscillate at any cycle count. With the amplitude loop the count is set from power-up settling instead: the bench runs 60 nominal cycles and prints its count, which AL5 shows is short at the hot corners. Open as review:cycle_count.
   * - RL5
     - The headroom figures of a two-high pfet stack and a stacked nfet gate cannot both hold in 3.0 V.
     - low
     - Such gates are driven from nfet diode stacks.
     - The supply bench at 3.0 V settles at ss_cold (68.14 kHz) and sf_cold (64.26 kHz), 20 nA, and moves f by +0.12 % and +0.05 % up to 3.6 V (``signoff run signoff/osc.toml``, supply_pushing/schematic).
   * - F1
     - The 34th tail finger raises G_eff to 1.046 to 1.283 and THD at every corner (tt 2.33 to 2.82 %, ff_hot 1.12 to 2.35 %). Outside the binding rows, ss -40 C, 3.0 V, 200 nA reaches 4.92 % and sf -40 C, 3.6 V, 1 nA 4.78 %.
     - medium
     - No change. With 33 fingers and the cascode restored, ff_hot and fs_hot do not start at 2 nA. The binding THD row holds at 3.91 % at worst. Open as review:f_bias_thd.
     - doc/reviews/f_bias_change.md (F1), ``doc/studies/review_f_bias/startup_batch.sh``.
   * - F2
     - Without the cascode, M5's current follows a1: 0.5 to 2.5 % over the a1 swing, G 0.6 to 1.8 % low at the real a1 voltage, and x0 moves 0.007 over the swing at tt.
     - low
     - No change. The supply does not enter, and the effect is part of the measured G_eff and THD.
     - doc/reviews/f_bias_change.md (F2), ``doc/studies/review_f_bias/outdep_batch.sh``.
   * - F3
     - The F cell's systematic x0 is -0.055 at fs_hot 2 nA, and spreads from -0.055 to +0.027 over the corners against a 0.02 budget. The denser vg stack makes the tails carry 2.048 I_O against 1.994 I_O from the feeds.
     - low
     - Not fixed. Wider feed cascodes shifted every corner and left the spread. No row fails. Open with review:offset_x0.
     - doc/reviews/f_bias_change.md (F3), ``doc/studies/review_f_bias/offset_batch.sh``.
   * - F4
     - At ss -40 C, 3.0 V, 200 nA XPGC has 0.1 mV across it, XPG gives 30 nA of 100 nA and XNZC leaves triode, so two comments in the cell were wrong there.
     - low
     - Comments corrected. The loop still runs down to 2.7 V.
     - cells/osc_core.spice, read; ``doc/studies/review_f_bias/headroom_batch.sh``.
   * - F5
     - The frequency margin at ss_cold is 1.78 kHz (68.20 kHz against 70). Removing the cascode adds 0.95 kHz of that.
     - low
     - No change on the schematic. k is set again on the extracted netlist (DR3), centred between ss_cold and ff_hot.
     - ``signoff run signoff/osc.toml`` (freq_20n/schematic).
   * - F6
     - fs_hot does not start at 1 nA (stretch row settle_1n), and the comment's 4 U_T holds at 2 nA but not at 1 nA. Tail headroom is not the cause there.
     - low
     - No change. Listed as stretch:settle_1n.
     - ``signoff run signoff/osc.toml`` (settle_1n).
   * - V1
     - ff_hot at 20 nA and 2 nA rings down: f = 0, settle and THD 100 %.
     - high
     - Fixed at 20 nA: every signal into a1 and D on 20 fingers. Fixed at 2 nA by the F-cell bias change (doc/studies/hot_start): the tails TA, TB and TO had 27 to 49 mV at ff_hot 2 nA and now have 150 to 188 mV. ff_hot runs at 33.6 kHz and 2.35 % THD at 20 nA and settles to 0.002 % at 2 nA.
     - ``signoff run signoff/osc.toml`` (settle/schematic at the five corners).
   * - V2
     - ss_cold and sf_cold at 20 nA run in a clipped cycle, 34 % THD.
     - high
     - Fixed: THD 3.02 % (ss_cold) and 3.91 % (sf_cold).
     - ``signoff run signoff/osc.toml`` (thd_20n/schematic).
   * - V3
     - D at I_O/4 a finger against I_O/2 for a state finger puts the shared source at 0 V at x = -0.5, where the integrator loses its law.
     - high
     - Fixed: D on 20 fingers (I_O/8 a finger), so the source stays above VSS down to x = -0.75. At ss -40 C, 20 nA it stays at 11 mV or more.
     - ``PROBE="xdut.x1 xdut.x2 xdut.xi1.s xdut.xi2.s xdut.xi1.dd xdut.xi2.dd" doc/studies/review_osc_core/run_bench.sh ss_probe ss -40 3.3 20n low``, then ``python3 doc/studies/review_osc_core/probe_summary.py /tmp/review_osc_core/ss_probe``.
   * - V4
     - Under mismatch 18 of 30 samples miss freq_20n_mc and 29 of 30 miss thd_20n_mc; sigma(G_eff) about 27 % from the review's weak-inversion estimate (g_spread.py).
     - high
     - Not fixed. Moving every signal into a1 removed the charge mirror and PA/PB from G, and sigma(G_eff) is now 20.7 % measured, with 19 of 30 samples starting.
     - ``python3 -m analysis.osc_core --monte-carlo`` and ``python3 doc/studies/review_osc_core/g_spread.py``. Open in the three mismatch rows and review:g_eff_spread.
   * - V5
     - Supply pushing at ss_cold of -12 % (clipped cycle).
     - medium
     - Fixed with V2: +0.11 % from 3.0 to 3.6 V at ss -40 C, 20 nA.
     - The supply bench at the five corners, worst +0.17 % at ff_hot (``signoff sim signoff/osc.toml supply --schematic``).
   * - V6
     - Tuning slope 0.79 from 63.2 to 200 nA at tt.
     - medium
     - Fixed with V3: 143.16 kHz at 63.2 nA and 459.51 kHz at 200 nA, slope 1.01.
     - The tune bench at tt: 1.013 from 63.2 to 200 nA (``signoff run signoff/osc.toml``, tune_slope/schematic).
   * - V7
     - The hold rule (last of 10 swings at least 0.95 of the first) passes a ring-down at G_eff = 0.9997 in a long run.
     - medium
     - Not fixed. The rule follows the plan's DR4.
     - Listed miss: tests/test_osc_post.py::test_slow_ring_down_is_dead (xfail). Open as review:ring_down_rule.
   * - V8
     - Four mismatch samples draw 1.003 to 1.156 uA.
     - low
     - No fix. The locked specification has no mismatch row for supply current, and the corners draw 0.84 to 0.87 uA.
     - ``signoff run signoff/osc.toml`` (idd of the samples in build/signoff/osc/spec/osc).
   * - V9
     - Two comments in the schematic disagreed with the circuit.
     - low
     - Fixed: the first integrator's equation now carries G and the constant 1 - G, and the clamp's level is given at tt.
     - cells/osc_core.spice, read line by line.
   * - L1
     - A device written w=N*unit nf=N does not simulate like N unit fingers, because the kit's model takes the bin and the narrow-width term of the vth shift from the total w. Eight merged 4/1 nfet fingers carry 6.3 % less current than eight fingers at tt and 15.5 % less at sf_cold, eight 8/1 pfet fingers 34 % less at tt. The first merged netlist gave 5.67 % THD at sf_cold where the flat one gives 4.28 %.
     - high
     - tools/merge_fingers.py now writes each device as one unit finger with mult=N m=N, which simulates exactly as the N fingers (0.0000 % at tt, sf_cold and ff_hot, nfet and pfet). The schematic now writes every kit device in the same form, and its dc branch currents match the extracted netlist's without parasitics within 1 % (worst group 0.054 % on the regulated layout), with and without ngbehavior=hsa.
     - ``python3 -m analysis.branch_currents`` and tests/test_branch_currents.py, ``python3 doc/studies/review_layout/merge_corner.py tt sf_cold`` (nf form), tests/test_merge_fingers.py, and ``sh doc/studies/review_layout/flat_vs_merged.sh sf_cold``: 42.056 kHz and 4.2833 % THD on both netlists.
   * - L2
     - The extracted block runs at 29.67 kHz at tt and 22.49 kHz with 9.34 % THD at ff_hot, against 46.20 kHz on the schematic (figures of the first merged netlist; with the fingers merged as in L1 it is 29.60 kHz at tt, 22.70 kHz at ff_hot and 7.43 % THD at fs_hot). Wiring on the loop's inner nodes (a1 235 fF, xi1_s 304 fF, nc2 335 fF) moves f and G together. Removing the wiring of x1, x2 and z from the extracted netlist raises f at tt only from 29.60 to 31.49 kHz, while keeping only theirs gives 42.02 kHz.
     - high
     - Not fixed here. Rows freq_20n, tune_slope and thd_20n and the MC rows stay in signoff/pending with their extracted figures. k and the layout are set again on the extracted netlist in the next change.
     - ``signoff run signoff/osc.toml``; ``python3 doc/studies/osc_core_layout/wiring.py`` for the wiring study.
   * - L3
     - x1, x2 and z carry 229.7, 222.5 and 205.5 fF of wiring, over 10 % of 2 pF, and nothing measured it.
     - medium
     - ``python3 -m analysis.node_cap`` measures it (tests/test_node_cap.py). The figure stays open as layout:node_cap.
     - ``python3 -m analysis.node_cap build/extracted/osc_core.spice x1=2p x2=2p z=2p`` after ``make reduced``.
   * - L4
     - Magic extracts 20.5 fF of metal 4 over metal 3 under each MiM top plate beside the MiM device, although the capm plate lies between them. That is 82 fF on each of x1, x2 and z, about 4 % of C in every extracted simulation.
     - medium
     - No change to the extraction, which is signoff's. The figure is reported with and without this part in doc/osc_core_layout.rst.
     - ``sh doc/studies/review_layout/mim_unit_plates.sh``.
   * - L5
     - In the 41x1 pfet source mirror the b1 source sat 4.0 pitches off centre and the integrators' forced-current sources 2.4 and 2.6 pitches, and the integrators' input diodes 3 and 4 pitches either side of centre.
     - medium
     - eis::centroid gives the pairs shared by two odd devices the innermost places. The b1 source now sits 0.33 pitches off, the forced-current sources 0.2 and 0.4, and the input diodes 1 pitch either side. A single finger can stand on the centre only alone, so one-finger devices stay off it.
     - ``python3 doc/studies/review_layout/centroids.py build/log/osc_core.gds.log sources copies``; tests/test_tiling.py (centroid cases).
   * - L6
     - The W fault edits the integ subcircuit, so PB widens in both integrators.
     - low
     - No change. PB is the loop transistor of the translinear loop, and the schematic has it once. signoff's report names both instances.
     - ``signoff run signoff/osc.toml`` (faults: loop_w_past_tolerance).
   * - B1
     - ``make lvs`` accepted netgen's "Netlists match uniquely with property errors", so a size error passed the design loop.
     - high
     - The Makefile asks for the exact match line and refuses "Property errors were found".
     - tests/test_tiling.py::test_block_matches_its_schematic_and_is_drc_clean, which first failed on a wrong dummy width.
   * - B2
     - A rebuild in the same build folder loaded the old cell from build/mag and drew the new one over it, which shorted every net of osc_core.
     - high
     - eis::NewCell deletes the stale copy before it loads the cell.
     - tests/test_tiling.py::test_a_rebuild_in_the_same_folder_draws_afresh, which fails without the fix.
   * - B3
     - netgen keeps shorted dummy fingers, so the block did not match a schematic without them.
     - medium
     - eis::assemble prints the dummy count of each device type, and the schematic carries one dummy line a type.
     - ``make lvs`` and signoff's lvs on osc_core.
   * - B4
     - Under ``make -j2`` the LEF job opened osc_core read-only behind the netlist job's file lock, and Magic then wrote the LEF without its header, so the committed view differed from the built one.
     - medium
     - scripts/magic_run.tcl turns Magic's file locking off.
     - tests/test_tiling.py::test_lef_keeps_its_header_behind_another_jobs_lock, which fails without the fix, and signoff's rebuilt check.

   * - AL1
     - The settled amplitude follows the detector's mismatch. At tt, 20 nA, 7 of 30 seeds fall outside the frequency window (5 do not start), the oscillating samples swing 0.42 to 2.74 times nominal, and the worst THD is 40 % (seed 4). XR and the H, HN and HP chain set the reference with one to five fingers, where the model asks for sigma(delta) near 0.008.
     - high
     - None in this change. The reference chain is outside the oscillating loop and can take area, which belongs with the mismatch work on the integrators' offsets.
     - ``python3 doc/studies/review_amp_loop/samples.py --corner tt``. Open as spec:freq_20n_mc, spec:thd_20n_mc and review:detector_offset.
   * - AL2
     - A dc latch with both states far above their bias: ss_cold seed 19 draws 15.3 uA at 20 nA with x1 at 0.811 V, x2 at 1.029 V and no oscillation. signoff's sample runs show the same at ss_cold seeds 13 and 19, sf_cold seed 19 and fs_hot seed 13. Every clamp in the cell acts from below.
     - high
     - KAP and KAM copy the a1 catch's current, up to I_O, and KXD and KX sink what the KW stack leaves (beyond about I_O/4) from x1, so a caught a1 drives x down. A ceiling holds x2 below about 4 I_O. None of the four samples latches now: ss_cold and sf_cold seed 19 oscillate at 75.28 and 74.76 kHz with 1.045 and 1.051 uA and 13 to 28 % THD, and ss_cold and fs_hot seed 13 are dead (0.81 and 0.82 uA). A seed draws other values once the device list changes, so these samples are not those of the first run. The extracted layout at the cold corners is in signoff/pending.
     - ``python3 doc/studies/review_amp_loop/probe.py --corner ss_cold --seed 19`` and the same for the other three, and the recover rows.
   * - AL3
     - The loop locks into a clipped cycle with G below its maximum: tt seed 9 runs at 30.2 kHz with 22 % and 38 % THD and headroom 0.014 after 120 cycles, at 0.46 of G_max. The rectifier reads F's output, which saturates, so a clipping state does not raise the reading.
     - high
     - None yet.
     - ``python3 doc/studies/review_amp_loop/probe.py --corner tt --seed 9 --cycles 120 --envelope``. Open as review:clipped_cycle.
   * - AL4
     - g_reg and g_frac do not read the tail: 1.366 printed against 0.973 at tt, 20 nA, 0.94 to 2.20 times the tail over 30 seeds, and seed 10 prints g_frac 0.993 at 0.61 of G_max. XNKO takes 19.5 to 37 % of XGE's current, and XGL does not follow 1 - exp(-V/U_T).
     - medium
     - None yet; the bench's figures are upper estimates and say so in doc/studies/bench_figures.rst. The AR5 check on g_frac is therefore not made by them.
     - ``python3 doc/studies/bench_figures/compare.py`` and the review's probe.py. Open as review:g_reg_measure.
   * - AL5
     - 60 nominal cycles are 38 to 41 real ones at ff_hot and fs_hot. Power-up settles to 1 % only at cycle 30 (ff_hot, 2 nA), 34 (fs_hot, 2 nA) and 37 (ss_cold, 2 nA), so with the 16-cycle FFT window about 53 real cycles, near 80 nominal ones, are needed. settle_pct at fs_hot, 2 nA is 3.17 % in the bench and 0.08 % at 120 cycles.
     - medium
     - Not taken in this change, so the rows are judged on 60 cycles. Listed as review:cycle_count.
     - ``python3 doc/studies/review_amp_loop/corners.py --cycles 120``.
   * - AL6
     - 8 of 30 tt samples draw more than 1 uA at 20 nA (up to 1.291 uA, 64.6 I_O). There is no mismatch row for the supply current.
     - low
     - None; the worst-sample recount belongs with the mismatch work.
     - ``python3 doc/studies/review_amp_loop/samples.py --corner tt``.
   * - AR1
     - From power-up the detector reads about four times A_ref while its low-passes lag, the integral path winds c down to -3.6 to -4.8, the oscillation dies and settling takes 45 to 58 cycles.
     - high
     - Partly taken. The detector rectifies a copy of F's output, so there is no dc-removing low-pass to lag, but it still reads F saturated while the servo brings z to x after power-up. LA limits the detector's sum to I(GD) against a reference of 2/5 I(GD), so gc rises at most 1.5 times as fast as it falls, not 1.0 times as the plan asks. With the limit at 1.0 times (LA at 2 I(GD), R at I(GD), the detector scaled to balance) the rectified peaks are compressed, the loop settles near a saturated F, THD at 20 nA reaches 7.1 % at ss_cold and 8.9 % at sf_cold, and sf_cold at 2 nA latches. Not met as written, listed as review:ar1_discharge_limit.
     - ``python3 doc/studies/regulated_build/runs.py corners final`` (15 of 15 points oscillate, slowest 1 % settling at 37 of 79 cycles, ss_cold 2 nA) against ``... corners limit_1x`` (14 of 15). The model's power-up runs: doc/studies/amp_loop.rst.
   * - AR2
     - A clamp on the integral state conducts exp(s c_i) of its current at the settled point and holds the amplitude 15 to 52 % below A_ref.
     - medium
     - Taken. G_max is made by the control branch itself (XGL in series with XGE). The clamp on gc is a comparator (EC against KS) whose pull-up KD sits at a negative gate-source voltage below its level, so it conducts only junction leakage at the settled point.
     - doc/studies/slow_node_leakage (``python3 doc/studies/slow_node_leakage/leak.py --vgc 2.822 --vz 0.255``): 2.8 pA into gc from everything but the designed drivers at ff, 85 C, 2 nA, against a reference of about 170 pA.
   * - AR3
     - A reference four times too large settles at G = 1.38 to 1.71 in the model with 9 to 12 % THD on OUTI, and the plan assumed it rests at G_max.
     - low
     - Fault aref_four_times planted (XR 2 to 8 fingers, schematic and layout). On the schematic the full-wave reading of F cannot reach the raised reference, so the loop rests at its clamp (g_frac 1.0) with OUTI THD of 37 % at tt and 26 to 45 % at the other corners, and the entry says so.
     - The [[fault]] aref_four_times in ``signoff run signoff/osc.toml`` (spec:thd_20n).
   * - AR4
     - Off-state channel leakage of a 2 to 4 um nfet on c or z at ff, 85 C, 2 nA takes the whole budget (4.4 to 8.7 pA against 1.7 and 0.9 pA).
     - medium
     - Taken. No device on gc or z is meant to be off: the clamps KD and ZD sit at negative gate-source voltages, and the detector, reference and servo devices carry their designed currents.
     - ``python3 doc/studies/slow_node_leakage/leak.py --vgc 2.822 --vz 0.255``: with the designed drivers taken out, 2.8 pA flows into gc and 0.14 pA into z. With them turned off instead of taken out (an upper bound that counts their off-state channels) 69 and 3.4 pA. The drivers' own junctions were not separated.
   * - AR5
     - G_max(1 + e) just above 1 starts but cannot settle in a 60-cycle bench.
     - medium
     - G_max = 2.6 at tt from the cell's ratio (XTO 26 fingers over XGD 5, XGL one pfet finger). The F cell divides its slope by 1 + z, and z follows the dc of x, so an integrator offset b2 of +0.5 needs 1.5 times the G (run g8 of the build, B9).
     - The mismatch rows at tt on the schematic: 7 of 30 samples outside the frequency window (``signoff sim signoff/osc.toml osc --corner tt --schematic``), and 5 of 30 with ``python3 doc/studies/regulated_build/runs.py mc final``, whose decks draw the same seeds in another order. Open as spec:freq_20n_mc and review:g_eff_spread. The 30 seeds at ss_cold and fs_hot are not run yet.
   * - B5
     - With G_max 2.6 and the F output into b1 from a fixed 2 I_O source, F saturated after power-up sinks up to 2.6 I_O from b1, b1 collapses, x stops and y runs away; the block locks with 1.4 to 29 uA of supply current.
     - high
     - XTA1 and XTB1 add half the F tail to the a1 and b1 sources, which keeps both near 3/2 I_O at any G.
     - ``python3 doc/studies/regulated_build/runs.py corners no_tail_halves``: 6 of 15 points oscillate, against 15 of 15 for ``corners final``.
   * - B6
     - A large y after power-up at G_max starves a1; M5 then pulls the F tail node t to VSS and M6 pulls b1 down with it, so both integrator inputs sit near zero and the loop latches.
     - high
     - XKA1 and XKB1, followers on the x clamp's bias, hold a1 and b1 above about I_O/32.
     - ``runs.py corners no_ab_catch``: sf_cold at 2 nA latches with 4.5 uA of supply current, 14 of 15 points oscillate.
   * - B7
     - Fixed I_O/2 biases on the servo's input diodes: their mismatch is fixed in I_O while the rectified halves shrink with G, so a sample whose servo offset reads as amplitude winds G to zero and stays dead.
     - high
     - The servo inputs carry the rectified halves alone.
     - ``runs.py mc servo_bias``: 11 of 30 seeds at tt oscillate, against 25 of 30 for ``runs.py mc final``.
   * - B8
     - The F cell takes its stage biases from I(z). z starts at zero current after power-up, F is then unbiased and the servo has no drive. An earlier step of the build stayed dead this way on one seed at tt.
     - medium
     - A comparator clamp (ZC against the ZP stack, ZD follower) lifts z below I(z) = I_O/4 and is off above it.
     - On the committed schematic the clamp changes no count: ``runs.py mc no_z_clamp`` gives 25 of 30, as ``mc final`` does. It is kept for the start-up argument, with no run that shows it needed now.
   * - B9
     - The loop's small-signal gain is G/(1 + z), and z follows the dc of x, which is the second integrator's offset b2. A sample with a large positive b2 needs G above a low G_max and sits at its clamp without starting.
     - high
     - G_max 2.6, as the plan has it.
     - ``runs.py mc gmax_1p8`` gives 26 of 30 oscillating but 6 of 30 outside the frequency window, against 5 of 30 for ``mc final``, so at tt the two are alike. Open with spec:freq_20n_mc and review:integrator_mismatch.
   * - RS1
     - While running, a supply fall or I_O from 20 to 2 nA stops the block for good at every corner.
     - high
     - Gain floor, z ceiling, a1 catch sunk from x1.
     - recover_settle, recover_cycles, ``signoff sim signoff/osc.toml recover --schematic``
   * - RS2
     - After 60 cycles, I_O from 20 to 2 nA in 1 us latches or stops the block at every corner, and a 20 us brown-out (sf_cold, 200 nA) or an I_O 25 periods late (ss_cold, 2 nA) latches it.
     - high
     - The a1 catch's current beyond about I_O/4 is sunk from x1 by KXD and KX instead of returned into b1, which M6 drains once a1 falls below the F tail's source, and a ceiling sinks from x2 above about 4 I_O.
     - The recover rows at events 6 to 10, ``signoff sim signoff/osc.toml recover --schematic --at event=6,7,8,9,10``: all settle at the five corners.
   * - RC1
     - I_O from 20 to 2 nA in 10 us at tt: a1 is caught, x2 winds up and the block draws 59.3 uA with no oscillation. The unlimited catch return feeds the wind-up.
     - high
     - KAL limits the catch's copy to I_O, the copy is sunk from x1 and a ceiling holds x2 (RS2). The step now settles at sf 85 C, 3.0, 3.3 and 3.6 V, where it latched with 718 uA while the copy went into b1.
     - ``python3 doc/studies/review_latch/runs.py recover change sf_hot_3v0,sf_hot,sf_hot_3v6 io_20_2_10`` (at most 0.04 %), and the recover rows at events 6 and 7.
   * - RC2
     - Event 3 of the recover bench (2 nA, 3.6 to 3.0 V in 10 ms) at sf 85 C ends dead, held by the z ceiling, with the floor at its threshold.
     - high
     - ZL's off current (50 pA there) outweighed the servo with G at the floor. ZL is now a four-high stack against the one-finger ZN.
     - ``python3 doc/studies/review_recover/runs.py change sf_hot,sf_hot_3v0,sf_hot_3v6 event3``: settles at 3.0, 3.3 and 3.6 V (at most 0.02 %, 201 cycles).
   * - RC3
     - The z ceiling draws ZL's off current from z in normal running at 85 C (30 pA at ff_hot, 20 nA), which raises OUTI's THD to 2.14 % there, above the 2 % stretch.
     - medium
     - The ZL stack of RC2 draws 8 pA there.
     - ``python3 doc/studies/review_recover/osc_check.py change ff_hot 20n``: 1.67 %, and thd_20n_stretch of ``signoff sim signoff/osc.toml osc --schematic``.
   * - RC4
     - I_O from 20 to 1 nA in 10 us at tt ends in the same wind-up, at 151 uA.
     - medium
     - KAL, as for RC1, and the x2 ceiling.
     - ``python3 doc/studies/review_latch/runs.py recover change tt,ff_hot,sf_cold io_20_1_10``: settles at all three (at most 0.04 %). The schematic between the catch sink with the KW stack and the x2 ceiling latched here at sf_cold (229 uA).
   * - LC1
     - I_O from 200 to 2 nA in 1 us latches at tt, ss_cold, sf_cold and fs_hot (25 to 129 uA) with the catch sink alone. x1 stays low, and x2 winds up because its integrator's currents, divided by I(x2), fall below its charge mirror's leakage.
     - high
     - The x2 ceiling (CY2A, CY2B, CR2, CH2, CM2, CV1, CV2, CN2, CL2) sinks from x2 above about 4 I_O.
     - ``python3 doc/studies/review_latch/runs.py recover change tt,ss_cold,ff_hot,sf_cold,fs_hot io_200_2,io_20_1``: 200 to 2 nA settles at all five (at most 0.02 %, 161 to 335 cycles).
   * - LC2
     - I_O from 100 to 2 nA in 1 us latches at fs_hot (13.5 uA), the state of LC1.
     - high
     - The x2 ceiling.
     - ``runs.py recover change tt,fs_hot,sf_hot_3v0 io_100_2``: settles at all three (at most 0.01 %, 169 and 190 cycles at fs_hot and sf 85 C).
   * - LC3
     - Event 6 at sf 85 C, 3.0 V ends dead (0.077 uA, kl 1.83 V) with the catch sink, where the catch return into b1 settled.
     - high
     - The KW stack keeps the sink off in normal running, and the x2 ceiling.
     - ``runs.py recover change sf_hot_3v0,sf_hot,sf_hot_3v6 event6,event3,io_20_2_10``: event 6 and the 10 us fall settle at 85 C and 3.0, 3.3 and 3.6 V (at most 0.05 %, 191 cycles); event 3 stays dead there (RC2).
   * - LC4
     - More KAL current did not clear LC1, because the sink acts on x1 while x2 holds the latch.
     - medium
     - The x2 ceiling acts on x2. KAL is raised to I_O for LC2-2.
     - As LC1.
   * - LC5
     - I_O from 20 to 1 nA in 1 us (the stretch current) latches at ss_cold and sf_cold (251 and 217 uA).
     - medium
     - The x2 ceiling, and KAL at I_O (LC2-2).
     - As LC1: 20 to 1 nA settles at all five corners (at most 0.07 %).
   * - LC6
     - After 200 to 2 nA in 1 us at ff_hot the block settles only 119 cycles before the record ends, against 120 for the recover rows.
     - low
     - The x2 ceiling shortens the recovery.
     - As LC1: 161 cycles at ff_hot.
   * - LC7
     - KX's off current is a standing sink on x1 at 85 C, 3.2 % of I_O at ff_hot 1 nA and 1.7 % at 2 nA, with no effect on f, THD or settling in normal running.
     - low
     - None. A stacked sink would weaken the catch sink by the same factor.
     - ``python3 doc/studies/latch/currents.py`` on the osc bench's run folders: 27 pA at ff_hot at 2 and 20 nA. Named in README.
   * - LC2-1
     - With KAL at I_O/2, event 6 at tt ends dead (0.094 uA): the x2 ceiling holds x2 near 4 I_O while the KW stack takes nearly all of the catch copy, so KX sinks 0.009 I_O.
     - high
     - KAL raised to I_O, so the copy exceeds the stack's I_O/4.
     - ``signoff sim signoff/osc.toml recover --schematic --at event=1,2,3,4,5,6,7,8,9,10``: all 50 points settle.
   * - LC2-2
     - The same dead state after 100 to 2 nA and after three round trips 20 to 2 nA at tt, and after 20 to 1 nA at tt, ss_cold, sf_cold and fs_hot.
     - high
     - As LC2-1.
     - ``runs.py recover change tt io_100_2,bounce_20_2_3`` (0.01 %) and, as LC1, 20 to 1 nA at the five corners (at most 0.07 %).
   * - LC2-3
     - CL2's off current is a standing sink on x2 at 85 C, 2.7 % of I_O at ff_hot 1 nA and 1.4 % at 2 nA.
     - low
     - None, as LC7.
     - ``python3 doc/studies/latch/currents.py`` on the osc bench's run folders: 27 pA at ff_hot at 2 and 20 nA. Named in README.
   * - CS1
     - The review's checkout held the new schematic with the old layout, so LVS failed there with 182 devices in the layout against 185 in the schematic.
     - high
     - The layout draws the stack in the servo loop group, with the schematic.
     - ``signoff run signoff/osc.toml --only lvs`` passes, and ``sh doc/studies/review_ceiling/lvs.sh`` prints a match for the change.
   * - CS2
     - Mismatch at 85 C, 20 nA: ff seed 4 is dead after 60 cycles and ff seed 2 settles to 7.37 %, against 27.27 kHz and 3.39 % on the committed schematic.
     - medium
     - None. The stack changes the device list and so each seed's draw. With the same draw and one finger on z (variant single) ff seed 4 is dead as well and seed 2 gives 6.51 %, THD is lower with the stack in 7 of 11 live samples, and idd is 0.01 to 0.03 uA higher (0.955 uA at sf 85 C seed 4). Every ff 85 C sample lies below 30 kHz in all three variants.
     - ``python3 doc/studies/review_ceiling/runs.py osc change,single,committed ff_hot,sf_hot 20n --seeds 1-6``
   * - CS3
     - Without mismatch THD at 1 and 2 nA rises: OUTQ 5.21 % at ss 85 C, 1 nA (0.85 % committed), 6.04 % at fs 85 C, 1 nA (1.58 %), OUTI 3.05 % at tt, 2 nA (2.39 %).
     - low
     - None. No row bounds THD below 20 nA. The single finger's off current moved the servo's balance on z, and why that lowered THD there was not separated.
     - ``python3 doc/studies/review_ceiling/runs.py recover change,committed ss_hot run_1``
   * - CS4
     - At fs 85 C, 3.6 V, 2 nA the 60-cycle settle is 5.79 % (4.10 % committed). Over 180 periods it settles to 0.05 %.
     - low
     - None. A crossing outside the five corners, and the bench's length (review:cycle_count).
     - ``python3 doc/studies/review_ceiling/runs.py osc change,committed fs_hot_3v6 2n`` and ``... recover change,committed fs_hot_3v6 run_2``
   * - CS5
     - The documents, views and pending rows still described the single finger.
     - low
     - Rewritten with the change: README, doc/analysis.rst, doc/osc_core_layout.rst, RC2 and RC3, signoff/pending.
     - ``grep -n "ZL" README.md doc/analysis.rst``
