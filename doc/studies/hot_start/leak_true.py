import sys

import opscan
from common import cell

# gmin in parallel with every junction hides the kit's own junction leakage, so
# the scan is repeated with a far smaller gmin
for name, corner, io in (("base.spice", "ff_hot", 2e-9), ("base.spice", "fs_hot", 2e-9), ("base.spice", "tt", 2e-9)):
    text = ".option gmin=1e-18\n" + cell(name)
    tag = f"op_gmin_{name.split('.')[0]}_{corner}_{io * 1e9:g}n"
    result = opscan.scan(text, corner, io, tag)
    import json
    from common import osc_core
    (osc_core.RUNS / tag / "scan.json").write_text(json.dumps(result, indent=1))
    print(tag)
