osc_core layout
===============

The oscillator core is drawn whole by layout/osc_core.tcl from the
library's groups: eis::devices for the loops, cascodes, bias stacks and the
amplitude control, eis::mirror for the pfet sources and the F cell's
mirror, eis::pair for the F cell's two ratio stages and eis::caparray for
the four capacitors. It is ringed by ``eis::ring -cell osc_core -type
ptap``. Every device of the schematic is a whole number of 4/1 nfet or 8/1
pfet unit fingers, so the schematic and the layout agree by construction.
The series stacks of the control clamp (EC1 to EC4) and of the z start-up
clamp (ZP1 to ZP4) are drawn as one-finger devices with chained nets. The
placement is a plain one, and the floorplan is to be reworked.

Floorplan
---------

eis::assemble stacks nine bands, bottom first.

.. list-table::
   :header-rows: 1

   * - band
     - groups
     - rows
   * - 1
     - F tails (TA, TB, NZ), the output pair and the copy pair with their
       tails (TO, M5, M6, TS, M5S, M6S), and the control group: the control
       diode GD with HN, TH, FS and R, the proportional path (NK, NKO), the
       servo input diodes (MSA, MSB), KS, KD of the control clamp and the
       gain floor's stack (LS1 to LS4, LL)
     - 2 nfet
   * - 2
     - rectifier and detector (HP, H5, H6, P5, P6, FA, FB, KF5, KF6, Q5,
       Q6, LA, D5, D6), gain control (GL, GE, EC1 to EC4) and the pfets of
       the guards (LC, LP, ZR, ZH, ZM, KAP, KAM, KAL, CR2, CH2, CM2)
     - 2 pfet
   * - 3
     - C_C (4 units, gc)
     - MiM
   * - 4
     - cascodes of the servo and of both integrators
     - 2 nfet
   * - 5
     - pfet sources from pb, 36 fingers in one row
     - 1 pfet
   * - 6
     - cascode bias and charge mirrors with the tail-half sources (TP, TA1,
       TB1), the z start-up stack ZP1 to ZP4, the F cell's pz mirror and the
       pfet cascodes
     - 2 pfet
   * - 7
     - F bias stacks with the catch sink (KW1, KW2, KXD, KX), the first
       integrator's loop, the servo loop with the start-up clamp ZC, ZD and
       the z ceiling's nfets, the second integrator's loop and the x2
       ceiling's nfets (CY2A, CY2B, CV1, CV2, CN2, CL2)
     - 3 nfet
   * - 8
     - input and cascode bias, F stages A and B, state clamps with KA1 and
       KB1, state copies
     - 2 nfet
   * - 9
     - C_Z (4 units, z) and C1, C2 (4 units each, x1 and x2, common centroid)
     - MiM

The top capacitor band is the widest band and sets where the trunk field
begins. A third array there would move the field about 42 um to the right
and lengthen every x1, x2 and z track, so C_C stands on the two control
bands at the bottom instead. Every device on gc lies in bands 1 and 2, and
the gc trunk does not cross the array. Groups that touch x1, x2, z or gc
stand at the right end of their band, next to the trunk field, and the servo
loop sits between the two integrator loops, which keeps the z tracks short
without moving x1 and x2 away from the field. The MiM bottom plates join
VSS, the quiet rail, and x1, x2, z and gc are routed as sensitive nets. The
ports leave at the top edge on metal 3 in the order VDD VSS IO OUTI OUTQ.

The block is 193.92 by 378.24 um before the ring (printed by eis::assemble
in ``make build/gds/osc_core.gds``) and 74451 um2 with it (osc_core.area_um2
of ``signoff run signoff/osc.toml``),
against 185.28 by 266.88 um and 50319 um2 for the block without the
amplitude loop.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - result
     - command
   * - DRC, Magic's full deck
     - 0 errors
     - ``make drc``, and signoff's drc (KLayout and Magic)
   * - LVS with sizes and ports
     - unique match, no property errors, 185 devices after netgen's
       parallel merge, and signoff counts 181 devices and 5 ports in port order
     - ``make lvs``, and signoff's lvs with osc_core/port_order
   * - ring
     - closed ptap ring (tap, li, metal 1) around 677 devices
     - ``make ring``
   * - LEF
     - five pins, every other metal under OBS, views/osc_core.lef equal to
       the built one
     - signoff's lef and rebuilt, after ``make views``

``make -j3 gds drc lvs reduced ring`` passes, and ``signoff run
signoff/osc.toml --only drc,lvs,pex,lef,rebuilt`` passes all five checks.
The layout builds from source in 4.0 s (``make build/gds/osc_core.gds``,
which also writes the LVS netlist and the LEF), DRC and LVS take 3.0 s
together and ``make reduced`` 5.1 s, each on one core.

The schematic carries the layout's 76 nfet and 33 pfet dummy fingers, as
printed by eis::assemble, on two lines with every terminal on the rail,
because netgen keeps shorted devices.

Extracted netlist
-----------------

signoff simulates build/reduced/osc_core.spice. It is Magic's extraction
from ``signoff extract signoff/extract.toml osc_core``, with the 677 finger
instances merged by tools/merge_fingers.py into 181 devices (``make
reduced``). Each device is written as one unit finger with ``mult=N m=N``.
The kit takes the model bin and the narrow-width term of its vth shift from
an instance's total w, so a form of w=N*unit nf=N does not simulate like N
fingers (review finding L1). signoff names the extracted nets after the
schematic, and the control nets keep their names gm, gc and gd, which the
osc bench probes.

