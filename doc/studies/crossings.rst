Corners and crossings of osc_core
=================================

osc_core (cells/osc_core.spice) is the log-domain quadrature oscillator. Its
frequency is set by the control current I_O into port IO, and it integrates on
two 2 pF MiM capacitors. At tt, 27 C and 20 nA the schematic runs at
45.73 kHz. The specification binds at five corners (tt, ss_cold, ff_hot,
sf_cold and fs_hot, all at 3.3 V) and leaves the full process and temperature
sweep to characterisation outside sign-off. This note covers that sweep on
the schematic, with the MiM corners crossed against the transistor corners
and two points at a 3.0 V supply.

Points
------

We ran 27 points:

* tt, ss, ff, sf and fs at -40, 27 and 85 C, with nominal MiM at 3.3 V
  (15 points).
* Each transistor corner with low and with high MiM at 3.3 V (10 points): tt
  at 27 C, ss and sf at -40 C, ff and fs at 85 C. Four of them are the
  specification corners ss_cold, ff_hot, sf_cold and fs_hot.
* Slow and cold at low supply: ss at -40 C with low MiM at 3.0 V.
* Fast and hot at low supply: ff at 85 C with high MiM at 3.0 V.

Every point runs the osc testbench at 2, 20 and 200 nA, the tune testbench
(2, 6.32, 20, 63.2 and 200 nA) and the supply testbench (20 nA). The models come from the corner sections of the
kit's combined sky130 library, without mismatch. A MiM corner is set by
including parameters_cap_low.spice or parameters_cap_high.spice after the
section, as for the specification corners. The specification corners also
name a resistor corner, but osc_core holds no resistor, so no resistor
parameters are included.

The supply testbench moves the supply by -0.3, 0 and +0.3 V about the deck's
vdd. At the two 3.0 V points it therefore steps 2.7, 3.0 and 3.3 V, and its
df is taken against 2.7 V rather than the 3.0 V that supply_pushing names.
The testbench's own 3.0, 3.3 and 3.6 V reading at the matching specification
corners (ss_cold and ff_hot) is given beside them under Supply.

Running the study
-----------------

From the repository root, with ``PDK_ROOT`` pointing at the kit::

    EIS_WORKERS=5 python3 -m analysis.crossings

The 135 decks (297 transient runs) are spread over EIS_WORKERS ngspice
processes (4 if unset), each with one thread. With 5 workers on an 8-core
machine the study took 475 s. Every deck has its own folder under
build/studies/crossings, named by point and testbench (for example
``ss_m40_low_3v0/osc_200n``). The post scripts in benches/ are called as
functions on the written records. A deck that ngspice rejects, a missing
record or a figure that is not a finite number stops the study with an error
and no table. Three full runs gave the same figures.

The judging code is covered by the tests below, which do not start ngspice::

    python3 -m pytest -q tests/test_crossings.py tests/test_osc_core.py

Limits
------

The limits are read from signoff/osc.limits.toml. Every value that feeds a
row is judged, and the results table shows the worst one.

.. list-table::
   :header-rows: 1

   * - row
     - values judged
     - limit
     - shown as
   * - freq_20n
     - osc f at 20 nA
     - 30 to 70 kHz
     - the value
   * - tune_slope
     - the four tune slopes
     - 0.9 to 1.1
     - farthest from 1
   * - settle
     - osc settle at 2, 20 and 200 nA
     - at most 5 %
     - largest
   * - thd_20n
     - osc THD of OUTI and of OUTQ at 20 nA
     - at most 5 %
     - largest
   * - idd_20n
     - osc supply current at 20 nA
     - at most 1 uA
     - the value
   * - supply_pushing
     - the two supply df values
     - -5 to +5 %
     - farthest from 0

A value on a limit passes. Where a run does not oscillate, the post scripts
print f = 0 and settle and THD of 100 %, and a tune segment with a dead end
gets a slope of 0. Each of these fails its row.

Results
-------

