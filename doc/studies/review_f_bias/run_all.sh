#!/bin/sh
# Every run of this review, in order, at most three ngspice runs at a time (about 75 minutes)
cd "$(dirname "$0")"
./setup.sh

# BENCHES AT THE SPECIFICATION CORNERS
./sim_all.sh
(cd new && signoff sim signoff/osc.toml osc --schematic -j 3 --samples 0 --at vdd=3.0,3.6 \
    --out "$PWD"/runs/sim_new_osc_vdd > "$PWD"/runs/sim_new_osc_vdd.txt 2>&1)
for tree in new old; do
    (cd $tree && signoff sim signoff/osc.toml osc --schematic -j 3 --corner tt --samples 30 --at io=20n \
        --out "$PWD"/runs/sim_${tree}_mc > "$PWD"/runs/sim_${tree}_mc.txt 2>&1)
done
python3 mc_compare.py > out/mc_compare.txt
(cd new && EIS_WORKERS=3 python3 -m analysis.osc_core --g-start > ../out/gstart_new.txt 2>&1)

# HEADROOM AND OUTPUT CURRENT AGAINST a1
./headroom_batch.sh
./outdep_batch.sh
./offset_batch.sh
./offset_old_batch.sh > /dev/null
python3 fcell_op.py new fs 85 3.3 2e-9 0.44 > out/fcell_op_fs.txt


# PARTS OF THE CHANGE UNDONE
python3 make_variants.py
python3 fcell_op.py new_old_stacks fs 85 3.3 2e-9 0.44 >> out/fcell_op_fs.txt
for point in "ss -40 3.0 2e-7" "ss -40 3.3 2e-8" "sf -40 3.3 2e-8" "tt 27 3.3 2e-8" "ff 85 3.3 2e-9" "fs 85 3.3 2e-9"; do
    python3 variants.py $point
done > out/variants.txt
python3 variants.py sf -40 3.6 1e-9 old,old_to34,new_to33,new >> out/variants.txt
for variant in new_old_stacks new_to33 new_cascode; do
    python3 offset.py $variant fs 85 3.3 2e-9 0.440,1.0 > out/offset_${variant}_fs.txt
done
for args in "fs 85 3.3 2e-9 0.440,1.0" "sf -40 3.3 2e-7 0.772,1.0" "tt 27 3.3 2e-8 0.626,1.0"; do
    python3 offset.py feed_cascode4 $args
done > out/offset_feed_cascode4.txt
python3 headroom.py new_cascode ff 85 3.3 2e-9 --cap high --all > out/hr_new_cascode_ff_85_3.3_2e-9.txt
for bench in osc tune supply; do
    (cd variants/cascode_to33 && signoff sim signoff/osc.toml $bench --schematic -j 3 --samples 0 \
        --out "$PWD"/runs/sim_cascode_to33_$bench > "$PWD"/runs/sim_cascode_to33_$bench.txt 2>&1)
done
python3 margin_low_supply.py > out/margin_low_supply.txt

# START-UP, FAULTS, TESTS
./startup_batch.sh
WORKERS=3 python3 startup.py new ff 85 3.3 2e-9 > out/startup_ff.txt
./faults.sh
(cd new && python3 -m pytest -q -p no:cacheprovider tests/test_osc_core.py tests/test_f_cell.py) > out/pytest.txt 2>&1
