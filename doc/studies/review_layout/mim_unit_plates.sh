#!/bin/sh
# Magic's extraction of the MiM leaf alone, device and parasitics
set -e
out=$(mktemp -d /tmp/review_layout_mim.XXXXXX)
REVIEW_OUT=$out REVIEW_CELLS=eis_mim_unit EIS_SCRIPT=doc/studies/review_layout/extract_cells.tcl \
    nice -n 10 magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" scripts/magic_run.tcl > "$out/log" 2>&1
cat "$out/eis_mim_unit.spice"
grep -E "^(rect|<<)" lib/leaf/eis_mim_unit.mag
