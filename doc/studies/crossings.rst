Corners and crossings of osc_core
=================================

osc_core (cells/osc_core.spice) is the log-domain quadrature oscillator. Its
frequency is set by the control current I_O into port IO, and it integrates on
two 2 pF MiM capacitors. At tt, 27 C and 20 nA the schematic runs at
46.20 kHz. The specification binds at five corners (tt, ss_cold, ff_hot,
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
machine the study took 475 s on the first osc_core cell. Every deck has its own folder under
build/studies/crossings, named by point and testbench (for example
``ss_m40_low_3v0/osc_200n``). The post scripts in benches/ are called as
functions on the written records. A deck that ngspice rejects, a missing
record or a figure that is not a finite number stops the study with an error
and no table. On the first cell three full runs gave the same figures. The
tables below are from one run on the present cell.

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

+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| process | T (C) | MiM     | VDD (V) | spec corner | f at 20 nA (kHz) | worst slope | worst settle (%) | worst THD (%) | IDD (uA) | worst df (%) | misses |
+=========+=======+=========+=========+=============+==================+=============+==================+===============+==========+==============+========+
| tt      | -40   | nominal | 3.3     |             | 59.80            | 1.016       | 0.23             | 3.16          | 0.881    | +0.05        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| tt      | 27    | nominal | 3.3     | tt          | 46.20            | 1.013       | 0.11             | 2.82          | 0.881    | +0.13        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| tt      | 85    | nominal | 3.3     |             | 38.18            | 1.012       | 0.09             | 2.42          | 0.880    | +0.15        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| ss      | -40   | nominal | 3.3     |             | 61.39            | 1.016       | 0.25             | 2.94          | 0.881    | +0.12        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| ss      | 27    | nominal | 3.3     |             | 47.27            | 1.014       | 0.08             | 2.60          | 0.881    | +0.11        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| ss      | 85    | nominal | 3.3     |             | 39.06            | 1.013       | 0.09             | 2.24          | 0.879    | +0.14        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| ff      | -40   | nominal | 3.3     |             | 58.20            | 1.015       | 0.24             | 3.41          | 0.880    | +0.03        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| ff      | 27    | nominal | 3.3     |             | 45.11            | 1.011       | 0.07             | 3.05          | 0.881    | +0.13        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| ff      | 85    | nominal | 3.3     |             | 37.27            | 1.015       | 0.05             | 2.59          | 0.881    | +0.17        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| sf      | -40   | nominal | 3.3     |             | 57.85            | 1.014       | 0.19             | 3.74          | 0.873    | +0.06        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| sf      | 27    | nominal | 3.3     |             | 45.02            | 1.012       | 0.09             | 3.34          | 0.874    | +0.13        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| sf      | 85    | nominal | 3.3     |             | 37.31            | 1.024       | 0.09             | 2.91          | 0.874    | +0.15        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| fs      | -40   | nominal | 3.3     |             | 61.68            | 1.020       | 0.33             | 3.61          | 0.887    | -0.07        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| fs      | 27    | nominal | 3.3     |             | 47.30            | 1.013       | 0.06             | 2.98          | 0.887    | +0.11        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| fs      | 85    | nominal | 3.3     |             | 38.89            | 1.013       | 0.03             | 2.50          | 0.886    | +0.16        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| tt      | 27    | low     | 3.3     |             | 51.36            | 1.013       | 0.12             | 3.21          | 0.887    | +0.14        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| tt      | 27    | high    | 3.3     |             | 41.72            | 1.013       | 0.07             | 2.52          | 0.875    | +0.13        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| ss      | -40   | low     | 3.3     | ss_cold     | 68.20            | 1.016       | 0.27             | 3.40          | 0.887    | +0.12        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| ss      | -40   | high    | 3.3     |             | 55.47            | 1.017       | 0.20             | 2.58          | 0.877    | +0.09        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| ff      | 85    | low     | 3.3     |             | 41.52            | 1.015       | 0.08             | 2.98          | 0.887    | +0.16        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| ff      | 85    | high    | 3.3     | ff_hot      | 33.62            | 1.015       | 0.06             | 2.35          | 0.876    | +0.17        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| sf      | -40   | low     | 3.3     | sf_cold     | 64.29            | 1.015       | 0.31             | 3.91          | 0.879    | +0.05        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| sf      | -40   | high    | 3.3     |             | 52.24            | 1.015       | 0.15             | 3.65          | 0.868    | +0.06        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| fs      | 85    | low     | 3.3     |             | 43.28            | 1.012       | 0.13             | 2.96          | 0.893    | +0.16        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| fs      | 85    | high    | 3.3     | fs_hot      | 35.11            | 1.013       | 0.03             | 2.19          | 0.880    | +0.16        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| ss      | -40   | low     | 3.0     |             | 68.14            | 1.021       | 0.23             | 3.48          | 0.886    | -0.52        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+
| ff      | 85    | high    | 3.0     |             | 33.60            | 1.015       | 0.06             | 2.35          | 0.875    | +0.15        | none   |
+---------+-------+---------+---------+-------------+------------------+-------------+------------------+---------------+----------+--------------+--------+

All 27 points meet every row.

Over all points, f at 20 nA lies from 33.60 kHz (ff, 85 C, high MiM, 3.0 V)
to 68.20 kHz (ss_cold). Every tune segment has a slope within 0.024 of 1,
the worst being 1.024 (sf, 85 C). The worst THD is 3.91 % (sf_cold), and the
supply current at 20 nA is 0.868 to 0.893 uA.

At tt and 27 C, low MiM moves f at 20 nA from 46.20 to 51.36 kHz and high
MiM to 41.72 kHz. Between -40 and 85 C at nominal MiM, f at 20 nA falls
by 35.5 to 36.9 % at every process corner (tt from 59.80 to 38.18 kHz).

Supply
------

+---------+-------+------+---------+-------------+-----------------+-------------+-------------+--------------+------------+-------------+
| process | T (C) | MiM  | VDD (V) | spec corner | supplies (V)    | f low (kHz) | f mid (kHz) | f high (kHz) | df mid (%) | df high (%) |
+=========+=======+======+=========+=============+=================+=============+=============+==============+============+=============+
| ss      | -40   | low  | 3.3     | ss_cold     | 3.0 / 3.3 / 3.6 | 68.14       | 68.20       | 68.22        | +0.09      | +0.12       |
+---------+-------+------+---------+-------------+-----------------+-------------+-------------+--------------+------------+-------------+
| ff      | 85    | high | 3.3     | ff_hot      | 3.0 / 3.3 / 3.6 | 33.60       | 33.62       | 33.65        | +0.08      | +0.17       |
+---------+-------+------+---------+-------------+-----------------+-------------+-------------+--------------+------------+-------------+
| ss      | -40   | low  | 3.0     |             | 2.7 / 3.0 / 3.3 | 68.50       | 68.14       | 68.20        | -0.52      | -0.43       |
+---------+-------+------+---------+-------------+-----------------+-------------+-------------+--------------+------------+-------------+
| ff      | 85    | high | 3.0     |             | 2.7 / 3.0 / 3.3 | 33.57       | 33.60       | 33.62        | +0.08      | +0.15       |
+---------+-------+------+---------+-------------+-----------------+-------------+-------------+--------------+------------+-------------+

Over its own 3.0 to 3.6 V the supply testbench moves f by at most +0.12 % at
ss_cold and +0.17 % at ff_hot. At the 3.0 V points, stepping 2.7 to 3.3 V,
the largest change is -0.52 % (ss, -40 C, low MiM), where 2.7 V lies below
the specification's supply range. At ss, -40 C, low MiM and 200 nA the osc
testbench at 3.0 V runs at 693.90 kHz and settles to 0.19 % (689.22 kHz and
0.27 % at 3.3 V):

+---------+-------+------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| process | T (C) | MiM  | VDD (V) | f (kHz) 2 nA | settle (%) 2 nA | cycles 2 nA | f (kHz) 20 nA | settle (%) 20 nA | cycles 20 nA | f (kHz) 200 nA | settle (%) 200 nA | cycles 200 nA |
+=========+=======+======+=========+==============+=================+=============+===============+==================+==============+================+===================+===============+
| ss      | -40   | low  | 3.3     | 6.93         | 0.16            | 118         | 68.20         | 0.26             | 115          | 689.22         | 0.27              | 115           |
+---------+-------+------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| ff      | 85    | high | 3.3     | 3.29         | 0.00            | 57          | 33.62         | 0.04             | 59           | 339.63         | 0.06              | 58            |
+---------+-------+------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| ss      | -40   | low  | 3.0     | 6.93         | 0.11            | 119         | 68.14         | 0.23             | 115          | 693.90         | 0.19              | 113           |
+---------+-------+------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+
| ff      | 85    | high | 3.0     | 3.29         | 0.00            | 57          | 33.60         | 0.04             | 59           | 339.42         | 0.06              | 58            |
+---------+-------+------+---------+--------------+-----------------+-------------+---------------+------------------+--------------+----------------+-------------------+---------------+


The first osc_core cell
-----------------------

On the first osc_core cell the same study found 10 points that missed
tune_slope and settle, every one at 85 C. At each of them the loop did not
start at 2 nA, and at eight of them not at 6.32 nA either, while 20 and
200 nA settled to 0.09 % or less. The F cell's tails had too little drain
voltage there, and the bias change of doc/analysis.rst (F-cell tails at
85 C and low current) mended it. The present cell's results above replace
that run.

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
