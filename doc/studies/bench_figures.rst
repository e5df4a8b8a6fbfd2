Loop gain and headroom figures of the osc bench
===============================================

The F cell's tail XTO (in f_lp) mirrors the control branch at the top of
osc_core. XGL is a pfet of N_GL unit fingers on pb, so it saturates at
N_GL I_O/2. The exponential device XGE lies between XGL's drain gm and the
nfet diode XGD of N_GD fingers, and XTO copies XGD with N_TO fingers. The
loop gain is G = I(XTO)/I_O, and its ceiling is
G_max = (N_TO/N_GD)(N_GL/2). While the amplitude loop regulates, XGL sits in
weak inversion and in triode, and it carries its saturated current times
1 - exp(-(V(VDD) - V(gm))/U_T).

Figures
-------

The osc bench (benches/osc.sp) writes V(gm) and the supply node beside the
output, supply and control currents, and benches/osc_post.py prints three
figures after idd_ua:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - taken as
   * - g_frac
     - 1 - exp(-(V(VDD) - V(gm))/U_T)
     - time mean over the window
   * - g_reg
     - G_max g_frac
     - time mean over the window
   * - headroom
     - 2 min(I(OUTI), I(OUTQ))/I_O, the least state current over I_O
     - least over the window

The window is the FFT window of OUTI, the last 16 whole periods between its
rising crossings (benches/wave.py, PERIODS). The supply current is averaged
over the same window. Where the block does not oscillate, the window is the
last 20 % of the record instead, so the three figures stay finite numbers.

G_max is read from the finger counts (mult) of XTO in f_lp and of XGD and XGL
in osc_core in cells/osc_core.spice, so a planted fault that changes a
finger count changes G_max with it. A schematic without one of these
devices, or with a line that does not read as a unit finger with
mult=N m=N, stops the post script with an error. U_T is k T/q at
SIGNOFF_TEMP, and a missing or unreadable temperature is an error as well.
The tests are in tests/test_osc_post.py, with their schematics and records
in tests/cases/osc_post.

Comparison with device currents
-------------------------------

doc/studies/bench_figures/compare.py runs the osc bench at tt with ngspice
on the schematic, one thread, with the kit's combined sky130 library. It
saves the drain currents of XGL (@m.xdut.xgl.msky130_fd_pr__pfet_g5v0d10v5[id])
and XTO (@m.xdut.xf.xto.msky130_fd_pr__nfet_g5v0d10v5[id]) and writes them,
with V(gm), V(pb) and the currents of VOI and VOQ, to an ascii rawfile beside
the bench's record. The post script is then run on the record as signoff
runs it, and the device figures are taken over the post script's own window.
A copy of XGL on pb with its drain held 0.5 V below the supply gives the
saturated current that XGL would carry at the same gate. A second, short run
sets a lone copy of XGL to the window's gate drive and steps its drop. The
script stops with an error when the schematic has no XGL, XGD or XTO.

We ran::

    python3 doc/studies/bench_figures/compare.py

on cells/osc_core.spice with sha256 5e3cfba18846 (N_TO = 26, N_GD = 5 and
N_GL = 1, so G_max = 2.6), at tt, 27 C, 3.3 V and 20 nA, for the bench's
60 cycles. The loop settled at 42.79 kHz with a spread of 0.09 % and THD of
1.61 % (OUTI) and 1.52 % (OUTQ). Over the window from 970.13 to 1344.05 us
the mean drop across XGL was 19.27 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - device reading
     - osc_post
     - devices
     - difference
   * - g_frac
     - I(XGL)/(N_GL I_O/2)
     - 0.5252
     - 0.4590
     - +0.0663
   * - g_frac
     - I(XGL)/I(probe)
     - 0.5252
     - 0.4841
     - +0.0411
   * - g_reg
     - I(XTO)/I_O
     - 1.3656
     - 0.9723
     - +0.3932
   * - headroom
     - least of 2 I(VOI)/I_O
     - 0.4902
     - 0.7028
     - -0.2126
   * - headroom
     - least of 2 I(VOQ)/I_O
     - 0.4902
     - 0.4902
     - 0.0000

Headroom agrees with the rawfile to the printed digits. Its least lies on
OUTQ in this run, so the OUTI current alone reads 0.19 higher.

g_frac and g_reg read high against the device currents, for three reasons
that multiply:

* The kit's pfet does not follow the ideal triode law. At the window's gate
  drive, a lone copy of XGL carries the following share of its current at a
  0.5 V drop (same command).

  .. list-table::
     :header-rows: 1

     * - drop (mV)
       - kit
       - 1 - exp(-V/U_T)
     * - 5
       - 0.1544
       - 0.1758
     * - 10
       - 0.2880
       - 0.3207
     * - 15
       - 0.4017
       - 0.4401
     * - 25
       - 0.5752
       - 0.6196
     * - 50
       - 0.7846
       - 0.8553
     * - 100
       - 0.8769
       - 0.9791

  In the loop this puts the post script's g_frac 8.5 % above I(XGL) over the
  probe's current.
* The probe on pb carries 0.9481 of N_GL I_O/2, so XGL's saturated current
  is 5.2 % below the value that G_max assumes.
* I(XTO) is 0.8148 of (N_TO/N_GD) I(XGL), 19 % below the mirror ratio. Most
  of this is the proportional path, which takes its share from the control
  diode XGD after XGL has counted it.

Together they put g_reg 40 % above I(XTO)/I_O and g_frac 14 % above
I(XGL)/(N_GL I_O/2). The true regulated gain at tt, 20 nA is 0.97: the
loop's lags lower the G that it needs to about 1, as the analysis of
equation (6) with lag predicts. In this cell the bench's g_reg and g_frac are
therefore upper estimates of the tail's gain and of XGL's share of its
saturated current.

Not run
-------

* Other corners, currents and mismatch samples with the device currents.
  The script takes --corner and --io, and only tt at 20 nA was run.
* The extracted netlist. The comparison simulates the schematic only.
* Later versions of cells/osc_core.spice. The figures above belong to the
  version named by its hash.
* A bench figure that reads the true tail. Until one exists the bench's
  g_reg is an upper estimate, listed in signoff/pending as
  review:g_reg_measure.
