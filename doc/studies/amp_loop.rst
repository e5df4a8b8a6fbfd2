Behavioural model of the amplitude loop
=======================================

The amplitude loop sets G of osc_core from the detected amplitude, and an
offset servo drives the F cell's reference z so that F's output has zero
mean. analysis/amp_loop.py models the loop as it is being built at
transistor level: a full-wave rectifier on a copy of F's output charges the
control capacitor c, and the F tail is an exponential device in series with
a G_max I_O source. We also model the plan's quadrature detector with a PI
filter on the same loop, for the record of the detector choice. This note
gives the model, how it is judged and what it shows. Nothing here was run
at transistor level.

The model
---------

Time is in radians of the integrator rate, so a nominal period is 2 pi.
Currents are in units of I_O, and x, y and z are relative, so 1 + x is the x
state current.

::

    u  = (x - z - x0) / (1 + z),  held to [-1, 1]
    F  = 2 u / (1 + u^2)
    G  = G_max (1 + e) s(c + kp eps),   s(c) = exp(c) / (1 + exp(c))
    x' = G F - 2 x - y + b1
    y' = x_l - b2
    r6 = max(F - delta, 0),   r5 = max(-F - delta, 0)
    z' = w_s (G / G_n) (r6 - r5 - d)
    D  = r6 + r5,   D_l = D L / (D + L),   L = limit R
    eps = (R - D_l) / R
    c' = w_a (G / G_n) eps,   c <= c_clamp

x_l is x through a first-order lag of ``lag`` radians at the unity rate (a
pole at 1/tan(lag)). The F cell's branch currents 1 + x and 1 + 2z - x cannot
go negative, which is what holds u to [-1, 1]. The state clamps hold
1 + x and 1 + y at 1/16 or more, and 1 + z at 0 or more. The clamp on c is a
hard stop with no conduction below its level. The copy pair's tail is a
fixed ratio of the main tail, so both slow rates scale with G (G_n = 1.1).

The nominal case is G_max = 2.6, w_s = 1/32, w_a = 0.032, kp = 0, limit = 2,
c_clamp = 1.0 and A_ref = 0.25, with every offset and e at zero. Each of
these is a keyword of ``amp_loop.Case``.

The reference current R defines A_ref. R is the mean of D_l over one period
of a steady u = A_ref sin(theta), taken with delta = 0 and with L = limit R,
so it depends on the limit:

=======  ===========
limit    R (A_ref 0.25)
=======  ===========
2        0.1301
4        0.2148
none     0.3057
=======  ===========

A loop that settles with a sinusoidal u of peak A_ref therefore holds c
still, and the nominal case settles at 0.1 % above A_ref.

The quadrature detector takes D = u_d^2 + v_d^2, where u_d and v_d are x and
y less their own low-passes at 1/16, and
eps = (A_ref^2 - D)/(2 A_ref^2), held at -0.5 or above. The filter is
c = min(0, c_i + kp eps) with c_i' = w_a eps and c_i <= 0, kp = 0.2, and the
tail is G = G_max (1 + e) exp(c). The servo and the rest of the loop are the
same as above.

Starts
~~~~~~

============  ==============================================================
start         state at t = 0
============  ==============================================================
kick          x = 1e-3, y = z = 0, c = 0
power-up      x = y = z = -1 and the low-passes at -1 (every state at zero
              current), c = c_clamp (rectifier) or c_i = 0 (quadrature)
c-low         power-up with c (or c_i) at -6
z-high        power-up with z at +3
============  ==============================================================

Solver
~~~~~~

The clamps, the rectifier and the limits make the right-hand side
non-smooth, so we use a fixed-step RK4 at 256 steps per nominal period,
vectorised over cases with numpy. At each stage the state is projected onto
its clamps and every rate that pushes a clamped state further is set to zero.
A run of 128 cases for 60 periods takes about 7 s on one core.

The same equations through solve_ivp (RK45, rtol 1e-8, step at most 1/64 of
a period) agree with RK4 to 5 digits or better in f, detected amplitude,
THD and g_reg on a nominal power-up, a kick at lag 0.4, x0 = +0.4,
e = +0.4, d = +0.05, and a quadrature power-up at x0 = -0.4, b2 = 0.25. LSODA
stalls on the clamps of a power-up run, so it is not used.

Judging
-------

Every run lasts 60 nominal periods, the length of the osc bench, and is
judged by the bench's rules on x and y:

=================  ==========================================================
figure             rule
=================  ==========================================================
cycles             rising crossings about the mean of the last half of the
                   run, with 0.01 of hysteresis, and the peak to peak of each
                   whole cycle
alive              x and y each swing at least 0.05 in every one of the last
                   10 cycles, and the last at least 0.95 of the first
