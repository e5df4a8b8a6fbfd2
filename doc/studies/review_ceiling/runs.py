#!/usr/bin/env python3
import importlib.util
import pathlib
import sys

# Run from the root of the checkout under review. The latch review's script
# builds the decks, and this one adds the z ceiling to its probes.
ROOT = pathlib.Path.cwd()
spec = importlib.util.spec_from_file_location("review_latch_runs", ROOT / "doc/studies/review_latch/runs.py")
runs = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = runs
spec.loader.exec_module(runs)

# PROBES
# XZL is the committed sink, XZL4 the top of the stack, so each carries what
# the ceiling takes from z.
runs.RUNS = ROOT / "build/studies/review_ceiling"
runs.PROBES = runs.PROBES + ("zh", "zm")
runs.DEVICES = runs.DEVICES + ("xzl", "xzl4")

# VARIANTS
# single moves XZL4's source to VSS, so z sees one finger as before the
# change while the device list, and with it each seed's draw, stays the same.
runs.EDITS["single"] = [("XZL4 z zm zl3 VSS", "XZL4 z zm VSS VSS")]

# CORNERS
# the 85 C and -40 C crossings at both supply ends that the base list lacks
extra = {}
for name, (process, res, cap, rescap, temp, vdd) in list(runs.base.CORNERS.items()):
    if name.count("_") == 1:
        for supply in (3.0, 3.6):
            extra[f"{name}_3v{int(round(10 * (supply - 3)))}"] = (process, res, cap, rescap, temp, supply)
for name, values in extra.items():
    runs.base.CORNERS.setdefault(name, values)

# FIGURES
# the latch review's line with the THD of both outputs over the cycles after
# the event, as the osc bench takes it
plain = runs.recover_figures


def with_distortion(folder, nets, devices):
    text = plain(folder, nets, devices)
    names = runs.recover_post.COLUMNS + tuple(f"v(xdut.{net})" for net in nets) + tuple(map(runs.device, devices))
    record = runs.wave.read_record(folder / "recover.txt", names)
    after = record["time"] >= runs.recover_post.event_end(record)
    time = record["time"][after]
    io = float(record["io"][-1])
    for key in ("outi", "outq"):
        crossings, swings = runs.wave.cycles(time, record[key][after], io)
        if crossings.size > 17 and runs.wave.oscillating(swings, io):
            text += f" thd_{key} {100 * runs.wave.coherent_thd(time, record[key][after], crossings)[0]:.2f} %"
    return text


runs.recover_figures = with_distortion

if __name__ == "__main__":
    sys.exit(runs.main())
