#!/bin/sh
# Netgen on the layout as built from layout/osc_core.tcl, against the
# schematic of the checkout and against the one at HEAD.
set -e
mkdir -p build/studies/review_ceiling/lvs
make build/netlist/osc_core.spice
git show HEAD:cells/osc_core.spice > build/studies/review_ceiling/lvs/committed.spice
for name in change committed; do
    if [ $name = change ]; then schematic=cells/osc_core.spice; else schematic=build/studies/review_ceiling/lvs/committed.spice; fi
    netgen -batch lvs "build/netlist/osc_core.spice osc_core" "$schematic osc_core" \
        "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" build/studies/review_ceiling/lvs/$name.txt \
        > build/studies/review_ceiling/lvs/$name.log 2>&1 || true
    echo "$name: $(grep -h -m1 -E 'Netlists match|Netlists do not match' build/studies/review_ceiling/lvs/$name.txt)" \
        "$(grep -h -m1 'Number of devices' build/studies/review_ceiling/lvs/$name.txt)"
done
