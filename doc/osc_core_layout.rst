osc_core layout
===============

The oscillator core is drawn whole by layout/osc_core.tcl from the
library's groups: eis::devices for the loops, cascodes and bias stacks,
eis::mirror for the pfet sources and the F cell's mirror, eis::pair for the
F cell's two ratio stages and eis::caparray for the three capacitors. It is
ringed by ``eis::ring -cell osc_core -type ptap``. Every device of the
schematic is a whole number of 4/1 nfet or 8/1 pfet unit fingers, so the
schematic and the layout agree by construction.

Floorplan
---------

eis::assemble stacks seven bands, bottom first.

.. list-table::
   :header-rows: 1

   * - band
     - groups
     - rows
   * - 1
     - F tails (TA, TB, NZ) and the F output pair with its tail (TO, NT, M5, M6)
     - 2 nfet
   * - 2
     - cascodes of the low-pass and of both integrators
     - 2 nfet
   * - 3
     - pfet sources from pb, 41 fingers in one row
     - 1 pfet
   * - 4
     - charge mirrors, the F cell's pz mirror and the pfet cascodes
     - 2 pfet
   * - 5
     - F bias stacks, the low-pass loop and both integrator loops
     - 3 nfet
   * - 6
     - input and cascode bias, F stages A and B, clamps, state copies
     - 2 nfet
   * - 7
     - C_L (4 units, z) and C1, C2 (4 units each, x1 and x2, common centroid)
     - MiM

Groups that touch x1, x2 or z stand at the right end of their band, next to
the trunk field. The MiM bottom plates join VSS, the quiet rail, and x1, x2
and z are routed as sensitive nets: nearest the leaves in every channel,
with a free track above each and free trunk columns beside them. The ports
leave at the top edge on metal 3 in the order VDD VSS IO OUTI OUTQ.

The block is 185.3 by 266.9 um before the ring (printed by eis::assemble in
``make build/gds/osc_core.gds``) and 50319 um2 with it (osc_core.area_um2 of
``signoff run signoff/osc.toml`` on commit 7305a95), against the 20000 um2 of the stretch row
core_area. Each band is as tall as its widest channel, and most of the
width beyond the devices is the field of 63 trunk columns.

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
     - unique match, no property errors, 125 devices and 5 ports
     - ``make lvs``, and signoff's lvs with osc_core/port_order
   * - ring
     - closed ptap ring (tap, li, metal 1) around 565 devices
     - ``make ring``
   * - LEF
     - five pins, every other metal under OBS
     - signoff's lef, and OpenROAD's read_lef in tests/test_lef.py

The layout builds from source in 2.9 s (``make build/gds/osc_core.gds``,
which also writes the LVS netlist and the LEF), DRC and LVS take 2.9 s
together and ``make reduced`` 4.9 s, on one core.

The schematic carries the layout's 65 nfet and 14 pfet dummy fingers as two
lines, every terminal on the rail, because netgen keeps shorted devices.

Extracted netlist
-----------------

signoff simulates build/reduced/osc_core.spice. It is Magic's extraction
from ``signoff extract signoff/extract.toml osc_core``, with the 565 finger
instances merged by tools/merge_fingers.py into 113 devices. Each device is
written as one unit finger with ``mult=N m=N``. The kit takes the model bin
and the narrow-width term of its vth shift from an instance's total w, so
the schematic's form w=N*unit nf=N does not simulate like N fingers (review
finding L1). The m form matches the fingers exactly at the device level,
and on the block at sf_cold and 20 nA both netlists give 42.056 kHz and
4.2833 % THD (``sh doc/studies/review_layout/flat_vs_merged.sh sf_cold``).
``signoff sim signoff/osc.toml osc --corner tt --samples 0 --at io=20n``
took 63.6 s on the flat netlist and 18.5 s on the first merged one (nf form,
same 113 instances), on one core. The m form was not timed alone; the whole
``signoff run`` spec took 693 s on two cores in the last fresh CI.

Wiring on the integrating nodes
-------------------------------

``python3 -m analysis.node_cap build/extracted/osc_core.spice x1=2p x2=2p z=2p``
sums every extracted capacitor on a net. The figures below are from the
build of commit 7305a95 (``make reduced``).

.. list-table::
   :header-rows: 1

   * - net
     - wiring
     - of C
     - without the MiM plate overlap
   * - x1
     - 230.7 fF
     - 11.5 %
     - 148.6 fF, 7.4 %
   * - x2
     - 223.8 fF
     - 11.2 %
     - 141.7 fF, 7.1 %
   * - z
     - 207.5 fF
     - 10.4 %
     - 125.4 fF, 6.3 %

All three are over the 10 % of C that the plan allows and stay open as
layout:node_cap. Of each figure 82.1 fF is the metal 4 over metal 3
overlap under the four MiM top plates, 20.5 fF a unit, which Magic's tech
file extracts at 84.03 aF/um2 beside the MiM device although the capm plate
lies between the two metals (review finding L4,
``sh doc/studies/review_layout/mim_unit_plates.sh``). From the tech file's coefficient the area part
alone is 14.86 um x 14.86 um x 84.03 aF/um2 = 18.6 fF a unit, 90 % of the
20.5 fF that Magic gives for one unit, and the plate edges over metal 3
make up the rest.

Extracted figures
-----------------

``signoff run signoff/osc.toml`` on commit 7305a95 judged every row on the
merged extracted netlist.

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

Settling is at most 0.165 % at 2, 20 and 200 nA at every corner and
supply pushing at most -0.64 % (sf_cold). Under mismatch at tt 25 of the 30
samples miss the frequency window and 12 do not start.

Effect on the loop
------------------

The extracted block runs at 29.6 kHz and 5.1 % THD at tt and 20 nA, against
46.2 kHz and 2.8 % on the schematic. ``python3
doc/studies/osc_core_layout/wiring.py`` leaves groups of wiring capacitors
out of the merged netlist of the same build and runs the osc bench at tt
and 20 nA.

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

The integrating nodes cost about 8 % of f. Most of the drop comes from the
wiring on the loop's inner nodes, and it moves f and the effective G
together: the F cell's wiring lag is what starts the loop at tt, and the
bias nets' wiring lowers THD. No single group explains the drop, so k and
the F ratio are set again on the extracted netlist, and the channel
lengths are cut, in the next change.
