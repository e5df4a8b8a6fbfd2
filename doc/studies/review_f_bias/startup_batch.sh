#!/bin/sh
# power-up variants at the corner points, two runs at a time
cd "$(dirname "$0")"
for point in "fs 85 3.3 2e-9" "ff 85 3.0 2e-9" "fs 85 3.0 2e-9" "ss -40 3.0 2e-7" "sf -40 3.0 2e-7" "tt 27 3.3 2e-8" "ss -40 3.3 2e-8" "sf -40 3.3 2e-8"; do
    WORKERS=3 python3 startup.py new $point
done > out/startup_new.txt 2>&1
