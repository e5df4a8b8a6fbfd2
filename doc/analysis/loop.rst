Revised loop with the low-pass reference
=========================================

The transistor-level block no longer builds the loop of equation (6) of
Design of Wide-Tunable Translinear Second-Order Oscillators (sections 2 and 3)
as drawn. Both integrators are lossless, the 2x damping current is fed back
from a copy of x, and the F cell's input is referenced to a low-passed copy of
x (z) instead of I_O. Normalised with tau = 1 the loop is

::

    x' = G F(u) - 2 x - y + b1,    y' = x - b2,    z' = w_l (x - z)
    F(u) = 2u/(u^2 + 1),    u = x - z + x0

with b1 and b2 the input offsets of the two integrators, x0 the mismatch
between the copy of x into F and the copy into the low-pass, and w_l the
low-pass corner relative to the integrator rate. Currents are in units of the
state bias. In the circuit the F cell compares 1 + x with 1 + 2z - x, so it
really sees u = (x - z)/(1 + z) + x0. We call the first the plain form and the
second the circuit form (``--circuit``). f0 = 1/(2 pi), the small-signal
frequency of the loop without the low-pass, and f / f0 is the angular
frequency of the run.

Everything below comes from ``analysis/loop.py``, run from the repository
root. Each table names its command, and ``--table all`` prints every table in
about one minute on one core.

Solver and measurements
-----------------------

The solver, the chunking, the settling rule and the measurements are those of
``analysis/eq6.py`` (doc/analysis/eq6.rst): DOP853 at rtol 1e-10, a start from
rest with x kicked by 1e-6, blocks of 50 nominal periods until the last 20
cycles hold their swing within 0.2 %, then one more block. Peak x, f / f0 and
THD of x and y (harmonics 2 to 9) come from a coherent FFT over the last 20
whole periods. Cycles to 5 % count from the first rising crossing of x through
its rest value to the end of the first 10-cycle window whose swing spread is
under 5 %.

Note that x rests at b2, not at zero. Swings and crossings are taken about the
rest value, because a count taken about zero reads short when b2 is of the
order of the swing. A ring that decays is reported as no oscillation. It is
judged on the envelope of the last period of each block, because a decayed
ring ends in solver noise where crossings mean nothing.

Lag is modelled as a first-order node with its time constant set so that it
lags by the given angle at the frequency of the run, iterated until each node
is within 1e-4 rad. The F-path node sits on the copy of x into F, and the loop
node on the copy of x into the y integrator.

The start threshold G_start is taken from the eigenvalues of the loop
linearised at rest (bisection on the largest real part), not from simulated
growth. For the lag-free plain form it has the closed form

::

    G_start = 1 + w_l^2/(1 + 2 w_l),    f / f0 at start = sqrt(1 + 2 w_l)

which the tests check to 1e-7 in G, and short simulations 0.02 below and above
G_start die and grow.

Normal operation
----------------

Against G at w_l = 0.1 and 0.2:

``python3 -m analysis.loop --table gain``

===  ====  ======  ======  =========  =========  =============
w_l  G     f / f0  peak x  THD x (%)  THD y (%)  cycles to 5 %
===  ====  ======  ======  =========  =========  =============
0.1  1.05  1.0951  0.2358  0.93       0.31       66
0.1  1.10  1.0937  0.3499  1.98       0.66       36
0.1  1.15  1.0915  0.4353  2.99       0.99       27
0.1  1.20  1.0886  0.5067  3.94       1.31       23
0.2  1.05  1.1831  0.1689  0.44       0.15       126
0.2  1.10  1.1822  0.3081  1.43       0.48       46
0.2  1.15  1.1805  0.4014  2.38       0.79       32
0.2  1.20  1.1780  0.4766  3.27       1.09       25
===  ====  ======  ======  =========  =========  =============

Against w_l at G = 1.10:

``python3 -m analysis.loop --table lowpass``

