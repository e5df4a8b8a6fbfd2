Hand analysis of the oscillator
===============================

The oscillator solves equation (6) of Design of Wide-Tunable Translinear
Second-Order Oscillators (sections 2 and 3) with MOS devices in weak
inversion. With currents in units of I_O and tau = 1/omega the loop is

::

    tau dx/dt = F(x) - 2 x - y,    tau dy/dt = x,    F(x) = 2 G x / (x^2 + 1)

where x is the output of the lossy integrator and y that of the lossless one.
The analysis runs as code in analysis/ and is tested by ``make test``. This
note collects its results. Each part has its own note with the full tables,
the method and what was not computed:

- doc/analysis/eq8.rst: the integrators and equation (8) with n.
- doc/analysis/eq6.rst: amplitude, THD, settling, loop lag and offset.
- doc/analysis/f_cell.rst: the F cell, its ratio and sigma(G).
- doc/c_int.rst: the MiM array against a hand calculation.

The regulated loop at transistor level
--------------------------------------

cells/osc_core.spice now regulates G instead of relying on its value. The
F cell's tail XTO copies a control branch: XGL, one pfet finger on pb,
limits the branch to I_O/2, and the exponential pfet XGE, driven from the
slow node gc, sets it below that, so G = G_max e^c/(1 + e^c) with
G_max = (26/5)/2 = 2.6 from the cell's ratio. gc sits on its own 2 pF MiM
array with the bottom plate on VSS, so after power-up it starts at the
high-G end and its clamp brings it to c of about ln 4. F drives both
integrator inputs (M5 into a1, M6 into b1), so G leaves no dc term in the
loop, and XTA1 and XTB1 add half the tail to both sources so that a1 and b1
stay near 3/2 I_O at any G.

A copy pair (M5S, M6S on the tail XTS) feeds the servo and the detector.
Each output is compared with half the copy tail (H5, H6); the pfet diodes
P5 and P6 take the surplus, which is F rectified into its two halves, and
the followers KF5 and KF6 take the deficit, which keeps r5 and r6 near
their crossover.

- Offset servo: P6 and P5 copies into the servo integrator's inputs, so z
  moves until F has zero mean, at about 1/38 per radian at G = 1.1. It
  replaces the low-pass of x.
- Detector and integral path: D5 and D6 (three fingers each) source the
  full-wave sum into gc through the limit LA (I(GD)), and XR sinks the
  reference 2/5 I(GD).
- Proportional path: KF5 and KF6 carry the same full-wave sum into NK, and
  NKO takes half of it from the control diode, so G drops at once with the
  amplitude. The gd node's pole smooths the ripple at 2 f.
- Clamps: a comparator on gc (EC against KS, follower KD), a comparator on z
  (ZC against the ZP stack, follower ZD) and the catches KA1 and KB1 on a1
  and b1. Each follower sits at a negative gate-source voltage in normal
  operation.

Every rate is a ratio of currents referred to I_O through I(GD), so it
scales with G as well. The reasons for the catches, the tail halves and the
bias-free servo inputs are rows B5 to B9 of doc/design_review.rst.

Four guards keep the loop out of dc states that it could not leave on its
own once the supply or I_O moves while it runs:

- Gain floor. LC, a one-finger replica of GE from VDD, is compared with the
  I_O/8 of a four-high nfet stack on iob. Once I(GE) falls below about
  I_O/8, kl falls and the pfet follower LP pulls gc down through the I_O/2
  limit LL. Without it gc, held on its array to VSS, stays where it was
  when the supply falls or I_O drops, GE turns off, and every current that
  could lower gc again (XR, D5 and D6 through LA) is a ratio of I(GD), so G
  rests at zero. The replica reads gc directly because at ff 85 C and 2 nA
  the off current of a gd copy alone passes the threshold while GD carries
  nothing.
