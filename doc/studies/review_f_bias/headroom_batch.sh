#!/bin/sh
# F-cell drain-source margins and node ranges, three runs at a time
cd "$(dirname "$0")"
mkdir -p out
cat <<LIST | xargs -P 3 -L 1 sh -c 'python3 headroom.py $0 $1 $2 $3 $4 $5 --all > out/hr_$0_$1_$2_$3_$4.txt 2>&1'
new ff 85 3.3 2e-9 --cap=high
new fs 85 3.3 2e-9 --cap=high
new ff 85 3.0 2e-9 --cap=high
new fs 85 3.0 2e-9 --cap=high
new ff 85 3.6 2e-9 --cap=high
new fs 85 3.6 2e-9 --cap=high
new ff 85 3.0 1e-9 --cap=high
new fs 85 3.0 1e-9 --cap=high
new ss -40 3.3 2e-7 --cap=low
new sf -40 3.3 2e-7 --cap=low
new ss -40 3.0 2e-7 --cap=low
new sf -40 3.0 2e-7 --cap=low
new ss -40 3.0 2e-8 --cap=low
new sf -40 3.0 2e-8 --cap=low
new tt 27 3.3 2e-8 --all
new tt 27 3.0 2e-7 --all
old ff 85 3.3 2e-9 --cap=high
old fs 85 3.3 2e-9 --cap=high
old ss -40 3.0 2e-7 --cap=low
old sf -40 3.0 2e-7 --cap=low
old ss -40 3.3 2e-7 --cap=low
old tt 27 3.3 2e-8 --all
LIST