``python3 -m analysis.branch_currents`` holds the schematic against this
netlist at its dc point (tt, 27 C, 20 nA). All 181 device groups, the
three terminal currents and 110 net voltages agree within the tool's limits,
the worst group by 0.026 % (KF5) and the worst net by 0.6 mV (zl3, inside
the ZL stack). The same run's transient of the schematic gives 42.482 kHz
with and without ngbehavior=hsa.

The comparison of flat and merged netlists and the bench timings on them
were made on the block without the amplitude loop (565 fingers, 113
devices) and have not been rerun on this layout.

Wiring on the integrating nodes
-------------------------------

``python3 -m analysis.node_cap build/extracted/osc_core.spice x1=2p x2=2p
z=2p gc=2p`` sums every extracted capacitor on a net after ``make
reduced``. The earlier figures are from the same command on the layout
before the guards were added (commit 0673457).

.. list-table::
   :header-rows: 1

   * - net
     - earlier layout
     - this layout
     - of C
     - without the MiM plate overlap
   * - x1
     - 230.5 fF
     - 236.2 fF
     - 11.8 %
     - 154.1 fF, 7.7 %
   * - x2
     - 223.4 fF
     - 227.8 fF
     - 11.4 %
     - 145.7 fF, 7.3 %
   * - z
     - 200.1 fF
     - 205.2 fF
     - 10.3 %
     - 123.1 fF, 6.2 %
   * - gc
     - 169.2 fF
     - 176.4 fF
     - 8.8 %
     - 94.3 fF, 4.7 %

z gained 5.1 fF from its ceiling's devices, x1 5.7 fF, most of it from
the catch sink KX, and x2 4.4 fF from its ceiling, and x1, x2 and
z are still over the 10 % of C that the plan allows, so layout:node_cap
stays open. Of each figure 82.1 fF is the metal 4 over metal 3 overlap under the
four MiM top plates, 20.52 fF a unit from Magic's extraction of the leaf
alone (``sh doc/studies/review_layout/mim_unit_plates.sh``), which Magic's
tech file extracts beside the MiM device although the capm plate lies
between the two metals (review finding L4). From the tech file's
coefficient the area part alone is 14.86 um x 14.86 um x 84.03 aF/um2 =
18.6 fF a unit, and the plate edges over metal 3 make up the rest.

Extracted figures of the earlier block
--------------------------------------

The figures below are from ``signoff run signoff/osc.toml`` on commit
7305a95, the block without the amplitude loop. The extracted figures of
this layout are in signoff/pending and doc/analysis.rst.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - limit
   * - f at 20 nA (kHz)
     - 29.60
     - 42.01
     - 22.70
     - 41.76
     - 22.92
     - 30 to 70
   * - THD at 20 nA, OUTI and OUTQ (%)
     - 5.12, 4.41
     - 4.71, 4.70
     - 5.91, 5.72
     - 4.42, 4.42
     - 7.28, 7.43
     - 5
   * - tune slope, worst segment
     - 1.021
     - 1.022
     - 1.014
     - 1.022
     - 1.013
     - 0.9 to 1.1
   * - idd at 20 nA (uA)
     - 0.886
     - 0.877
     - 0.893
     - 0.878
     - 0.895
     - 1

Settling was at most 0.165 % at 2, 20 and 200 nA at every corner and supply
pushing at most -0.64 % (sf_cold). Under mismatch at tt 25 of the 30
samples missed the frequency window and 12 did not start.

Effect on the loop in the earlier block
---------------------------------------

The earlier extracted block ran at 29.6 kHz and 5.1 % THD at tt and 20 nA,
against 46.2 kHz and 2.8 % on its schematic. ``python3
doc/studies/osc_core_layout/wiring.py`` left groups of wiring capacitors
out of the merged netlist of the same build and ran the osc bench at tt and
20 nA. The study has not been rerun on this layout, and its low-pass group
selects nets named ``xlp_``, which the servo (``xs_``) no longer has.

.. list-table::
   :header-rows: 1

   * - wiring kept
     - f (kHz)
     - THD OUTI, OUTQ (%)
   * - all
     - 29.60
     - 5.12, 4.41
   * - none
     - 45.49
     - 3.33, 1.91
   * - on x1, x2 and z only
     - 42.02
     - 3.08, 2.53
   * - all but x1, x2 and z
     - 31.49
     - 3.04, 2.71
   * - all but the integrators' inner nets
     - 28.22
     - 3.10, 1.90
   * - all but a1, b1, a2, b2
     - 30.38
     - 1.21, 1.68
   * - all but the F cell's nets
     - 0 (no start)
     - 100, 100
   * - all but the low-pass nets
     - 31.25
     - 4.76, 4.34
   * - all but the bias nets
     - 31.05
     - 7.55, 7.15

In that block the integrating nodes cost about 8 % of f. Most of the drop
came from the wiring on the loop's inner nodes, and it moved f and the
effective G together. The amplitude loop now sets G, and how much of the
drop it takes up has not been measured on this layout.