- Ceiling on z. ZY copies I(z)/2 against the I_O of ZR, and once I(z)
  passes 2 I_O the excess runs through ZH, ZM and ZN into the sink ZL on z.
  After a fast fall of I_O, z keeps the charge of the old bias, the F
  cell's cascodes cannot carry it, and the servo then drives z the wrong way.
  ZL is a four-high stack against the one-finger diode ZN, so it sinks
  about a quarter of the excess. A single finger drew its off current from
  z in normal running at 85 C (30 pA at ff_hot, 50 pA at sf 85 C, 2 nA
  with G at the floor), which outweighed the servo there and raised OUTI's
  THD at ff_hot (design review RC2, RC3).
- Catch sink. KA1's drain current is copied by KAP and KAM, up to the
  I_O of KAL, into kx. The two-high stack KW1, KW2 on iob takes about the
  first I_O/4, and the nfet mirror KXD, KX sinks the rest from x1. A caught
  a1 stands for a negative input of the x integrator, so x must fall, and
  the sink makes it fall whatever b1 does. The stack keeps the sink off
  where mismatch lets KA1 conduct a little in normal running. Once x2 has wound up,
  YA1 drags a1 below the F tail's source t, M5 conducts backwards and M6
  drains b1 down to its own catch. Both inputs of the x integrator then sit
  at their catches, x1 holds above 2 I_O, b2 starves and x2 winds up
  further (review row AL2's state), so a current returned into b1 is
  drained by M6 as well.
- Ceiling on x2. The two-high stack CY2A, CY2B copies about I(x2)/4
  against the I_O of CR2, and once I(x2) passes about 4 I_O the excess runs
  through CH2 and CM2 into cx, where the stack CV1, CV2 takes about the
  first I_O/4 and CN2, CL2 sink the rest from x2. After a fast fall of I_O, x2 keeps the charge of the old bias.
  Its integrator's currents are divided by I(x2), so they shrink by the
  ratio of the fall, below the leakage of that integrator's charge mirror,
  and x2 winds up until YA1 drags a1 down and the state above follows.
  Without the ceiling, after I_O fell from 20 to 1 nA at sf_cold, MA
  carried 34 pA against PA's 4 pA while x2 rose (``python3
  doc/studies/latch/currents.py`` on that run). The normal swing peaks
  near 1.7 I_O. The stacked copy keeps the ceiling's idle draw near I_O/4.