settle             (max - min)/mean of the last 10 swings, the worse of x
                   and y (100 % when dead)
THD                coherent FFT of x and of y over the last 16 whole
                   periods, harmonics 2 to 10 (100 % when dead)
1 % settling       start of the first cycle after which every swing stays
                   within 1 % of the final one, the later of x and y, in
                   nominal periods
g_reg, g_frac      mean G and mean tail fraction (s(c) or exp(c)) over the
                   FFT window
amplitude          half the peak to peak of u over the FFT window, against
                   A_ref
least state        least 1 + x and 1 + y after the first period and in the
                   FFT window
=================  ==========================================================

A run fails when it is dead, its settle exceeds 5 %, THD of x or of y
exceeds 5 %, or it has not settled to 1 % by period 44 (60 less the FFT
window). In the summaries, THD, g_reg, g_frac, amplitude and the window's
least state are taken over steady runs only (alive and within the settle
limit), because an unsettled window gives no meaningful figure for them.

Running the study
-----------------

From the repository root::

    python3 -m analysis.amp_loop --case start=power-up w_a=0.016
    python3 -m analysis.amp_loop --extremes --detector both --summary
    python3 -m analysis.amp_loop --draws 500 --seed 1 --detector both --summary
    python3 doc/studies/amp_loop/grid.py
    python3 doc/studies/amp_loop/sweep.py
    python3 doc/studies/amp_loop/sensitivity.py

``--set NAME=VALUE`` changes the base case of the extremes or the draws.
The extremes are e and x0 at +-0.4, A_ref at -10 and +10 %, lag 0 and
0.4 rad, d at +-0.05 and b2 at 0 and 0.25, each from a kick and from
power-up (128 runs). The full grid is e in {-0.4, -0.2, 0, 0.2, 0.4}, x0 in
{-0.4, 0, 0.4}, A_ref at -10, 0 and +10 %, lag in {0, 0.2, 0.4}, d in
{-0.05, 0, 0.05} and b2 in {0, 0.25}, from a kick and from power-up
(1620 runs), and again from each rail start (810 runs each). The draws take
sigma(e) = sigma(x0) = 0.2, sigma(delta) = sigma(d) = 0.02 and
sigma(b2) = 0.1, each sample from a kick and from power-up. grid.py runs
the full grid, the rail starts, the extremes and 500 draws on both detectors
with three worker processes in about 3 minutes. The grid is not part of
``make test``. tests/test_amp_loop.py runs the extremes of both detectors,
the rail starts at e = -0.4, 0 and +0.4, 30 draws of the rectifier loop
(seed 1), the solve_ivp check and the judging limits in about 30 s.

Results
-------

Rectifier against quadrature PI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extremes (``python3 -m analysis.amp_loop --extremes --detector both
--summary``) and 500 draws with seed 1 (``python3 -m analysis.amp_loop
--draws 500 --seed 1 --detector both --summary``):

===========================================  ==============  ==============  ==============  ==============
figure                                       rectifier,      quadrature PI,  rectifier,      quadrature PI,
                                             extremes        extremes        draws           draws
===========================================  ==============  ==============  ==============  ==============
failing runs                                 44 of 128       40 of 128       30 of 1000      93 of 1000
failing samples                              24 of 64        20 of 64        17 of 500       85 of 500
dead runs                                    32              40              20              91
slowest power-up settle to 1 % (periods)     52.4            35.3            58.3            27.4
worst THD x / y (%), steady runs             3.87 / 7.06     4.73 / 1.87     2.64 / 1.17     5.35 / 1.91
least 1 + x or 1 + y after the first period  0.062           0.062           0.062           0.062
runs that reach a state clamp                63              82              376             833
least 1 + x or 1 + y in the window           0.062           0.146           0.150           0.188
g_reg                                        0.499 to 1.851  0.535 to 1.741  0.371 to 1.699  0.558 to 1.646
greatest g_frac                              0.595           0.955           0.730           0.997
A / A_ref - 1 (%)                            -0.2 to +3.0    -40.7 to +76.0  -36.2 to +30.7  -36.2 to +125.7
===========================================  ==============  ==============  ==============  ==============

Full grid
~~~~~~~~~

``python3 doc/studies/amp_loop/grid.py``:

===========================================  ==============  ==============
figure                                       rectifier       quadrature PI
===========================================  ==============  ==============
failing runs, kick and power-up              278 of 1620     273 of 1620
failing grid points                          158 of 810      174 of 810
dead runs                                    168             273
misses (a run can have several)              dead 168,       dead 273
                                             1 % settling
                                             92, THD y 18,
                                             settle 14
