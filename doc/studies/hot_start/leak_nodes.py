import sys

from compare_op import load, node_table

NODES = ("x1", "x2", "z", "xi1.pa", "xi2.pa", "xlp.pa", "xi1.s", "xi2.s", "xi1.dd", "xi2.dd",
         "a1", "b1", "a2", "b2", "xf.XIN", "xf.q2", "xf.t", "xf.pz", "xf.nz", "xf.nt")

for tag in sys.argv[1:]:
    scan = load(tag)
    io = scan["io"]
    print(f"{tag}: junction and GIDL leakage out of each node, pA and share of I_O/8")
    for node in NODES:
        rows, total = node_table(scan, node)
        parts = ", ".join(f"{path}.{terminal} {1e12 * share:+.2f}" for path, terminal, _, share in rows)
        print(f"  {node:8s} {1e12 * total:+8.3f} pA  {100 * total / (io / 8):+6.2f} %   {parts}")