====  ======  ======  =========  =========  =============
w_l   f / f0  peak x  THD x (%)  THD y (%)  cycles to 5 %
====  ======  ======  =========  =========  =============
0.05  1.0468  0.3620  2.21       0.74       33
0.1   1.0937  0.3499  1.98       0.66       36
0.2   1.1822  0.3081  1.43       0.48       46
0.3   1.2646  0.2411  0.82       0.27       73
====  ======  ======  =========  =========  =============

Start threshold, with the G/G_start that G = 1.10 gives:

``python3 -m analysis.loop --table threshold``

====  ====  ====  =======  ===============  ==============
w_l   x0    b2    G_start  f / f0 at start  1.10 / G_start
====  ====  ====  =======  ===============  ==============
0.05  0     0     1.0023   1.0488           1.0975
0.1   0     0     1.0083   1.0954           1.0909
0.2   0     0     1.0286   1.1832           1.0694
0.3   0     0     1.0563   1.2649           1.0414
0.1   0.05  0     1.0159   1.0954           1.0828
0.2   0.05  0     1.0363   1.1832           1.0615
0.1   0     -0.1  1.0083   1.0954           1.0909
0.1   0     0.1   1.0083   1.0954           1.0909
====  ====  ====  =======  ===============  ==============

The low-pass raises f to close to its value at start, sqrt(1 + 2 w_l)
(f / f0 = 1.0468 at w_l = 0.05 and 1.2646 at 0.3). f follows w_l nearly one
for one, so the spread of w_l (a ratio of bias currents and of capacitors)
enters the frequency budget directly.

At a fixed G the low-pass also raises G_start, from 1.0023 at w_l = 0.05 to
1.0563 at 0.3. Most of the fall in THD with w_l at G = 1.10 is this loss of
effective G, not a cleaner loop. The circuit measures the effective G as
G/G_start, so the aim of 1.10 is tabulated that way. The low and high rows,
1.045 and 1.155, are 2.5 sigma of a 2 % sigma(G), where the worst of 30
samples lies. The last row of each w_l adds x0 = 0.05 (2.5 sigma of the
0.02 x0 budget) to the high G.

``python3 -m analysis.loop --table aim``

====  ===========  ====  ======  ======  ======  =========  =========  =============
w_l   G / G_start  x0    G       f / f0  peak x  THD x (%)  THD y (%)  cycles to 5 %
====  ===========  ====  ======  ======  ======  =========  =========  =============
0.05  1.045        0     1.0474  1.0483  0.2455  1.05       0.35       60
0.05  1.100        0     1.1025  1.0467  0.3667  2.26       0.75       33
0.05  1.155        0     1.1576  1.0439  0.4573  3.40       1.13       25
0.05  1.155        0.05  1.1576  1.0425  0.4489  4.80       2.08       26
0.1   1.045        0     1.0537  1.0950  0.2460  1.01       0.34       62
0.1   1.100        0     1.1092  1.0934  0.3670  2.17       0.72       34
0.1   1.155        0     1.1646  1.0907  0.4573  3.27       1.09       25
0.1   1.155        0.05  1.1646  1.0893  0.4490  4.61       1.99       26
0.2   1.045        0     1.0749  1.1828  0.2481  0.94       0.31       65
0.2   1.100        0     1.1314  1.1812  0.3695  2.03       0.68       36
0.2   1.155        0     1.1880  1.1787  0.4597  3.06       1.02       27
0.2   1.155        0.05  1.1880  1.1773  0.4515  4.31       1.87       28
0.3   1.045        0     1.1038  1.2645  0.2512  0.89       0.30       68
0.3   1.100        0     1.1619  1.2629  0.3737  1.93       0.64       37
0.3   1.155        0     1.2200  1.2604  0.4644  2.91       0.97       27
0.3   1.155        0.05  1.2200  1.2591  0.4562  4.09       1.77       28
====  ===========  ====  ======  ======  ======  =========  =========  =============

Held at G/G_start = 1.10, THD of x stays between 2.26 and 1.93 % over the
whole w_l range. The low sample (1.045) needs 60 to 68 cycles from 1e-6, so the
bench length is set by it, as in the paper's loop.