In normal running at tt none of the three acts. At 20 nA kl sits 18 mV below
VDD with LP off, zm at 0.11 V against 0.57 V on iob, and KAP's gate 0.28 V
closer to VDD than pb (``probe.py`` below on the osc bench's run folder).
KA1 carries 16 to 34 pA there, which the KW stack takes, so KX sinks
0.6 pA from x1, and CL2 as much from x2. At 85 C their own off currents
are the larger part, 27 pA each at ff_hot at 2 and at 20 nA, against 8 pA
for the ZL stack on z (``python3
doc/studies/latch/currents.py`` on the osc bench's run folders, over its
last cycles). The guards draw about 0.9 I_O at 20 nA
(the LS stack I_O/8, ZY's copy of about I_O/2 and the CY2 stack's of about
I_O/4), which is the 18 nA that idd_20n rose by at tt (0.872 against
0.854 uA).

benches/recover.sp runs the block normally for 60 cycles and then moves its
supply or I_O or interrupts both for 20 us, or powers it up in 1 us or with
I_O 25 periods after the supply (ten events, listed in the deck), and
benches/recover_post.py prints the whole OUTI cycles after the event and
the spread of the last 10 swings of both outputs. The recover rows of
signoff/osc.toml hold them to row 3's 5 % over at least 120 cycles. On the
schematic, all ten events at the five corners (``signoff sim
signoff/osc.toml recover --schematic --at event=1,2,3,4,5,6,7,8,9,10``)
settle, at most 0.64 % (sf_cold, brown-out at 20 nA), with 152 to 337
cycles after the event. The bench steps at 50 points a period, and at 100
points the same run gave at most 0.26 %, so the larger part of these
figures is the step's.
``python3 doc/studies/recover/probe.py RUN_FOLDER`` reruns one such run with
the inner nets saved and prints them.

Detector choice. The behavioural model of the loop as built
(analysis/amp_loop.py, doc/studies/amp_loop.rst) was run with the
rectifier and with the plan's quadrature detector and PI filter. Neither
passes the plan's grid: 278 and 273 of 1620 kick and power-up runs fail
(``python3 doc/studies/amp_loop/grid.py``), 44 and 40 of the 128 extremes
(``python3 -m analysis.amp_loop --extremes --detector both --summary``).
We built the rectifier because it reads u, which the servo makes dc-free
up to its own offset, while the quadrature detector reads x and y, so its
amplitude moves +70 / -27 % with x0 = +-0.4 in the model, and because a
class-A squarer has to subtract a dc many times larger than A² with
mismatched copies. The model's nominal case settles to 1 % in 27 periods
from power-up with THD of 1.35 / 0.54 %.

Schematic figures at the five corners (``signoff sim signoff/osc.toml osc
--corner C --schematic``, and the tune and supply benches):

========  ========  ==========  ===========  ==========  =====  ======  ========
corner    I_O (nA)  f (kHz)     THD (%)      settle (%)  g_reg  g_frac  headroom
========  ========  ==========  ===========  ==========  =====  ======  ========
tt        2         4.33        3.05 / 1.54  0.14        1.51   0.58    0.32
tt        20        42.48       1.64 / 1.50  0.14        1.36   0.52    0.49
tt        200       427.7       1.96 / 2.15  0.16        1.44   0.55    0.54
ss_cold   2         6.23        1.68 / 1.64  0.09        1.63   0.63    0.36
ss_cold   20        61.16       2.16 / 2.34  0.04        1.51   0.58    0.49
ss_cold   200       619.2       2.58 / 2.86  0.27        1.59   0.61    0.53
ff_hot    2         3.10        2.67 / 1.29  0.87        1.36   0.52    0.31
ff_hot    20        31.50       1.67 / 1.04  0.36        1.28   0.49    0.46
ff_hot    200       318.2       1.74 / 1.75  0.20        1.35   0.52    0.52
sf_cold   2         6.18        1.90 / 1.76  0.11        1.71   0.66    0.33
sf_cold   20        60.73       2.39 / 2.45  0.21        1.56   0.60    0.48
sf_cold   200       614.6       2.79 / 3.02  0.21        1.64   0.63    0.51
fs_hot    2         3.20        2.94 / 1.51  2.75        1.34   0.51    0.27
fs_hot    20        31.79       1.46 / 1.03  0.68        1.23   0.47    0.47
fs_hot    200       320.4       1.75 / 1.70  0.32        1.31   0.50    0.53
========  ========  ==========  ===========  ==========  =====  ======  ========

- Every binding row is met on the schematic at the five corners, for the
  osc bench's power-up with I_O arriving with the supply: freq_20n (31.50
  to 61.16 kHz), settle at 2, 20 and 200 nA (at most 2.75 %), thd_20n (at
  most 2.45 %), idd_20n (0.866 to 0.881 uA), tune_slope (0.990 to 1.017) and
  supply_pushing (at most +0.40 %). freq_20n at ff_hot has 5.0 % margin.
- The bench's g_reg reads the tail through XGL's triode drop and overstates
  it: at tt, 20 nA the tail is 0.97 I_O against 1.37 printed
  (``python3 doc/studies/bench_figures/compare.py``, doc/studies/bench_figures.rst).
  The regulated gain of 0.97 lies just below the G of about 1 that
  equation (6) needs without lag, which is what the loop's lags predict.
  g_frac stays at or below 0.65 at every corner and current, under the
  0.91 of AR5.
- The slowest power-up of the schematic before the guards settled to 1 %
  after 37 of 79 cycles (ss_cold, 2 nA, ``python3
  doc/studies/regulated_build/runs.py corners final``), which was not rerun.
  At ff_hot and fs_hot the bench's 60 nominal cycles are only 38 to 40 real
  ones, so at fs_hot, 2 nA its 16-cycle FFT window starts before the block
  has settled to 1 % (its settle figure is 2.75 %).
- Stretch rows on the schematic: THD at 20 nA is at most 2.45 %, above the
  2 % stretch at ss_cold and sf_cold, and 1 nA settles at every corner (at
  most 3.90 %, fs_hot).

