#!/bin/sh
# Reruns the hot-corner start-up study; each step keeps at most four ngspice runs going.
set -e
here="$(cd "$(dirname "$0")" && pwd)"
root="$here/../../.."
mkdir -p "$root/build/studies/hot_start"
cd "$root/build/studies/hot_start"
export EIS_WORKERS=4 OMP_NUM_THREADS=1
mkdir -p results

# CELLS
# the cell before the change
git -C "$root" show a1292e8:cells/osc_core.spice > base.spice
python3 "$here/make_variants.py"
python3 "$here/make_fix.py"
diff -u base.spice osc_core_fix.spice > osc_core_fix.diff || true

# CAUSE
python3 "$here/iv.py" tt ff_hot fs_hot ss_cold sf_cold > results/iv.txt
python3 "$here/tail_op.py" base.spice > results/tail_op.txt
for point in "tt 20e-9" "tt 2e-9" "ff_hot 2e-9" "fs_hot 2e-9" "ff_hot 20e-9"; do
    python3 "$here/opscan.py" base.spice $point
done
python3 "$here/node_loss.py" op_base_tt_20n op_base_tt_2n op_base_ff_hot_2n op_base_fs_hot_2n op_base_ff_hot_20n > results/node_loss.txt
python3 "$here/leak_true.py"
python3 "$here/leak_area.py" base.spice:ff_hot:2e-9 base.spice:fs_hot:2e-9 base.spice:tt:2e-9 base.spice:ff_hot:20e-9 osc_core_fix.spice:ff_hot:2e-9
python3 "$here/leak_nodes.py" op_base_ff_hot_2n op_gmin_base_ff_hot_2n op_junction_base_ff_hot_2n op_junction_base_fs_hot_2n \
    op_junction_base_tt_2n op_junction_base_ff_hot_20n op_junction_osc_core_fix_ff_hot_2n > results/leakage.txt
python3 "$here/cause.py" > results/cause.txt
{
    python3 "$here/fprobe.py" base.spice tt 20e-9 45e3
    python3 "$here/fprobe.py" base.spice tt 2e-9 4.6e3
    python3 "$here/fprobe.py" base.spice ff_hot 2e-9 3.4e3
    python3 "$here/fprobe.py" base.spice fs_hot 2e-9 3.5e3
    python3 "$here/fprobe.py" osc_core_fix.spice ff_hot 2e-9 3.4e3
    for cell in v_noc5_bgr1 d_ta d_tb d_to d_all; do
        python3 "$here/acprobe.py" $cell.spice ff_hot 2e-9 3.4e3
    done
} > results/f_cell_probe.txt
{
    python3 "$here/lags.py" base.spice tt 2e-9
    python3 "$here/lags.py" base.spice fs_hot 2e-9 --tail 40
    python3 "$here/lags.py" osc_core_fix.spice ff_hot 2e-9
    python3 "$here/lags.py" osc_core_fix.spice fs_hot 2e-9
    python3 "$here/lags.py" osc_core_fix.spice tt 2e-9
} > results/lags.txt

# START THRESHOLDS
python3 "$here/gstart.py" base.spice > results/gs_base.txt
python3 "$here/gstart.py" osc_core_fix.spice > results/gs_fix.txt
python3 "$here/gstart.py" base.spice --corners tt,ff_hot,fs_hot --currents 1e-9 > results/gs_base_1n.txt
python3 "$here/gstart.py" osc_core_fix.spice --currents 1e-9 > results/gs_fix_1n.txt
python3 "$here/gstart.py" base.spice --junctions --corners ff_hot,fs_hot,tt,sf_cold --currents 2e-9,20e-9 > results/gs_base_junctions.txt
python3 "$here/gstart.py" osc_core_fix.spice --junctions --corners ff_hot,fs_hot,tt,sf_cold --currents 2e-9,20e-9 > results/gs_fix_junctions.txt

# BENCHES
python3 "$here/batch.py" --cells base.spice,osc_core_fix.spice,osc_core_fix33.spice --corners tt,ss_cold,ff_hot,sf_cold,fs_hot \
    --currents 20e-9,2e-9,1e-9,200e-9 | sort > results/benches.txt
python3 "$here/sweeps.py" --cells base.spice,osc_core_fix.spice | sort > results/sweeps.txt
{
    python3 "$here/mc.py" base.spice
    python3 "$here/mc.py" osc_core_fix.spice
} > results/mc.txt
