# eistile

eistile is a Magic Tcl library that tiles hand-drawn leaf cells into matched analog layout on sky130A. Its first block is a log-domain (translinear) current-controlled quadrature oscillator of 3.3 V thick-oxide devices, after Design of Wide-Tunable Translinear Second-Order Oscillators (sections 2 and 3).

## Use from Magic

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    source eistile.tcl
    eis::mirror -name mir_io -dev nfet_g5v0d10v5 -ratio {1 1 2} -grid 4x2 -dummies 1
    eis::gds mir_io

Each proc writes its cell to build/mag and `eis::gds` writes build/gds/NAME.gds. The leaf cells are read from lib/leaf.

| proc | builds | state |
|---|---|---|
| eis::mirror | a mirror of integer ratio on a grid, common-centroid, dummy columns at the row ends | done |
| eis::pair | two devices in pattern rows such as ABBA BAAB | done |
| eis::caparray | MiM units of one or two capacitors in common centroid | done |
| eis::ring | a closed ptap or ntap guard ring around a built cell | done |
| eis::block, eis::devices, eis::assemble | a block of device groups and built cells, stacked in bands and routed | done |
| eis::netlist, eis::lef | the extracted netlist and the LEF abstract of a cell | done |

### eis::mirror

    eis::mirror -name NAME -dev DEVICE -ratio {R1 R2 ...} -grid COLUMNSxROWS [-dummies N]

| option | meaning |
|---|---|
| -name | cell name, required |
| -dev | nfet_g5v0d10v5 or pfet_g5v0d10v5 |
| -ratio | one positive integer per output device; the grid holds the ratio a whole number of times |
| -grid | unit slots, such as 4x2 for four columns and two rows |
| -dummies | dummy columns at each end of every row (default 1) |

With `-ratio {1 1 2} -grid 4x2` each device gets twice its ratio in unit fingers (2, 2 and 4). Units are placed in point-symmetric pairs, inner pairs first, so every device with an even unit count has its centroid at the grid centre. The ports are labelled on metal 3:

| port | net |
|---|---|
| D1 ... Dn | drain of each device, in ratio order |
| G | common gate |
| S | common source |
| VSS (nfet) or VDD (pfet) | body tap rail and every terminal of the dummies |

A bad argument stops the proc with an error that names the value, for example an unknown device (`nokit`), a ratio that does not fill the grid, a zero or negative ratio entry, a malformed grid (`4by2`) or a missing `-name`.

### eis::pair

    eis::pair -name NAME -dev DEVICE -pattern {ROW ...} [-dummies N]

The pattern rows are read top first, one letter per unit finger, and every row must hold as many A as B and be as long as the first. A and B share the source S and have their own gate and drain. Both devices reach their tracks through the same number of stubs and vias in every row. The ports are DA, DB, GA, GB, S and the body rail, on metal 3.

### eis::ring

    eis::ring -cell NAME -type ptap|ntap

The ring is built of abutted segments and corners around a cell already in build/mag and is added to that cell. A ptap ring abuts the cell's bounding box and joins the cell's VSS port, which must reach the top or bottom edge of the cell (the trunks of eis::mirror and eis::pair do). An ntap ring stands four grid steps off and joins VDD. The ring pieces are named ring_bottom_K, ring_top_K, ring_left_K, ring_right_K and ring_corner_bl, _br, _tl and _tr.

### eis::caparray

    eis::caparray -name NAME -unit cap_mim_m3_1 -count N -centroid {A B} [-bottom VSS]

The units are split evenly over one or two capacitors and placed in two rows in common centroid (AABB over BBAA for eight units). Every bottom plate (metal 3) is joined into the `-bottom` net, which is meant for the quiet rail. The top plates of C1 (A) meet metal 4 tracks below and above the array, joined at the left, and those of C2 (B) a track between the rows, so the two top nets never cross. Both capacitors touch both array edges, so no dummy units are needed for their matching. Every port drops to metal 3 at the bottom edge, C1 and C2 at the right end and the bottom net under the first column, where a block's channel takes them. The proc refuses a count that does not split over two rows and the capacitors, repeated letters, other than one or two letters, and a unit that is not a kit MiM device with a leaf (nokit or a transistor). With `-block NAME -nets {C1 NET C2 NET VSS NET}` it builds the cell NAME_CELL and adds it to the block.

### Blocks

    eis::block -name NAME -ports {P1 P2 ...}
    eis::devices -block NAME -name GROUP -dev DEVICE -grid COLUMNSxROWS -devices {{DRAIN GATE SOURCE UNITS} ...} [-dummies N]
    eis::mirror -block NAME -name GROUP ... -nets {D1 NET ... G NET S NET}
    eis::pair -block NAME -name GROUP ... -nets {DA NET DB NET GA NET GB NET S NET}
    eis::caparray -block NAME -name GROUP ... -nets {C1 NET C2 NET VSS NET}
    eis::assemble -block NAME [-bands {{GROUP ...} ...}] [-sensitive {NET ...}]