Offsets
-------

Offset at the F input, G = 1.10:

``python3 -m analysis.loop --table offset``

===  ====  ======  ======  =========  =========  =============
w_l  x0    f / f0  peak x  THD x (%)  THD y (%)  cycles to 5 %
===  ====  ======  ======  =========  =========  =============
0.2  0     1.1822  0.3081  1.43       0.48       46
0.2  0.02  1.1821  0.3058  1.70       0.67       47
0.2  0.03  1.1819  0.3028  1.98       0.84       48
0.2  0.05  1.1815  0.2930  2.63       1.22       51
0.1  0     1.0937  0.3499  1.98       0.66       36
0.1  0.02  1.0935  0.3479  2.26       0.87       36
0.1  0.03  1.0933  0.3455  2.56       1.06       37
0.1  0.05  1.0927  0.3373  3.31       1.51       39
===  ====  ======  ======  =========  =========  =============

Integrator input offsets, G = 1.10 and w_l = 0.1:

``python3 -m analysis.loop --table bias``

===  ====  ======  ======  ======  ======  =========  =========
b1   b2    x dc    y dc    f / f0  peak x  THD x (%)  THD y (%)
===  ====  ======  ======  ======  ======  =========  =========
0    0     +0.000  +0.000  1.0937  0.3499  1.98       0.66
0.1  0     +0.000  +0.100  1.0937  0.3499  1.98       0.66
0    0.1   +0.100  -0.200  1.0937  0.3499  1.98       0.66
0.1  0.1   +0.100  -0.100  1.0937  0.3499  1.98       0.66
0    -0.1  -0.100  +0.200  1.0937  0.3499  1.98       0.66
0    0.3   +0.300  -0.600  1.0937  0.3499  1.98       0.66
0.3  0     +0.000  +0.300  1.0937  0.3499  1.98       0.66
===  ====  ======  ======  ======  ======  =========  =========

In the plain form the loop is invariant under a shift of x and z by b2 and of
y by b1 - 2 b2, so b1 and b2 move only the dc. f, THD and the cycle count are
identical in both orders of unequal b1 and b2 (tested at 0.1/0 and 0.1/0.3).
x rests at b2 and y at b1 - 2 b2 + 2G x0/(1 + x0^2), as the plan states.

Gain errors
-----------

Damping copy and integrator rates, G = 1.10 and w_l = 0.1:

``python3 -m analysis.loop --table errors``

=============  ====  ======  ======  =========  =========  =============
gain error on  gain  f / f0  peak x  THD x (%)  THD y (%)  cycles to 5 %
=============  ====  ======  ======  =========  =========  =============
none           1     1.0937  0.3499  1.98       0.66       36
damping        0.97  1.0897  0.4099  2.60       0.87       30
damping        1.03  1.0974  0.2822  1.35       0.45       49
x integrator   0.8   0.9786  0.3459  1.73       0.58       40
x integrator   1.2   1.1977  0.3525  2.21       0.73       33
y integrator   0.8   0.9982  0.3464  2.13       0.71       34
y integrator   1.2   1.1816  0.3524  1.86       0.62       38
=============  ====  ======  ======  =========  =========  =============

A damping copy low by 3 % acts like a larger G (THD 2.60 % against 1.98 %).
So the 2:1 damping copy belongs in the sigma(G) budget with the F cell, as the
plan has it. An integrator rate error moves f (0.9786 and 1.1977 for the x
integrator at 0.8 and 1.2) and THD far less.

Loop lag
--------

G = 1.10, w_l = 0.1. G_start is taken at the frequency of the growing mode.

``python3 -m analysis.loop --table lag``