+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| process | T (C) | MiM     | VDD (V) | spec corner | f at 20 nA (kHz) | worst slope | worst settle (%) | worst THD (%) | IDD (uA) | worst df (%) | misses             |
+=========+=======+=========+=========+=============+==================+=============+==================+===============+==========+==============+====================+
| tt      | -40   | nominal | 3.3     |             | 59.18            | 1.015       | 0.18             | 2.80          | 0.863    | +0.08        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| tt      | 27    | nominal | 3.3     | tt          | 45.73            | 1.012       | 0.13             | 2.33          | 0.859    | +0.13        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| tt      | 85    | nominal | 3.3     |             | 37.80            | 0.000       | 100.00           | 1.45          | 0.850    | +0.15        | tune_slope, settle |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| ss      | -40   | nominal | 3.3     |             | 60.74            | 1.015       | 0.29             | 2.47          | 0.865    | +0.13        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| ss      | 27    | nominal | 3.3     |             | 46.77            | 1.013       | 0.10             | 2.03          | 0.861    | +0.13        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| ss      | 85    | nominal | 3.3     |             | 38.65            | 0.000       | 100.00           | 1.32          | 0.853    | +0.14        | tune_slope, settle |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| ff      | -40   | nominal | 3.3     |             | 57.61            | 1.014       | 0.25             | 3.17          | 0.862    | +0.09        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| ff      | 27    | nominal | 3.3     |             | 44.66            | 1.011       | 0.10             | 2.65          | 0.858    | +0.14        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| ff      | 85    | nominal | 3.3     |             | 36.91            | 0.000       | 100.00           | 1.45          | 0.845    | +0.17        | tune_slope, settle |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| sf      | -40   | nominal | 3.3     |             | 57.32            | 1.014       | 0.21             | 3.60          | 0.856    | +0.10        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| sf      | 27    | nominal | 3.3     |             | 44.61            | 1.012       | 0.10             | 3.05          | 0.853    | +0.13        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| sf      | 85    | nominal | 3.3     |             | 36.99            | 0.000       | 100.00           | 0.95          | 0.833    | +0.15        | tune_slope, settle |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| fs      | -40   | nominal | 3.3     |             | 60.98            | 1.015       | 0.28             | 2.89          | 0.869    | +0.09        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| fs      | 27    | nominal | 3.3     |             | 46.78            | 1.013       | 0.09             | 2.20          | 0.865    | +0.14        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| fs      | 85    | nominal | 3.3     |             | 38.47            | 0.000       | 100.00           | 1.41          | 0.858    | +0.17        | tune_slope, settle |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| tt      | 27    | low     | 3.3     |             | 50.78            | 1.012       | 0.17             | 2.79          | 0.865    | +0.13        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| tt      | 27    | high    | 3.3     |             | 41.33            | 1.012       | 0.08             | 1.96          | 0.855    | +0.13        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| ss      | -40   | low     | 3.3     | ss_cold     | 67.40            | 1.015       | 0.28             | 3.02          | 0.870    | +0.14        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| ss      | -40   | high    | 3.3     |             | 54.94            | 1.016       | 0.19             | 2.03          | 0.860    | +0.09        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| ff      | 85    | low     | 3.3     |             | 41.02            | 0.000       | 100.00           | 1.87          | 0.851    | +0.18        | tune_slope, settle |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| ff      | 85    | high    | 3.3     | ff_hot      | 33.34            | 0.000       | 100.00           | 1.12          | 0.841    | +0.17        | tune_slope, settle |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| sf      | -40   | low     | 3.3     | sf_cold     | 63.63            | 1.014       | 0.34             | 3.91          | 0.862    | +0.10        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| sf      | -40   | high    | 3.3     |             | 51.84            | 1.014       | 0.14             | 3.37          | 0.852    | +0.11        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| fs      | 85    | low     | 3.3     |             | 42.75            | 0.000       | 100.00           | 1.87          | 0.863    | +0.16        | tune_slope, settle |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| fs      | 85    | high    | 3.3     | fs_hot      | 34.76            | 0.000       | 100.00           | 1.04          | 0.853    | +0.15        | tune_slope, settle |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| ss      | -40   | low     | 3.0     |             | 67.31            | 1.017       | 0.24             | 3.07          | 0.869    | +0.32        | none               |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+
| ff      | 85    | high    | 3.0     |             | 33.31            | 0.000       | 100.00           | 1.12          | 0.841    | +0.15        | tune_slope, settle |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------------------+

17 of the 27 points meet every row. The 10 points at 85 C all miss
tune_slope and settle, and no point at -40 C or 27 C misses a row.

Over all points, f at 20 nA lies from 33.31 kHz (ff, 85 C, high MiM, 3.0 V)
to 67.40 kHz (ss_cold). Every tune segment with both ends oscillating has a
slope within 0.017 of 1. The worst THD is 3.91 % (sf_cold), the supply
current at 20 nA is 0.833 to 0.870 uA, and the largest supply df is
+0.18 % at the 3.3 V points and +0.32 % at the 3.0 V points. Settling stays at or below 0.34 % wherever the block oscillates.