slowest power-up settle to 1 % (periods)     59.0            42.9
worst THD x / y (%), steady runs             3.87 / 7.06     4.73 / 1.87
least 1 + x or 1 + y after the first period  0.062           0.062
runs that reach a state clamp                945             1267
least 1 + x or 1 + y in the window           0.062           0.146
g_reg                                        0.499 to 1.851  0.535 to 1.741
greatest g_frac                              0.730           1.000
A / A_ref - 1 (%)                            -6.7 to +6.1    -47.0 to +76.0
power-up with c at -6: failing runs          810 of 810      810 of 810
power-up with z at +3: failing runs          594 of 810      176 of 810
===========================================  ==============  ==============

Failing runs of the full grid (kick and power-up) by e and x0:

====  ====  ==========  ==========
e     x0    rectifier   quadrature
====  ====  ==========  ==========
-0.4  -0.4  108 of 108  21 of 108
-0.4  +0.0  49 of 108   0 of 108
-0.4  +0.4  6 of 108    0 of 108
-0.2  -0.4  55 of 108   0 of 108
-0.2  +0.0  0 of 108    0 of 108
-0.2  +0.4  10 of 108   0 of 108
+0.0  -0.4  10 of 108   0 of 108
+0.0  +0.0  0 of 108    0 of 108
+0.0  +0.4  10 of 108   54 of 108
+0.2  -0.4  6 of 108    0 of 108
+0.2  +0.0  0 of 108    0 of 108
+0.2  +0.4  10 of 108   90 of 108
+0.4  -0.4  6 of 108    0 of 108
+0.4  +0.0  0 of 108    0 of 108
+0.4  +0.4  8 of 108    108 of 108
====  ====  ==========  ==========

Loop settings of the rectifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Nominal case from power-up and the extremes, for the rates and limits the
lead engineer asked about (``python3 doc/studies/amp_loop/sweep.py``):

=====  ===  =====  ==========================  =========  =========  =====  ================  ============
w_a    kp   limit  power-up settled (periods)  THD x (%)  THD y (%)  g_reg  extremes failing  of them dead
=====  ===  =====  ==========================  =========  =========  =====  ================  ============
0.016  0    2      37.0                        1.35       0.54       1.050  90 of 128         61
0.016  0    4      26.2                        1.35       0.54       1.050  47 of 128         32
0.016  0.1  2      41.8                        1.79       0.66       1.064  86 of 128         62
0.016  0.1  4      28.1                        2.06       0.74       1.068  55 of 128         32
0.032  0    2      27.1                        1.35       0.54       1.050  44 of 128         32
0.032  0    4      24.1                        1.36       0.54       1.050  37 of 128         32
0.032  0.1  2      25.2                        1.79       0.67       1.064  39 of 128         32
0.032  0.1  4      20.2                        2.07       0.75       1.068  36 of 128         31
0.064  0    2      21.9                        1.36       0.54       1.050  37 of 128         32
0.064  0    4      30.8                        1.38       0.55       1.050  48 of 128         34
0.064  0.1  2      21.3                        1.80       0.67       1.064  36 of 128         30
0.064  0.1  4      25.6                        2.08       0.75       1.068  44 of 128         32
=====  ===  =====  ==========================  =========  =========  =====  ================  ============

Raising c_clamp lifts the ceiling of g_frac but trades dead runs for slow
ones (``python3 -m analysis.amp_loop --extremes --summary --set ...``):

===================  ================  ====  ========================================
change               extremes failing  dead  slowest power-up settle to 1 % (periods)
===================  ================  ====  ========================================
none                 44 of 128         32    52.4
c_clamp=2            48 of 128         26    58.9
c_clamp=3            50 of 128         20    58.9
c_clamp=3 limit=4    31 of 128         19    53.0
===================  ================  ====  ========================================

Sensitivity of the settled amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One parameter at a time from a kick (``python3
doc/studies/amp_loop/sensitivity.py``), A / A_ref - 1 in %:

=========  =====  =========  ==============
parameter  value  rectifier  quadrature PI
=========  =====  =========  ==============
nominal    0      +0.1       +2.5
delta      -0.04  -20.5      +2.7
delta      -0.02  -10.2      +2.6
delta      +0.02  +10.2      +2.4
delta      +0.04  +20.1      +2.3
d          -0.05  -0.0       -0.3
d          +0.05  +0.4       +5.4
x0         -0.4   +0.1       -26.7
x0         -0.2   +0.1       -14.5
x0         +0.2   +0.1       +28.0
x0         +0.4   +0.0       +70.4
e          -0.4   +0.0       +2.5
e          +0.4   +0.1       +2.5
lag        0.2    +0.1       +1.2
lag        0.4    +0.0       +0.4
b2         0.25   +0.1       -17.9
=========  =====  =========  ==============