======  ============  ==========  ======  ======  =========  =========  =============  =======
lag     F path (rad)  loop (rad)  f / f0  peak x  THD x (%)  THD y (%)  cycles to 5 %  G_start
======  ============  ==========  ======  ======  =========  =========  =============  =======
none    0             0           1.0937  0.3499  1.98       0.66       36             1.0083
F path  0.1           0           0.9987  0.3299  1.59       0.53       44             1.0203
F path  0.2           0           0.9127  0.2533  0.88       0.29       76             1.0541
loop    0             0.1         1.0830  0.4395  2.90       0.93       28             0.9624
loop    0             0.2         1.0625  0.5206  3.75       1.09       23             0.9169
both    0.1           0.1         0.9925  0.4342  2.55       0.82       31             0.9694
both    0.2           0.2         0.9003  0.5033  2.91       0.84       30             0.9407
======  ============  ==========  ======  ======  =========  =========  =============  =======

The behaviour is that of the paper's loop. Lag on the F path lowers f by
about G times the lag (0.9987 at 0.1 rad) and lowers the effective G. Lag
before the y integrator raises THD (3.75 % at 0.2 rad) and lowers G_start to
0.9169. With 0.1 rad on each the two partly cancel in THD but not in f
(0.9925). The F ratio set on the closed loop absorbs either, provided the
spread of the lag stays within the plan's budget.

The circuit form
----------------

The circuit form is the same loop with u divided by 1 + z. Two effects follow.

First, z rests at b2, so the small-signal gain of F is G/(1 + b2). G_start
scales exactly by 1 + b2, and b1 has no effect.

``python3 -m analysis.loop --table threshold --circuit``

====  ====  ====  =======  ===============  ==============
w_l   x0    b2    G_start  f / f0 at start  1.10 / G_start
====  ====  ====  =======  ===============  ==============
0.05  0     0     1.0023   1.0488           1.0975
0.1   0     0     1.0083   1.0954           1.0909
0.2   0     0     1.0286   1.1832           1.0694
0.3   0     0     1.0563   1.2649           1.0414
0.1   0.05  0     1.0159   1.0954           1.0828
0.2   0.05  0     1.0363   1.1832           1.0615
0.1   0     -0.1  0.9075   1.0954           1.2121
0.1   0     0.1   1.1092   1.0954           0.9917
====  ====  ====  =======  ===============  ==============

``python3 -m analysis.loop --table bias --circuit``

===  ====  ======  ======  ==============  ======  =========  =========
b1   b2    x dc    y dc    f / f0          peak x  THD x (%)  THD y (%)
===  ====  ======  ======  ==============  ======  =========  =========
0    0     +0.000  +0.000  1.0935          0.3503  2.67       1.11
0.1  0     +0.000  +0.100  1.0935          0.3503  2.67       1.11
0    0.1   +0.100  -0.200  no oscillation
0.1  0.1   +0.100  -0.100  no oscillation
0    -0.1  -0.100  +0.200  1.0865          0.4823  4.98       1.87
0    0.3   +0.300  -0.600  no oscillation
0.3  0     +0.000  +0.300  1.0935          0.3503  2.67       1.11
===  ====  ======  ======  ==============  ======  =========  =========

At G = 1.10 and w_l = 0.1 a b2 of +0.1 stops the loop, and -0.1 raises THD of
x to 4.98 %. In the plain form both rows are unchanged. The plan allows a
sigma(b2) of about 0.07 for headroom. In the circuit form that spreads G by
about the same fraction, against 2 % for the whole sigma(G). b2 must therefore be
counted in sigma(G), or the F cell's gain must be made to follow 1 + z. We
have not sized either.

Second, z carries a part of the fundamental (about w_l/omega of x), and the
division by 1 + z turns it into even harmonics. THD then rises with w_l
instead of falling.

``python3 -m analysis.loop --table lowpass --circuit``

====  ======  ======  =========  =========  =============
w_l   f / f0  peak x  THD x (%)  THD y (%)  cycles to 5 %
====  ======  ======  =========  =========  =============
0.05  1.0467  0.3621  2.42       0.89       33
0.1   1.0935  0.3503  2.67       1.11       36
0.2   1.1817  0.3094  3.13       1.46       46
0.3   1.2640  0.2433  3.07       1.50       73
====  ======  ======  =========  =========  =============

