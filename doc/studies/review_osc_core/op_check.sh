#!/bin/sh
# Usage: doc/studies/review_osc_core/op_check.sh PROCESS TEMP VDD IO [CAP]
# DC operating point of osc_core with the supply and I_O applied as DC. Prints every
# MOSFET whose drain-source voltage is below 4 U_T (100 mV) or whose |vds| is below |vdsat| + 50 mV,
# except diode-connected devices, then the voltage of every node named in NODES (for example xdut.xf.vgg).
set -e
process=$1 temp=$2 vdd=$3 io=$4 cap=${5:-}
root=$(pwd)
run=/tmp/review_osc_core/op_${process}_${temp}_${vdd}_${io}
mkdir -p "$run"
cp /opt/pdk/sky130A/libs.tech/ngspice/spinit "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"
{
    echo "* review operating point"
    echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $process"
    [ -n "$cap" ] && echo ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_$cap.spice"
    echo ".option temp=$temp"
    echo ".include $root/cells/osc_core.spice"
    echo "VSUP vdd 0 $vdd"
    echo "IIO vdd io $io"
    echo "VOI vdd outi 0"
    echo "VOQ vdd outq 0"
    echo "XDUT vdd 0 io outi outq osc_core"
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    echo "show m : vds vgs vdsat id"
    echo "print all"
    echo ".endc"
    echo ".end"
} > "$run/deck.sp"
cd "$run"
ngspice -b deck.sp > ngspice.log 2>&1 || { tail -20 ngspice.log; exit 1; }
cd "$root"
python3 "$root/doc/studies/review_osc_core/op_margins.py" "$run/ngspice.log" ${NODES:-}
