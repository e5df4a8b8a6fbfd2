#!/bin/sh
# The two planted simulation faults on copies of the new tree
cd "$(dirname "$0")"
mkdir -p faults
for fault in g_below_one half_capacitor; do
    rm -rf faults/$fault && cp -r new faults/$fault
    (cd faults/$fault && patch -p1 -s < tests/faults/$fault.patch)
done
(cd faults/g_below_one && signoff sim signoff/osc.toml osc --schematic -j 3 --samples 0 \
    --out "$PWD"/runs/sim_fault_g > "$PWD"/runs/sim_fault_g.txt 2>&1)
(cd faults/half_capacitor && signoff sim signoff/osc.toml osc --schematic -j 3 --samples 0 --at io=20n \
    --out "$PWD"/runs/sim_fault_c > "$PWD"/runs/sim_fault_c.txt 2>&1)
