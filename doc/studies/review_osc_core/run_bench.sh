#!/bin/sh
# Usage: doc/studies/review_osc_core/run_bench.sh NAME PROCESS TEMP VDD IO [CAP] [EXTRA_DECK_LINES_FILE]
# CAP is low, high or empty. Runs benches/osc.sp in /tmp/review_osc_core/NAME and prints the post figures.
# Optional environment: CYCLES and RAMP_PERIODS override the bench's run length and supply ramp,
# PROBE names nodes whose waveforms go to probe.txt in the run folder.
set -e
name=$1 process=$2 temp=$3 vdd=$4 io=$5 cap=${6:-} extra=${7:-}
root=$(pwd)
run=/tmp/review_osc_core/$name
mkdir -p "$run"
cp /opt/pdk/sky130A/libs.tech/ngspice/spinit "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"
{
    echo "* review run $name"
    echo ".param vdd=$vdd io=$io"
    echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $process"
    [ -n "$cap" ] && echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_$cap.spice"
    echo ".option temp=$temp"
    echo ".include $root/cells/osc_core.spice"
    [ -n "$extra" ] && cat "$extra"
    sed -e 1d -e "s/^\.param cycles=.*/.param cycles=${CYCLES:-80}/" \
        -e "s/^\.param ramp=.*/.param ramp={${RAMP_PERIODS:-2}\/fest}/" "$root/benches/osc.sp" |
        if [ -n "${PROBE:-}" ]; then
            sed "s|^wrdata osc.txt.*|&\\nwrdata probe.txt $(for node in $PROBE; do printf 'v(%s) ' "$node"; done)|"
        else
            cat
        fi
} > "$run/deck.sp"
cd "$run"
ngspice -b deck.sp > ngspice.log 2>&1 || { tail -20 ngspice.log; exit 1; }
cd "$root"
python3 benches/osc_post.py "$run/osc.txt"