``python3 -m analysis.loop --table offset --circuit``

===  ====  ======  ======  =========  =========  =============
w_l  x0    f / f0  peak x  THD x (%)  THD y (%)  cycles to 5 %
===  ====  ======  ======  =========  =========  =============
0.2  0     1.1817  0.3094  3.13       1.46       46
0.2  0.02  1.1811  0.3064  3.23       1.51       47
0.2  0.03  1.1807  0.3031  3.36       1.58       48
0.2  0.05  1.1799  0.2927  3.71       1.78       51
0.1  0     1.0935  0.3503  2.67       1.11       36
0.1  0.02  1.0930  0.3479  2.86       1.22       36
0.1  0.03  1.0926  0.3452  3.09       1.36       37
0.1  0.05  1.0917  0.3366  3.71       1.71       39
===  ====  ======  ======  =========  =========  =============

``python3 -m analysis.loop --table aim --circuit``

====  ===========  ====  ======  ======  ======  =========  =========  =============
w_l   G / G_start  x0    G       f / f0  peak x  THD x (%)  THD y (%)  cycles to 5 %
====  ===========  ====  ======  ======  ======  =========  =========  =============
0.05  1.045        0     1.0474  1.0483  0.2456  1.27       0.50       60
0.05  1.100        0     1.1025  1.0466  0.3668  2.48       0.90       33
0.05  1.155        0     1.1576  1.0438  0.4574  3.61       1.28       25
0.05  1.155        0.05  1.1576  1.0416  0.4482  4.90       2.12       26
0.1   1.045        0     1.0537  1.0949  0.2464  1.66       0.74       62
0.1   1.100        0     1.1092  1.0931  0.3674  2.86       1.17       34
0.1   1.155        0     1.1646  1.0903  0.4577  3.94       1.53       25
0.1   1.155        0.05  1.1646  1.0875  0.4481  5.02       2.20       26
0.2   1.045        0     1.0749  1.1825  0.2493  2.48       1.18       66
0.2   1.100        0     1.1314  1.1804  0.3709  3.83       1.74       36
0.2   1.155        0     1.1880  1.1773  0.4611  4.90       2.14       27
0.2   1.155        0.05  1.1880  1.1733  0.4511  5.64       2.55       27
0.3   1.045        0     1.1038  1.2639  0.2536  3.20       1.56       68
0.3   1.100        0     1.1619  1.2614  0.3766  4.75       2.24       37
0.3   1.155        0     1.2200  1.2578  0.4673  5.88       2.69       27
0.3   1.155        0.05  1.2200  1.2527  0.4570  6.41       2.97       28
====  ===========  ====  ======  ======  ======  =========  =========  =============