Mismatch at tt, 20 nA, 30 seeds (``signoff sim signoff/osc.toml osc
--schematic``): 25 samples fall inside the frequency window, 22 settle
within 5 % and 24 of 55 THD values are at most 5 %. The others die or clip.
The four-high ZL changed the device list and with it each seed's draw.
The same run on the single-finger ZL gave 25, 25 and 25 of 57. Before the
guards it gave 23, 23 and 33 of 55, so the guards gain samples that run
and lose THD yield. The failing samples have
large integrator offsets: the F cell divides its slope by 1 + z, and z
follows the dc of x, which is b2 (B9), and a large y offset clips a state
at its clamp. freq_20n_mc, settle_20n_mc and thd_20n_mc stay open.

Supply current at tt, 20 nA in oscillation, by device (a transient with the
device currents saved): the new parts draw 3.5 I_O (tail halves 1.64,
rectifier 0.72, servo integrator 0.51, control branch 0.23, z clamp 0.14,
control clamp 0.09, detector 0.09, servo copies 0.06). They replace the
low-pass of x (about 0.7), the nco stack (0.5), M6's return to VDD (about
1.06), the old tail reference (1.0) and 1 I_O of the a1 and b1 sources. The
block drew 42.7 I_O at tt (0.854 uA) before the guards were added, and
draws 43.6 I_O (0.873 uA) with them and 44.1 I_O at its worst corner
(sf_cold, 0.881 uA), under the 45 I_O aimed at.

Leakage into the slow nodes at ff, 85 C, 2 nA with the loop opened
(``python3 doc/studies/slow_node_leakage/leak.py --vgc 2.822 --vz 0.255``,
the voltages taken from the osc bench there): with the designed drivers
taken out, 2.8 pA flows into gc and 0.14 pA into z. The reference on gc is
about 170 pA there, so the leakage moves the balance by about 1.7 %. With
the drivers turned off instead, which counts their off-state channels, the
figures are 69 and 3.4 pA; their own junctions were not separated.

On the extracted netlist the block does not work. With the ZL stack,
``signoff run signoff/osc.toml`` finds it dead at 20 nA at four corners and
relaxing at 15.2 kHz at tt, far below the window, with 0.996 to 1.031 uA and
no latch, and no recover point settles. signoff/pending gives every row's
figures.

The supply current of the dead block is a figure of the run rather than of
the layout. Its outputs wander with no steady cycle, and the mean supply
current over one nominal period moves from 0.75 to 1.47 uA within one run.
``python3 doc/studies/extracted_idd/runs.py`` reruns the bench's 20 nA runs
with the time step at 0.7 and 0.5 of the bench's and with 70 and 80 cycles
instead of 60. On the single-finger layout (commit c2238ab), whose bench
runs gave 0.945 to 0.987 uA, these 25 runs gave 0.925 to 1.079 uA, and 5 of
them were above the 1 uA limit (sf_cold at step 0.7 gave 1.079 uA). With
the stack they give 0.918 to 1.052 uA, and 10 are above. At 1 nA and sf_cold
the time step alone decides whether the block settles: the single-finger
layout gave 3.45 % at the bench's step and was dead at 0.7 of it, and the
stack's layout is dead at the bench's step and gives 0.34 % at 0.7 of it
(``--current 1n``). A dead schematic draws as much: with G_max cut to 0.6
(below) it draws 0.955 to 0.999 uA at 20 nA. So neither idd_20n nor
settle_1n on the extracted netlist says more about the layout than that the
block does not run, and both stand in signoff/pending until it does.

