#!/bin/sh
# F balance point of the old cell at the same OUT voltages, three runs at a time
cd "$(dirname "$0")"
cat <<LIST | xargs -P 3 -L 1 sh -c 'python3 offset.py old $0 $1 $2 $3 $4 > out/offset_old_$0_$1_$4.txt 2>&1'
ff 85 3.3 2e-9 0.308,0.325,0.339,1.0
fs 85 3.3 2e-9 0.427,0.440,0.452,1.0
ss -40 3.3 2e-7 0.869,0.886,0.901,1.0
sf -40 3.3 2e-7 0.749,0.772,0.788,1.0
sf -40 3.0 2e-8 0.650,0.674,0.690,1.0
LIST
cat out/offset_old_*.txt
