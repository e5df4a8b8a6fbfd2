import json
import sys

from common import osc_core


def load(tag):
    return json.loads((osc_core.RUNS / tag / "scan.json").read_text())


def leak(record, terminal):
    """Junction and GIDL current out of the node at a drain or source, in A."""
    if terminal == "d":
        return -(record["ibd"] or 0) + (record["igidl"] or 0)
    return -(record["ibs"] or 0) + (record["igisl"] or 0)


def node_table(scan, node):
    rows, total = [], 0.0
    for path, record in scan["devices"].items():
        for terminal in ("d", "s"):
            if record["terminals"][terminal] == node:
                share = leak(record, terminal)
                total += share
                rows.append((path, terminal, record["id"], share))
    return rows, total


if __name__ == "__main__":
    tags = sys.argv[1:]
    scans = [load(tag) for tag in tags]
    print("normalised device currents, id / I_O")
    for path in scans[0]["devices"]:
        if not all(path in scan["devices"] for scan in scans):
            continue
        values = [scan["devices"][path]["id"] / scan["io"] for scan in scans]
        vds = [scan["devices"][path]["vds"] for scan in scans]
        sat = [scan["devices"][path]["vdsat"] for scan in scans]
        print(f"{path:14s}", " ".join(f"{value:9.4f}" for value in values), " vds", " ".join(f"{v:6.3f}" for v in vds), " vdsat", " ".join(f"{v:6.3f}" for v in sat))
    print("node voltages")
    for node in scans[0]["nodes"]:
        if not all(node in scan["nodes"] for scan in scans):
            continue
        print(f"{node:14s}", " ".join(f"{scan['nodes'][node]:8.4f}" for scan in scans))