A block collects groups of unit fingers and built cells and is drawn by `eis::assemble`. Each device of a group is a whole number of unit fingers with its own drain, gate and source nets, and `eis::centroid` places the fingers of the group on its grid. Slots left over take dummy fingers. `eis::mirror` and `eis::pair` add their devices as a group when they are given a block and the nets of their ports.

The bands of `-bands` are stacked from the bottom. A band holds groups side by side, all of one device type and row count, or built cells side by side, which must stand on a band of devices. Every row of leaves has a dummy column at each end of every group and a channel of metal 2 tracks above it, one per net, which the leaves' metal 1 stubs reach through via1. A net that meets more than one track runs on a metal 3 trunk in the field at the right, and trunks of nets whose spans do not overlap share a column. Each port has a trunk from its lowest contact to the top edge, where it is labelled on metal 3 in port order. The tracks of the `-sensitive` nets lie nearest the leaves with a free track above each, and their trunks stand between free columns. The body rail of each row joins its trunk from the rail's right end, and the block keeps four grid steps clear at its edges for a ring.

`eis::assemble` prints the dummy fingers of each device type. The schematic carries them as one dummy line a device type, every terminal on the rail, because netgen does not drop shorted devices.

### Views

`eis::netlist NAME` writes the flat extracted netlist for LVS to build/netlist/NAME.spice and `eis::lef NAME` the LEF abstract to build/lef/NAME.lef, each pin on its own metal and all other metal under one obstruction per layer. `make views` copies the LEF files to views/, where they are committed and held equal to the built ones by signoff's rebuilt check. OpenROAD's read_lef reads them in tests/test_lef.py.

### Ring-continuity check

Extraction gives R and C only, and the substrate stays connected through the rest of the ring, so neither LVS nor a simulation sees a missing ring segment. `tools/ring_check.py` reads the GDS and passes only when the ring's tap (of the ring's type), li and metal 1 each form one closed loop with every device of the cell inside it:

    python3 tools/ring_check.py build/gds/mir_io.gds --type ptap

It fails on a missing or unreadable layout, a cell without devices or without a ring, and any gap down to one 5 nm grid step. `make ring` runs it on every ringed cell, and signoff's fault ring_segment_deleted runs it on a copy with one segment removed.

## The oscillator core

cells/osc_core.spice is the block's schematic, `.subckt osc_core VDD VSS IO OUTI OUTQ`:

| pin | kind | description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | also the substrate |
| IO | current input | control current I_O, 1 to 200 nA, into the pin |
| OUTI | current output | in-phase output, I(x)/2 into the pin |
| OUTQ | current output | quadrature output, I(y)/2 into the pin |

The block regulates its own loop gain. The F cell's tail copies a control branch whose exponential device is driven from a slow node gc on its own 2 pF capacitor, limited to G_max = 2.6 by the cell's ratio. A copy of F's output is rectified into two halves: their difference drives an offset servo that sets F's reference z, and their sum charges gc against a reference that is a ratio of I_O, with a proportional path into the control diode beside it. Four guards act after a supply or control change: a gain floor pulls gc down once a replica of the control device carries less than I_O/8, a ceiling sinks from z once I(z) passes 2 I_O, the current of the a1 catch beyond about I_O/4, up to I_O, is sunk from x1, so that a caught a1 drives x down, and a ceiling sinks from x2 once I(x2) passes about 4 I_O. With them the block settles again after each of the recover bench's ten events at the corners where the rows hold them (below): supply steps, falls of I_O within 1 us and over 1 ms, brown-outs, and power-ups in 1 us or with I_O arriving late. The recover rows run at the five corners only, and the 85 C crossings of the stated ranges were run as studies (design review RC1 to RC3). None of the guards acts in normal running, except that at 85 C the sinks on x1 and x2 draw their off currents, 27 pA each at ff_hot, and the four-high sink on z 8 pA (doc/studies/latch/currents.py on the osc bench's run folders, doc/analysis.rst). doc/analysis.rst describes the loop, its figures at the five corners and what stays open.

layout/osc_core.tcl draws the block whole from the library (doc/osc_core_layout.rst), ringed with ptap, DRC and LVS clean with the ports in the order above. The schematic's two dummy lines carry the layout's dummy fingers. Every kit device in cells/ is written as the extracted netlist writes it, one unit finger with `mult=N m=N`, and `python3 -m analysis.branch_currents` holds the schematic's dc branch currents against the extracted netlist within 1 %, with and without ngbehavior=hsa.

