#!/usr/bin/env python3
import importlib.util
import pathlib
import sys

# Run from the root of the checkout under review. The earlier review's script
# there builds the decks, and this one adds the x2 ceiling to its probes.
ROOT = pathlib.Path.cwd()
spec = importlib.util.spec_from_file_location("review_latch_runs", ROOT / "doc/studies/review_latch/runs.py")
runs = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = runs
spec.loader.exec_module(runs)

# PROBES AND VARIANTS
runs.RUNS = ROOT / "build/studies/review_latch2"
runs.PROBES = runs.PROBES + ("ch2", "cx")
runs.DEVICES = runs.DEVICES + ("xcy2", "xcl2")
runs.EDITS["unceiled"] = [("XCL2 x2 cx VSS VSS", "XCL2 VSS cx VSS VSS")]
runs.EDITS["unsunk"] = runs.EDITS["unsunk"] + runs.EDITS["unceiled"]

if __name__ == "__main__":
    sys.exit(runs.main())