At tt and 27 C, low MiM moves f at 20 nA from 45.73 to 50.78 kHz and high
MiM to 41.33 kHz. Between -40 and 85 C at nominal MiM, f at 20 nA falls
by 35.5 to 36.9 % at every process corner (tt from 59.18 to 37.80 kHz).

Supply
------

+---------+-------+------+---------+-------------+-----------------+-------------+-------------+--------------+------------+-------------+
| process | T (C) | MiM  | VDD (V) | spec corner | supplies (V)    | f low (kHz) | f mid (kHz) | f high (kHz) | df mid (%) | df high (%) |
+=========+=======+======+=========+=============+=================+=============+=============+==============+============+=============+
| ss      | -40   | low  | 3.3     | ss_cold     | 3.0 / 3.3 / 3.6 | 67.31       | 67.40       | 67.38        | +0.14      | +0.11       |
+---------+-------+------+---------+-------------+-----------------+-------------+-------------+--------------+------------+-------------+
| ff      | 85    | high | 3.3     | ff_hot      | 3.0 / 3.3 / 3.6 | 33.31       | 33.34       | 33.37        | +0.08      | +0.17       |
+---------+-------+------+---------+-------------+-----------------+-------------+-------------+--------------+------------+-------------+
| ss      | -40   | low  | 3.0     |             | 2.7 / 3.0 / 3.3 | 67.18       | 67.31       | 67.40        | +0.18      | +0.32       |
+---------+-------+------+---------+-------------+-----------------+-------------+-------------+--------------+------------+-------------+
| ff      | 85    | high | 3.0     |             | 2.7 / 3.0 / 3.3 | 33.29       | 33.31       | 33.34        | +0.08      | +0.15       |
+---------+-------+------+---------+-------------+-----------------+-------------+-------------+--------------+------------+-------------+

Over its own 3.0 to 3.6 V the supply testbench moves f by at most +0.14 % at
ss_cold and +0.17 % at ff_hot. At the 3.0 V points, stepping 2.7 to 3.3 V,
the largest change is +0.32 % (ss, -40 C, low MiM). The osc testbench at 3.0 V
is in the osc table below. At ss, -40 C, low MiM and 200 nA it runs at
679.83 kHz and settles to 0.24 % (679.87 kHz and 0.21 % at 3.3 V).

Points that miss a row
----------------------

All ten are at 85 C. At each of them the osc testbench finds no oscillation
at 2 nA, which fails settle, and the tune testbench finds none at 2 nA, and at
eight of them also none at 6.32 nA, which fails tune_slope. The tune and osc
figures behind these rows are:

