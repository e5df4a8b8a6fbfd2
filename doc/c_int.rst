Integrating capacitors (c_int)
==============================

c_int holds the two 2 pF integrating capacitors, C1 and C2, as eight
cap_mim_m3_1 units in two rows (AABB over BBAA). Each unit is drawn
15.66 x 15.66 um. The kit model widens a MiM by sw_cap_mim_dw = 0.15 um on
each side length, so a unit is 2.0 fF/um² x 15.81² um² = 0.4999 pF at the
typical corner, and four units give 1.9996 pF. The bottom plates (metal 3)
are joined into VDD, the rail that the integrators' capacitors return to
(doc/analysis/eq8.rst), and the array is 75.04 x 40.02 um.

Extracted against hand calculation
----------------------------------

Made by ``python3 -m analysis.cap_check`` (tt, ac run at 10 kHz of the
netlist that ``signoff extract`` writes, every other port at ground):

================  ================  =========  =========  ==========  ======
capacitance       geometry          hand       extracted  difference  agrees
================  ================  =========  =========  ==========  ======
C1                4 units           1.9996 pF  2.1034 pF  +5.2 %      yes
C2                4 units           1.9996 pF  2.0979 pF  +4.9 %      yes
VDD to substrate  2081 um2, 518 um  47.0 fF    38.6 fF    -17.8 %     yes
================  ================  =========  =========  ==========  ======

- The hand value of C1 and C2 counts the MiM units only. The extracted value
  adds the wiring listed in the next section. This is about 5 % of C, inside
  the 10 % that the plan allows on an integrating node. By equation (8) f
  falls in proportion to C, so the wiring lowers f by about 5 %.
- The bottom plate to substrate uses Magic's typical metal 3 coefficients
  (12.37 aF/um² and 40.99 aF/um) on the whole metal 3 area and perimeter.
  Extraction gives less because the plates and the MiM above them shield
  part of the fringe.
- The check passes when each capacitor lies within 10 % and the bottom plate
  within 50 % of its hand value, which catches a factor of 2 or a missing
  unit. tests/test_cap_check.py runs it in CI.

Wiring capacitance
------------------

The figures below come from the netlist that signoff simulates. Its pex check
writes it, and ``signoff extract signoff/osc.toml c_int`` copies it to
build/extracted/c_int.spice. It is Magic's flat extraction of the GDS, with
capacitance only. The table is made by
``python3 -m analysis.cap_check --wiring build/extracted/c_int.spice``.

=========  ======================  ============  ======================
top plate  to bottom plates (VDD)  to substrate  to the other top plate
=========  ======================  ============  ======================
C1         85.6 fF                 11.4 fF       6.8 fF
C2         88.1 fF                 3.3 fF        6.8 fF
=========  ======================  ============  ======================

The bottom plates (VDD) have 38.6 fF to the substrate. The closed loop must
carry these figures. Together they add about 104 fF to C1 and 98 fF to C2,
as the ac run above shows.

``make pex`` gives about 90 fF from each top plate to the substrate instead,
and its substrate figures must not be used for c_int. Its scripts/extract.tcl runs
extresist, which adds each unit's 20.5 fF between the plates to both plates
again as capacitance to the substrate, so that coupling is counted twice.
The extraction that signoff runs has no resistance and counts it once.

After ``make build/pex/c_int.spice``, the command
``python3 -m analysis.cap_check --wiring build/pex/c_int.spice`` gives the
coupling of the table above, but 94.3 fF from C1, 89.8 fF from C2 and
206.8 fF from VDD to the substrate. With ``--cell eis_mim_unit`` it gives
20.5 fF between the plates of a unit and 22.6 fF from its top plate to the
substrate. The repeated 20.5 fF per unit makes up 82 fF of the difference on
each capacitor.

The MiM corners (0.879 and 1.128 of typical) were not run here. They are
part of the corner set of the oscillator's specification.