At G/G_start = 1.10 THD of x is 2.48 % at w_l = 0.05 and 4.75 % at 0.3. With
the high G and x0 = 0.05 together it is 4.90 % at w_l = 0.05 and 5.02 % at
0.1, and it exceeds 5 % from w_l = 0.1 up. At w_l = 0.3 the high G alone gives
5.88 %. Taking both at 2.5 sigma at once is pessimistic (doc/analysis/eq6.rst
shows this for the paper's loop), but the margin is gone.

``--table gain``, ``lag``, ``errors`` and ``plan`` also run with
``--circuit``. They were run and are not reproduced here.

What the figures mean for the design
------------------------------------

* The effective G aim of 1.10 (G/G_start) holds over the whole w_l range in
  the plain form, THD of x 1.93 to 2.26 %, and 4.09 to 4.80 % at the high
  G with x0 = 0.05.
* w_l should sit at the low end, 0.05 to 0.1. The frequency shift and its
  spread grow with w_l, the settling slows (73 cycles at w_l = 0.3 and
  G = 1.10), and in the circuit form THD grows with w_l. The low end costs
  capacitor area, because w_l is the ratio of the low-pass bias to its
  capacitor.
* The x0 budget of 0.02 sigma holds in the plain form (3.31 % at
  x0 = 0.05, G = 1.10, w_l = 0.1). In the circuit form it holds only at
  w_l = 0.05, and only just, once the high G is added.
* In the circuit form the dc of x at the F cell (b2) is a gain error. It is
  not in the plan's sigma(G) budget and must be added or removed by design.
* Every figure here is behavioural. The transistor-level loop must confirm
  them.

Check against the plan
----------------------

The plan's figures were computed by scipy over 200 cycles from x = 1e-3. Our
runs start from 1e-6 and run until settled, which changes only the cycle
counts.

``python3 -m analysis.loop --table plan``

===================  ====  ===========  ======  ===========  ==============  =========  ==================
case                 G     plan f / f0  f / f0  f error (%)  plan THD x (%)  THD x (%)  THD error (points)
===================  ====  ===========  ======  ===========  ==============  =========  ==================
w_l = 0.1            1.10  1.094        1.0937  -0.03        1.98            1.98       +0.00
w_l = 0.1, b2 = 0.3  1.10  1.094        1.0937  -0.03        1.98            1.98       +0.00
w_l = 0.05           1.10  1.047        1.0468  -0.02        2.21            2.21       +0.00
w_l = 0.2            1.10  1.182        1.1822  +0.02        1.43            1.43       +0.00
w_l = 0.3            1.10  1.265        1.2646  -0.04        0.82            0.82       +0.00
x integrator 0.8     1.10  0.979        0.9786  -0.04        1.73            1.73       +0.00
x integrator 1.2     1.10  1.198        1.1977  -0.03        2.21            2.21       +0.00
damping copy 0.97    1.10  1.090        1.0897  -0.02        2.60            2.60       +0.00
x0 = 0.03            1.10  1.093        1.0933  +0.03        2.56            2.56       +0.00
x0 = 0.05            1.10  1.093        1.0927  -0.02        3.31            3.31       +0.00
loop lag 0.2 rad     1.10               1.0625               3.8             3.75       -0.05
loop lag 0.2 rad     0.95               1.0686               0.8             0.74       -0.06
===================  ====  ===========  ======  ===========  ==============  =========  ==================

Every figure of the plan is reproduced, f / f0 within 0.04 % and THD of x to
the printed digits. The two lag figures of the plan (0.2 rad before the second
integrator, G = 1.10 and 0.95) come out 0.05 and 0.06 points under the plan's
rounded 3.8 and 0.8 %. The plan's figures are those of the plain form.

Transistor comparison
---------------------

Transistor-level figures are not available yet. When they are, each point
goes in as G, w_l, f / f0 and THD of x in percent, with ``--effective`` when G
is the measured G/G_start and ``--circuit`` for the circuit form:

::

    python3 -m analysis.loop --table transistor --effective --circuit --point G W_L F_RATIO THD_PERCENT

``loop.compare(gain, w_l, f_ratio, thd)`` gives the same comparison from
Python, with THD as a fraction.

Tests
-----

``python3 -m pytest -q tests/test_loop.py`` runs 44 tests in about 20 s on one
core. They cover four of the plan's figures (w_l = 0.1 and 0.2, the damping
copy at 0.97, x0 = 0.05) to 0.5 % in f and 0.3 points in THD, the plan's
loop-lag figure, the F-path lag against G times the lag, w_l = 0 against
equation (6), G_start against the closed form at four values of w_l, short
simulations below and above G_start, a decaying loop, unequal b1 and b2 in
both orders with the dc they leave, the circuit form against the F cell's
ratio and its G_start against 1 + b2, THD rising with x0, the comparison
function and the transistor table, and bad arguments (negative w_l, G not
finite or zero, lags below zero or too large, bad form, THD given in percent).

Not computed
------------

* Anything at transistor level. G is the model's F gain, and the low-pass is an
  ideal first-order lag with no gain error of its own (the low-pass's dc gain
  error appears here only as part of x0).
* Mismatch samples. Offsets, gain errors and lags are set one at a time, and
  only the aim table combines G with x0.
* The circuit form with b2 and x0 together.
* Node poles inside the low-pass, and noise, supply and temperature.