What the model shows
--------------------

The rectifier loop as built regulates u, the F cell's own input, so its
settled amplitude does not move with x0, e, lag, d or b2 (within 0.4 %).
The nominal case settles to 1 % in 22.7 periods from a kick and 27.1 from
power-up, with THD 1.35 % on x and 0.54 % on y and g_reg = 1.050. The
draws and the grid still fail for four reasons:

- The tail's harmonic min with c held at c_clamp = 1.0 caps G at
  0.731 G_max (1 + e). The servo settles z near -x0, and u is divided by
  1 + z, so x0 = -0.4 lowers F's slope by 1.4. At e = -0.4 the cap is 1.14
  and every x0 = -0.4 run is dead (the 32 dead extremes, and 108 of 108
  grid runs). At e = -0.4 and x0 = 0, and at e = -0.2 and x0 = -0.4, g_frac
  must sit near its cap and the loop is too slow for the 60-period bench.
  Every dead draw has e of -0.24 or less.
- The integral rate scales with G, so c recovers from a low value as
  exp(-c). A power-up with c at -6 leaves G at 0.006 and the loop does
  not recover in 60 periods at any grid point. We estimate some 850 periods
  for the nominal case. The same wind-down follows a power-up with z at +3,
  where u sits at its -1 limit while the servo walks z down, the detector
  reads the full rectified output and eps sits at its floor of 1 - limit.
  594 of 810 such runs fail, 333 of them dead.
- The reference error delta moves the settled amplitude by about 5 % per
  0.01 (of the copy pair's half tail). With sigma(delta) = 0.02 the passing
  draws span -36 % to +31 % of A_ref. Keeping the worst of 30 samples
  within +-10 % needs delta within about +-0.02 there, so sigma(delta) near
  0.008. The quadrature detector does not have this term.
- At x0 = -0.4, e = +0.4 and b2 = 0.25 y reaches its I_O/16 clamp every
  cycle, and THD of y rises to 7.1 %.

Every power-up touches a state clamp in its first cycles (least state
0.062). From a kick the least state is 0.19 at nominal and 0.10 at
x0 = +0.4.

The quadrature PI regulates the amplitude of x and y rather than u. It
settles faster (14.1 periods from a kick, 19.1 from power-up at nominal)
and holds every state in the window above 0.146, but:

- Its settled u follows 1 / (1 + z), so x0 of +-0.4 moves the amplitude by
  +70 % and -27 %, and b2 = 0.25 by -18 %. At e = -0.4 and x0 = -0.4 the
  lowered F slope leaves too little G, and 21 of those 108 grid runs fail.
- It starts at full G and reads only the ac part of x and y. A power-up
  with x0 above about 1/16 drives u to its -1 limit while z is at its zero
  current rail, F's output of -1 keeps the servo on that rail, and x and y
  stay on their clamps or at a dc point. The detector sees no swing and
  holds G at G_max (1 + e), so the latch holds. 85 of the 500 draws fail
  this way from power-up (x0 from +0.08 up, e from -0.09 up), and so do
  the grid points with x0 = +0.4 and e of 0 or more. From a kick the start
  overshoot reaches the same state when both x0 and e are about +0.2 or
  more (7 draws, 90 grid runs). The rectifier loop escapes it because its
  detector reads the latched F output and lowers G.
- c_i at -6 also needs about 60 periods to recover at the discharge limit,
  so every c-low run is dead at 60 periods.

Neither loop, as modelled, meets the grid. The latch depends on how the F
cell and the servo behave with z at zero current, which the model takes as
u held at -1. That point must be checked at transistor level before either
detector is chosen on this evidence.

The circuit against the model
-----------------------------

The transistor-level loop differs from the model's nominal case in three
ways, which the model's keywords can follow but which the grid above does
not use:

- The limit is 2.5 times R (LA carries I(GD) against R of 2/5 I(GD)), not 2.
- The proportional path takes half the full-wave sum from the control
  diode, so it scales G by a factor that falls with the amplitude instead
  of adding kp eps to c.
- The clamp on gc sits near c = ln 4 (g_frac 0.8), not at 1.0.

At transistor level the F cell with z at zero current is not merely held
at u = -1: its stage biases come from I(z), so F is unbiased and the servo
gets no drive at all (review row B8 of doc/design_review.rst). The
schematic has a start-up clamp on z for this.


What was not run
----------------

- No transistor-level run. The model has no leakage into c or z and no
  clamp conduction on c, and it takes the lag at the unity rate rather than
  at the run's own frequency.
- delta enters only the rectifier's reference, and b1 was held at zero in
  the grid and the draws.
- The draws are one seed (1) of 500 samples. The test uses 30 samples of
  the same seed.