+---------+-------+---------+---------+--------------+-----------------+---------------+-----------------+----------------+-----------------+------------------+------------------+-------------------+
| process | T (C) | MiM     | VDD (V) | f 2 nA (kHz) | f 6.32 nA (kHz) | f 20 nA (kHz) | f 63.2 nA (kHz) | f 200 nA (kHz) | slope 2 to 6.32 | slope 6.32 to 20 | slope 20 to 63.2 | slope 63.2 to 200 |
+=========+=======+=========+=========+==============+=================+===============+=================+================+=================+==================+==================+===================+
| tt      | 85    | nominal | 3.3     | 0.00         | 0.00            | 37.80         | 118.66          | 380.60         | 0.000           | 0.000            | 0.994            | 1.012             |
+---------+-------+---------+---------+--------------+-----------------+---------------+-----------------+----------------+-----------------+------------------+------------------+-------------------+
| ss      | 85    | nominal | 3.3     | 0.00         | 0.00            | 38.65         | 121.25          | 389.28         | 0.000           | 0.000            | 0.994            | 1.013             |
+---------+-------+---------+---------+--------------+-----------------+---------------+-----------------+----------------+-----------------+------------------+------------------+-------------------+
| ff      | 85    | nominal | 3.3     | 0.00         | 0.00            | 36.91         | 115.96          | 371.73         | 0.000           | 0.000            | 0.995            | 1.011             |
+---------+-------+---------+---------+--------------+-----------------+---------------+-----------------+----------------+-----------------+------------------+------------------+-------------------+
| sf      | 85    | nominal | 3.3     | 0.00         | 0.00            | 36.99         | 116.13          | 372.54         | 0.000           | 0.000            | 0.994            | 1.012             |
+---------+-------+---------+---------+--------------+-----------------+---------------+-----------------+----------------+-----------------+------------------+------------------+-------------------+
| fs      | 85    | nominal | 3.3     | 0.00         | 12.19           | 38.47         | 120.82          | 387.80         | 0.000           | 0.998            | 0.995            | 1.012             |
+---------+-------+---------+---------+--------------+-----------------+---------------+-----------------+----------------+-----------------+------------------+------------------+-------------------+
| ff      | 85    | low     | 3.3     | 0.00         | 0.00            | 41.02         | 128.81          | 412.77         | 0.000           | 0.000            | 0.994            | 1.011             |
+---------+-------+---------+---------+--------------+-----------------+---------------+-----------------+----------------+-----------------+------------------+------------------+-------------------+
| ff      | 85    | high    | 3.3     | 0.00         | 0.00            | 33.34         | 104.79          | 336.10         | 0.000           | 0.000            | 0.995            | 1.012             |
+---------+-------+---------+---------+--------------+-----------------+---------------+-----------------+----------------+-----------------+------------------+------------------+-------------------+
| fs      | 85    | low     | 3.3     | 0.00         | 13.56           | 42.75         | 134.18          | 430.46         | 0.000           | 0.997            | 0.994            | 1.012             |
+---------+-------+---------+---------+--------------+-----------------+---------------+-----------------+----------------+-----------------+------------------+------------------+-------------------+
| fs      | 85    | high    | 3.3     | 0.00         | 0.00            | 34.76         | 109.21          | 350.73         | 0.000           | 0.000            | 0.995            | 1.013             |
+---------+-------+---------+---------+--------------+-----------------+---------------+-----------------+----------------+-----------------+------------------+------------------+-------------------+
| ff      | 85    | high    | 3.0     | 0.00         | 0.00            | 33.31         | 104.73          | 335.90         | 0.000           | 0.000            | 0.996            | 1.012             |
+---------+-------+---------+---------+--------------+-----------------+---------------+-----------------+----------------+-----------------+------------------+------------------+-------------------+

+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| process | T (C) | MiM     | VDD (V) | f (kHz) 2 nA | settle (%) 2 nA | cycles 2 nA | f (kHz) 20 nA | settle (%) 20 nA | cycles 20 nA | f (kHz) 200 nA | settle (%) 200 nA | cycles 200 nA |
+=========+=======+=========+=========+==============+=================+=============+===============+==================+==============+================+===================+===============+
| tt      | 85    | nominal | 3.3     | 0.00         | 100.00          | 2           | 37.80         | 0.05             | 66           | 380.60         | 0.07              | 65            |
+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| ss      | 85    | nominal | 3.3     | 0.00         | 100.00          | 8           | 38.65         | 0.09             | 67           | 389.28         | 0.03              | 66            |
+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| ff      | 85    | nominal | 3.3     | 0.00         | 100.00          | 1           | 36.91         | 0.02             | 64           | 371.73         | 0.02              | 63            |
+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| sf      | 85    | nominal | 3.3     | 0.00         | 100.00          | 1           | 36.99         | 0.05             | 64           | 372.54         | 0.02              | 64            |
+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| fs      | 85    | nominal | 3.3     | 0.00         | 100.00          | 13          | 38.47         | 0.04             | 66           | 387.80         | 0.04              | 65            |
+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| ss      | -40   | low     | 3.3     | 6.86         | 0.08            | 118         | 67.40         | 0.28             | 114          | 679.87         | 0.21              | 114           |
+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| ff      | 85    | low     | 3.3     | 0.00         | 100.00          | 1           | 41.02         | 0.04             | 72           | 412.77         | 0.05              | 72            |
+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| ff      | 85    | high    | 3.3     | 0.00         | 100.00          | 1           | 33.34         | 0.00             | 58           | 336.10         | 0.04              | 57            |
+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| fs      | 85    | low     | 3.3     | 0.00         | 100.00          | 15          | 42.75         | 0.04             | 74           | 430.46         | 0.05              | 74            |
+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| fs      | 85    | high    | 3.3     | 0.00         | 100.00          | 12          | 34.76         | 0.04             | 60           | 350.73         | 0.01              | 59            |
+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| ss      | -40   | low     | 3.0     | 6.86         | 0.18            | 118         | 67.31         | 0.16             | 113          | 679.83         | 0.24              | 111           |
+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| ff      | 85    | high    | 3.0     | 0.00         | 100.00          | 1           | 33.31         | 0.03             | 58           | 335.90         | 0.04              | 57            |
+---------+-------+---------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+

