#!/bin/sh
# small blocks from eis::assemble, each checked on Magic's full deck
set -e
work=$(mktemp -d /tmp/review_layout_bands.XXXXXX)
rsync -a --exclude build ./ "$work/"
mkdir -p "$work/build/mag" "$work/build/gds"
cd "$work"
EIS_SCRIPT=$work/doc/studies/review_layout/render_bands.tcl nice -n 10 magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" scripts/magic_run.tcl 2>&1 | grep -E "^review:|assemble"