benches/osc.sp ramps the supply and I_O together from 0 over two nominal periods, holds both, and runs 60 cycles of the nominal frequency. A power-up with I_O arriving later is event 10 of the recover bench. benches/osc_post.py prints cycles, f_khz, settle_pct, thd_pct (OUTI, then OUTQ, over the last 16 periods), idd_ua, g_reg, g_frac and headroom (doc/studies/bench_figures.rst), and prints f_khz = 0, settle_pct = 100 and thd_pct = 100 when the block does not oscillate. signoff judges the rows on the extracted layout (see below).

benches/tune.sp runs the same start-up at 2, 6.32, 20, 63.2 and 200 nA, and benches/tune_post.py prints the five frequencies and one slope for each half-decade segment (0 where an end does not oscillate). benches/supply.sp runs it at 20 nA with the supply 0.3 V below, at and 0.3 V above vdd, and benches/supply_post.py prints the three frequencies and the change of the upper two against the lowest (100 where either run does not oscillate). benches/recover.sp runs the block for 60 cycles and then moves the supply or I_O while it runs or interrupts both, or powers it up in 1 us or with I_O late (ten events, listed in the deck), and benches/recover_post.py prints the whole OUTI cycles after the event, the spread of the last 10 swings of both outputs and the supply current. Its step limit is 50 points a period of the final I_O, which leaves a numerical spread of up to about 0.6 % in settle_pct on the schematic, where 100 points gave up to 0.26 %. It counts the block as dead (settle_pct = 100) where either output stops or OUTI runs outside 0.5 to 2 times the nominal 2.2e12 I_O. The recover rows of signoff/osc.toml, which are the project's own and not in the locked specification, hold each event to row 3's 5 % over at least 120 cycles: the supply steps, the power-up in 1 us and the falls of I_O at the five corners, the brown-outs and the late I_O at the corners named in the file. The post scripts share the crossing and oscillation code of benches/wave.py and benches/osc_post.py.

The behavioural model of the regulated loop runs as `python3 -m analysis.amp_loop` (doc/studies/amp_loop.rst). `python3 doc/studies/regulated_build/runs.py corners|mc VARIANT` runs the osc bench on the schematic, or on the variants that the design review compares it with, at the five corners and three currents or over the 30 seeds at tt. `python3 -m analysis.tune_slope` compares the tune bench's slopes at tt with equation (8) and the slope factor n(I) of one nfet finger. The studies of the unregulated loop run as `python3 -m analysis.osc_core` with `--g-start`, `--monte-carlo`, `--lags`, `--branches` or `--compare THRESHOLD`.

## Build and test

On a fresh machine of the project's kind:

    make          # every layout and netlist from source, into build/
    make test     # the project's own tests, then signoff run signoff/osc.toml

`make gds`, `make drc`, `make lvs` and `make pex` build single views for the design loop, and `make ring` runs the ring-continuity check. `make reduced` writes build/reduced/osc_core.spice, which signoff simulates: Magic's extraction by `signoff extract signoff/extract.toml osc_core`, with the parallel unit fingers of each device merged by tools/merge_fingers.py into one unit finger with `mult=N m=N` (every capacitor kept). The kit takes the model bin and a vth term from an instance's total w, so only this form simulates like the N fingers. The flat extraction of the regulated block has 677 finger instances and the merged one 181 devices. On the earlier block the merge cut a run of the osc bench from about 60 s to about 20 s on one core (doc/osc_core_layout.rst). Nothing under build/ is committed, and no GDS is.

The project needs these tools on PATH, with `PDK_ROOT` pointing at the kits: Magic, netgen, ngspice, KLayout's Python module and `signoff`. `.ci/run` installs numpy, scipy, pytest and klayout (the KLayout Python module) from PyPI with pip, and installs make, tcl8.6 and patch with apt-get when their commands are missing.

## Sign-off

Sign-off is the `signoff` command, configured in signoff/osc.toml, which includes the locked specification signoff/osc.limits.toml. It runs the kit's DRC and LVS, extracts parasitics and holds the benches' figures against the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which names every row, cell, fault and view not built or not met yet, each with its reason.

The locked files are copied into the project with

    rsync -rl --exclude pending ../shared/lock/ .

## Analysis

The hand analysis of the oscillator runs as code in analysis/ and is tested by `make test`. doc/analysis.rst collects its results: equation (8) with the slope factor n, equation (6) against G with loop lag and offset, and the F cell's ratio and mismatch. doc/design_review.rst keeps the review findings, each with its failing case and what covers it.

## Layout

| folder | contents |
|---|---|
| lib/leaf | hand-drawn leaf cells |
| layout | the Tcl script of each built cell |
| cells | hand-written SPICE schematics |
| signoff | sign-off configuration, locked limits, pending list |
| analysis | Python analysis and checks (numpy, scipy) |
| tools | the ring-continuity check and the finger merge of extracted netlists |
| views | committed LEF views, copies of build/lef |
| doc | design notes, studies and the design review table |
| tests | pytest tests; tests/cases holds inputs written here |
