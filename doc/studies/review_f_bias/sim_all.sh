#!/bin/sh
# signoff sim of the three benches at the five corners, on the new and the old cell
# (a missed row ends signoff sim with a non-zero status, so no set -e here)
here="$(cd "$(dirname "$0")" && pwd)"
for tree in ${TREES:-new old}; do
    for bench in ${BENCHES:-osc tune supply}; do
        (cd $here/$tree && signoff sim signoff/osc.toml $bench --schematic -j 3 --samples 0 \
            --out $here/runs/sim_${tree}_$bench > $here/runs/sim_${tree}_$bench.txt 2>&1)
    done
done
