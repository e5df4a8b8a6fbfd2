#!/bin/sh
# output current over the a1 swing at the points of headroom_batch.sh, one run at a time
cd "$(dirname "$0")"
for point in "ff 85 3.3 2e-9" "fs 85 3.3 2e-9" "ff 85 3.0 1e-9" "ss -40 3.3 2e-7" "sf -40 3.3 2e-7" "sf -40 3.0 2e-8" "ss -40 3.0 2e-8" "tt 27 3.0 2e-7" "ff 85 3.6 2e-9"; do
    python3 outdep.py new $point
done > out/outdep_new.txt 2>&1