The wiring capacitance stops the block, and the devices do not. With the
ZL stack, ``python3 doc/studies/regulated_build/runs.py corners
extracted_none`` (Magic's extraction as signoff simulates it) oscillates at
3 of 15 points. Without any wiring capacitance (``corners extracted_all``)
all 15 points oscillate like the schematic. At 20 nA they run at 30.97
kHz (ff_hot) to 59.79 kHz (ss_cold), with THD of at most 2.70 % and 0.868
to 0.883 uA. Before the guards the same run still latched at the cold
corners. ``python3 doc/studies/extracted_wiring/runs.py`` keeps the wiring on one
group of nets at a time, at 20 nA and the five corners:

- The F cell's inner nets (``xf_*``, 64 to 283 fF each) alone leave the block
  dead at sf_cold and fs_hot and pull it to 19 to 36 kHz with 7 to 32 % THD
  elsewhere (``keep_fcell``). Without them and with every other wire
  (``drop_fcell``) it still fails at every corner.
- x1 and x2 alone (236 and 228 fF) lower f by 6 to 8 %, to 28.98 kHz at
  ff_hot and 29.09 kHz at fs_hot, below the window (``keep_states``).
- The integrators' inner nets alone (``keep_integrators``) keep the block
  inside the window with THD up to 7 % and settle up to 6.8 % (fs_hot),
  the gain-control nets alone
  (``keep_agc``) leave settle at 22 % at the cold corners, and the servo's
  nets alone (``keep_servo``) leave OUTI dead at fs_hot.

So the F cell's nets need far less wiring than this floorplan gives them
before any row can hold after extraction, and the wiring on x1 and x2 alone
takes ff_hot and fs_hot out of the window, where the schematic has 5 %
margin. The floorplan is issue 20's.

Faults on the schematic (``python3 doc/studies/regulated_build/runs.py
corners fault_g_below_one``, ``fault_aref_four_times`` and
``fault_half_capacitor``): G_max cut to 0.6 starts at none of the 15
points; the reference four times too large leaves OUTI THD of 27 to 50 %
at 20 nA; C1 halved gives 74.8 kHz at ss_cold and 74.0 kHz at sf_cold and
stays inside the window at tt, ff_hot and fs_hot. These runs were repeated
on the schematic with the four guards.

The revised loop before regulation
----------------------------------

The figures of this section belong to the unregulated schematic that the
regulated loop replaced (commit c6872c5).


cells/osc_core.spice builds the revised loop: two lossless integrators, the
damping 2x fed back from a copy of x, and an F cell whose input is
referenced to a log-domain low-pass of x (w_l = 1/16 of the integrator
rate). Its own studies run as ``python3 -m analysis.osc_core`` with the
option named beside each figure. Run folders go to build/studies/osc_core.

Loop type. We chose nfet up-down loops with the bulk on VSS over pfets in
source-tied wells. The figures that decided it:

=====================  ===================================  =================================
figure                 pfet, source-tied wells (first cells)  nfet up-down loops (osc_core)
=====================  ===================================  =================================
A_VT of the kit        12 mV um                             8.2 mV um
integrator lag         0.385 rad, two cells (R4)             0.096 and 0.098 rad in the loop
                                                            (``--lags``)
well capacitance       about 11 fF on each of eight          none, no source-tied wells
                       signal nodes (R8)
headroom, ss -40 C     F cell needs about 3.2 V at 200 nA    settles at 3.0 V, 20 nA
                       (R14)                                 (review script, V5 rerun)
=====================  ===================================  =================================

Each integrator holds the forcing device D at I_D = 5/2 I_O on 20 fingers,
and PA, PB on 8 fingers share its source, so the charge into C is
8/20 I_D times the ratio of the input's gate current to the state's. With
one-finger input diodes against two-finger states this is
tau dI/dt = I(a) - I(b) with tau = n C U_T/(2 I_O). Every signal term of the
first integrator (damping, y and F) enters through the same node a1, so the
charge mirror's gain error moves f and not G.

Start threshold and effective G (``--g-start``, the tail TO swept, G_F = 34/32):

=======  ========  =========  =======  =====
corner   I_O (nA)  threshold  G_start  G_eff
=======  ========  =========  =======  =====
tt       2         30.5       0.953    1.115
tt       20        29.5       0.922    1.153
tt       200       28.5       0.891    1.193
ss_cold  2         30.5       0.953    1.115
ss_cold  20        28.5       0.891    1.193
ss_cold  200       28.5       0.891    1.193
ff_hot   2         32.5       1.016    1.046
ff_hot   20        29.5       0.922    1.153
ff_hot   200       28.5       0.891    1.193
sf_cold  2         28.5       0.891    1.193
sf_cold  20        27.5       0.859    1.236
sf_cold  200       26.5       0.828    1.283
fs_hot   2         32.5       1.016    1.046
fs_hot   20        30.5       0.953    1.115
fs_hot   200       29.5       0.922    1.153
=======  ========  =========  =======  =====

Every point starts. The effective G runs from 1.046 (ff_hot and fs_hot at
2 nA) to 1.283 (sf_cold at 200 nA), -9.7 / +10.7 % about the geometric
centre.

- At tt the effective G is 1.115 at 2 nA, 1.153 at 20 nA and 1.193 at
  200 nA. The plan's budget is +-0.04 over current and corners, so it is
  not met (review:g_eff_spread in signoff/pending).
- G_F = 34/32 gives the hot corners at 2 nA a margin of 4.6 %, which was
  tt's margin at 2 nA with the first F cell. THD at 20 nA stays at most
  3.91 % (sf_cold, ``signoff run signoff/osc.toml``, thd_20n/schematic).

In-loop lags at tt, 20 nA (``--lags``): integrator 1 0.096 rad, integrator 2
0.098 rad, F cell 0.047 rad. The integrators' unity rates are 45.5 and
50.1 kHz, so f0 = 47.8 kHz.

Revised loop against the transistor loop at tt, 20 nA (``--compare 29.5``,
analysis/loop.py in its circuit form):

=============  ======  ==========  ===============  ===============  ====================
model          G       f/f0 model  THD x model (%)  f/f0 transistor  THD x transistor (%)
=============  ======  ==========  ===============  ===============  ====================
no lag         1.1565  1.056       3.62             0.967            2.82
measured lags  1.0492  0.992       3.19             0.967            2.82
=============  ======  ==========  ===============  ===============  ====================

With the measured lags the model lands within 2.6 % on f/f0 and 0.37 points
on THD.

Start-up and bias. Every bias current is a copy of I_O through the pfet
reference pb, so the bias has no zero-current state (R6). Every pfet output
that sets a bias or a signal is cascoded (DR6), and the diode sides of the
pfet mirrors are not, so a cascode bias still settling after power-up turns
the sources off instead of collapsing pb. The osc bench powers the block up
from a supply and control ramp with no initial conditions, and at ss -40 C
and 200 nA it settles to 0.21 % (``signoff run signoff/osc.toml``,
settle/schematic at ss_cold). The state clamps stop a lossless state driven
to zero current from winding its capacitor down, which otherwise locked the
loop into a clipped relaxation cycle after power-up in our runs of the first
schematic.

F-cell tails at 85 C and low current. In the first osc_core the loop did
not start at 2 nA at ff_hot and fs_hot, nor at 6.32 nA at most 85 C points.
At ff 85 C one 4/1 nfet finger carries 28.5 pA at zero gate voltage (1.1 pA
at tt), so at 2 nA every gate in the core sits low (x1 0.25 V, a1 0.33 V) and
vg was 0.28 V. The tails TA, TB and TO then had 35, 49 and 27 mV across them,
TO carried 1.51 I_O where 2.02 I_O was drawn, and the F cell's small-signal
gain dI(OUT)/dI(x) fell to 0.70 against 1.84 at tt. Junction leakage, with
estimated diffusion areas, adds 8.3 pA on x1 and x2 (3 % of a D finger's
current) and moves no threshold. We therefore:

- removed the cascode over M5, which drains OUT directly, because a1 leaves
  no room for a cascode above M5 and TO at ff 85 C and 2 nA,
- made the vg and nco stacks denser (BG 4 fingers, BGR 1, BO and BOR 1),
  which lifts vg to 0.52 V and gives the tails 150 to 188 mV there,
- raised TO from 33 to 34 fingers (G_F = 34/32), which gives the hot
  corners at 2 nA the start margin that tt had before.

The operating points, leakage estimates and variants tried are in
doc/studies/hot_start (``sh doc/studies/hot_start/run_all.sh``).

Frequency. The schematic runs at 46.2 kHz at tt and 20 nA, and from
33.6 kHz (ff_hot) to 68.2 kHz (ss_cold) over the five corners
(``signoff run signoff/osc.toml``, spec/table.md). The window's geometric
centre would need f 4 % lower, and I_D steps of I_O/2 move f by 10 %, so k
stays at 2 until it is set again on the extracted netlist (DR3).

Tuning. The tune bench gives segment slopes from 0.993 to 1.016 at the
five corners (``signoff run signoff/osc.toml``, tune_slope/schematic). Equation (8) with n of
one 4/1 nfet finger at the state current I_O/2 predicts the tt slopes
within 0.02 (``python3 -m analysis.tune_slope``):

===========  ==============  ============  ======
I_O (nA)     n               equation (8)  bench
===========  ==============  ============  ======
2 to 6.32    2.238 to 2.234  1.0014        0.9972
6.32 to 20   2.234 to 2.224  1.0042        0.9944
20 to 63.2   2.224 to 2.195  1.0114        0.9925
63.2 to 200  2.195 to 2.137  1.0231        1.0127
===========  ==============  ============  ======

The bench lies below equation (8) on every segment, by 0.004 to 0.019. We
have not measured which part of the loop takes that difference.

Supply. From 3.0 to 3.6 V at 20 nA the supply bench moves f by at most
+0.17 % (ff_hot) at the five corners, and by +0.12 % at ss_cold
(``signoff run signoff/osc.toml``, supply_pushing/schematic).

Mismatch at tt, 20 nA, seeds 1 to 30 (``--monte-carlo``): sigma(b1) 0.38,
sigma(b2) 0.22, sigma(x0) 0.21 with the low-pass in place, sigma(G_eff)
20.7 % about a mean of 1.184 (28 samples with a threshold inside the
search range), 19 of 30 samples start, and the worst THD is
100 % on both outputs (dead samples). The offsets are read at the loop's dc
point, x0 from the F output pair. The budgets are 0.07, 0.07, 0.02 and 2 %,
so none is met. The one- and two-finger signal devices (input diodes,
charge mirror, state copies) dominate, as the review estimated (V4).

Supply current at tt, 20 nA, by branch at the dc point (``--branches``): F
cell 10.1, first integrator 8.2, second integrator 7.2, a1 source 5.4, b2
source 2.0, b1 source 1.5, the pfet reference, cascode bias, a2 source and
nc2 stack 1.0 each, low-pass 0.7, clamps 0.5 each, outputs 1.0 and I_O
itself 1.0, in all 42.0 I_O (0.841 uA), which the supply source confirms to
0.01 %. In oscillation the bench reads 0.881 uA (44.0 I_O) at tt and
0.887 uA at ss_cold (``signoff run signoff/osc.toml``, idd_20n/schematic).

First cells: equation (8) with n
--------------------------------

The integrators are pfet translinear loops around VDD, each loop device in its
own n-well tied to its source, so the product law holds without n or body
effect: I(XD) = k I_O I_in / I_out. n enters only where the capacitor voltage
drives the gate of XO and discharges through the source of XD, which gives

::

    tau = n C U_T / (k I_O),    f = k I_O / (2 pi n C U_T)

with n that of the pfet XD at its rest current (1.84 at 28 nA). The bipolar
form of the paper has V_T in place of n U_T and I_O in place of k I_O. With
k = 7/5 the two integrators give, at I_O = 20 nA
(``python3 -m analysis.eq8 --table freq``):

======  =====  ========  ======  =====  =======  =============  ===============
corner  T (C)  MiM (pF)  C (pF)  n      f (kHz)  slope 2-20 nA  slope 20-200 nA
======  =====  ========  ======  =====  =======  =============  ===============
tt      27     2.000     2.078   1.841  45.0     0.985          0.979
ss      -40    1.758     1.833   1.857  65.2     0.982          0.974
ff      85     2.256     2.340   1.837  33.6     0.986          0.980
sf      -40    1.758     1.836   1.859  65.0     0.982          0.974
fs      85     2.256     2.336   1.834  33.7     0.986          0.980
======  =====  ========  ======  =====  =======  =============  ===============

A transistor-level step response of the lossy integrator agrees with
equation (8) within 4.3 % at 2, 20 and 200 nA
(``python3 -m analysis.eq8 --table step``), where a missing n would show as
a factor of 1.8. These are figures of the integrators alone. A closed-loop
bench of the review ran 9 % lower at tt and below 30 kHz at ff and fs, because
of the loop lag (doc/design_review.rst, R4 and R7).

Equation (6) against G
----------------------

``python3 -m analysis.eq6 --table gain`` (start from x = 1e-6):

=====  ======  =========  =========  =======  =============
G      peak x  THD x (%)  THD y (%)  f / f0   cycles to 5 %
=====  ======  =========  =========  =======  =============
1.050  0.2589  1.22       0.41       0.99941  53
1.085  0.3382  2.03       0.68       0.99835  35
1.100  0.3672  2.37       0.79       0.99776  32
1.150  0.4509  3.46       1.15       0.99522  24
1.200  0.5221  4.49       1.50       0.99193  21
1.300  0.6429  6.42       2.13       0.98357  17
=====  ======  =========  =========  =======  =============

- THD of x reaches 5 % at G = 1.2253 and 2 % at 1.0838. The lossless output
  carries about a third of it.
- A² = 4(G - 1)/(3G) is 2.8 % low at G = 1.05 and 5.5 % low at 1.10.
- ngspice's ``fourier`` on the same waveform agrees with the THD to 0.0003
  points (``--table crosscheck``).
- Lag inside the integrator loop raises the effective G and lowers the start
  threshold by about the lag in radians. Lag on the F path lowers f by about
  G times the lag (``--table lag``, ``--table placement``).
- An offset x0 at the F input adds a second harmonic. With G fixed at 1.10,
  sigma(x0) must stay under 0.029 for 30 of 30 samples under 5 % with
  sigma(G) = 1.5 % (``--table sigma``). The 2 % stretch row needs G near 1.05
  and sigma(x0) under 0.004.

First cells: the F cell and G
-----------------------------

The F cell (cells/f_cell.spice) is two ratio stages and an output pair of
nfet 4/1 fingers in weak inversion. Each up/down pair of its loop shares its
source node, so every gate node appears once with each sign and n, V_T0 and
I_S cancel:

::

    I_M5 / I_M6 = ((1 + x) / (1 - x))^2,    G = I_TO / (2 I_O) = N_TO / (2 N_REF)

The lead paper gives G = I_O/I_G (section 3) and asks for G > 1 (section 2)
while simulating with I_G > I_O (section 4), which cannot all hold. With the
paper's differential output through a mirror, G = I_G/I_O for a tail I_G. Our
cell takes the single-ended current of M5, so the tail is twice as large. The
output tail sets G in steps of 1/48 of the reference. 49 fingers on 24 is
the first ratio above 1 (G = 1.021), and the chosen 54 gives G = 1.125, an
effective 1.111 with the cell's own lag
(``python3 -m analysis.f_cell --equation``, ``--lag``).

- A dc sweep of the cell agrees with the equation within 0.002 I_O at tt and
  20 nA, and G stays between 1.1205 and 1.1247 over the five corners
  (``--sweep``).
- A fixed-seed Monte Carlo of 60 samples gives sigma(G) = 1.17 % and
  sigma(x0) = 0.043 of I_O (``--monte-carlo``). The first meets the 1.5 % aim,
  the second does not meet the 0.029 that equation (6) allows.
- The cell lags 0.160 rad at 44 kHz, which lowers f by about 14 % at every
  I_O, and draws 8.75 I_O.

What the analysis says about the design
---------------------------------------

- The first cells (cells/integrator.spice, cells/f_cell.spice) broke the
  lag and offset budgets (R4, R5, R11, R12). They stay in the repository
  for their analyses and are not used by osc_core.
- osc_core meets every binding row at the five corners on the schematic:
  freq_20n, tune_slope, settle at 2, 20 and 200 nA, thd_20n, idd_20n and
  supply_pushing.
- The spread of the effective G over current and corners (about +-10 %)
  and under mismatch (sigma 20.7 %) is far outside its budget, and the
  mismatch rows fail. These stand
  open in doc/design_review.rst and signoff/pending.