The cycles column counts the whole cycles between rising crossings of OUTI in
the record. The osc testbench judges a run as oscillating only when at least 10
cycles are counted, each of the last 10 swings at least 0.05 I_O peak to peak,
and the last of them holds at least 0.95 of the first (benches/wave.py).

**tt, 85 C, nominal MiM, 3.3 V.** At 2 nA the osc testbench counts 2 cycles
and finds no oscillation, so settle reads 100 %. The tune testbench has no
oscillation at 2 or 6.32 nA, so its two lower slopes read 0. The segments
above 20 nA give 0.994 and 1.012, and 20 and 200 nA settle to 0.05 and 0.07 %.

**ss, 85 C, nominal MiM, 3.3 V.** At 2 nA the osc testbench counts 8 cycles
and finds no oscillation (settle 100 %). The tune testbench has no
oscillation at 2 or 6.32 nA (two slopes of 0). The segments above 20 nA give
0.994 and 1.013.

**ff, 85 C, nominal MiM, 3.3 V.** At 2 nA the osc testbench counts 1 cycle
and finds no oscillation (settle 100 %). The tune testbench has no
oscillation at 2 or 6.32 nA (two slopes of 0). The segments above 20 nA give
0.995 and 1.011.

**sf, 85 C, nominal MiM, 3.3 V.** At 2 nA the osc testbench counts 1 cycle
and finds no oscillation (settle 100 %). The tune testbench has no
oscillation at 2 or 6.32 nA (two slopes of 0). The segments above 20 nA give
0.994 and 1.012.

**fs, 85 C, nominal MiM, 3.3 V.** At 2 nA the osc testbench counts 13 cycles
but does not judge them an oscillation (settle 100 %). The tune testbench
finds no oscillation at 2 nA only, so the first slope reads 0. At 6.32 nA it
runs at 12.19 kHz, and the other three slopes are 0.998, 0.995 and 1.012.

**ff, 85 C, low MiM, 3.3 V.** At 2 nA the osc testbench counts 1 cycle and
finds no oscillation (settle 100 %). The tune testbench has no oscillation at
2 or 6.32 nA (two slopes of 0). The segments above 20 nA give 0.994 and
1.011.

**ff_hot (ff, 85 C, high MiM, 3.3 V).** At 2 nA the osc testbench counts 1
cycle and finds no oscillation (settle 100 %). The tune testbench has no
oscillation at 2 or 6.32 nA (two slopes of 0). The segments above 20 nA give
0.995 and 1.012. This is a specification corner, so the same misses hold
for the binding settle and tune_slope rows on the schematic.

**fs, 85 C, low MiM, 3.3 V.** At 2 nA the osc testbench counts 15 cycles but
does not judge them an oscillation (settle 100 %). The tune testbench finds
no oscillation at 2 nA only (first slope 0). At 6.32 nA it runs at
13.56 kHz, and the other three slopes are 0.997, 0.994 and 1.012.

**fs_hot (fs, 85 C, high MiM, 3.3 V).** At 2 nA the osc testbench counts 12
cycles but does not judge them an oscillation (settle 100 %). The tune
testbench has no oscillation at 2 or 6.32 nA (two slopes of 0). The segments
above 20 nA give 0.995 and 1.013. This is a specification corner as well.

**ff, 85 C, high MiM, 3.0 V.** At 2 nA the osc testbench counts 1 cycle and
finds no oscillation (settle 100 %). The tune testbench has no oscillation at
2 or 6.32 nA (two slopes of 0). The segments above 20 nA give 0.996 and
1.012. The same point at 3.3 V (ff_hot) misses the same rows.

We did not measure why the block does not oscillate at 2 nA and 85 C. No
operating point, probe or start-threshold run was made at these points.

Not run
-------

* The extracted netlist. osc_core has no layout yet, and the specification
  binds on the extracted netlist.
* Mismatch. Every point uses a corner section without mismatch.
* MiM corners at the other temperatures of each transistor corner (for
  example tt at -40 C with low MiM), temperatures other than -40, 27 and
  85 C, and supplies other than 3.0 and 3.3 V for the osc and tune
  testbenches.
* The resistor corners of the specification corners, which have no device
  to act on in osc_core.
* The stretch rows (THD at most 2 %, settle at 1 nA, frequency sigma and core
  area). THD and supply current at 2 and 200 nA were computed by the post
  script but are not judged, because no row binds them.
