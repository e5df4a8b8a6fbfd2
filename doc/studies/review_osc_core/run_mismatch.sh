#!/bin/sh
# Usage: doc/studies/review_osc_core/run_mismatch.sh SEED [NODES]
# One mismatch sample at tt, 27 C, 3.3 V, I_O = 20 nA, set up like the sign-off tool's
# samples (.option seed=SEED). Prints the bench figures, then the final value of every
# node named in NODES (space separated, for example "xdut.x2 xdut.xi2.s").
set -e
seed=$1 nodes=${2:-}
root=$(pwd)
lib=/opt/pdk/sky130A/libs.tech/combined
run=/tmp/review_osc_core/mismatch_$seed
mkdir -p "$run"
cp /opt/pdk/sky130A/libs.tech/ngspice/spinit "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"
{
    echo "* review mismatch sample $seed"
    echo ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    for part in continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom \
        continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
        continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells \
        rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin; do
        echo ".include $lib/$part.spice"
    done
    echo ".option seed=$seed"
    echo ".temp 27"
    echo ".param vdd=3.3 io=20n"
    echo ".include $root/cells/osc_core.spice"
    sed -e 1d -e '/^\.end$/d' "$root/benches/osc.sp" | sed '/^\.endc/,$d'
    for node in $nodes; do echo "print v($node)[length(time)-1]"; done
    echo ".endc"
    echo ".end"
} > "$run/deck.sp"
cd "$run"
ngspice -b deck.sp > ngspice.log 2>&1 || { tail -20 ngspice.log; exit 1; }
cd "$root"
python3 benches/osc_post.py "$run/osc.txt"
grep -i "^v(" "$run/ngspice.log" || true
