#!/bin/sh
# F balance point over the a1 range of each point (ranges from out/hr_new_*), one run at a time
cd "$(dirname "$0")"
{
python3 offset.py new tt 27 3.3 2e-8 0.604,0.626,0.644,1.0
python3 offset.py new ff 85 3.3 2e-9 0.308,0.325,0.339,1.0
python3 offset.py new fs 85 3.3 2e-9 0.427,0.440,0.452,1.0
python3 offset.py new ff 85 3.0 1e-9 0.267,0.278,0.287,1.0
python3 offset.py new ss -40 3.3 2e-7 0.869,0.886,0.901,1.0
python3 offset.py new sf -40 3.3 2e-7 0.749,0.772,0.788,1.0
python3 offset.py new sf -40 3.0 2e-8 0.650,0.674,0.690,1.0
python3 offset.py new ss -40 3.0 2e-8 0.771,0.788,0.803,1.0
python3 offset.py new tt 27 3.0 2e-7 0.730,0.752,0.771,1.0
} > out/offset_new.txt 2>&1
