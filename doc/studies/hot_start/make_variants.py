import pathlib

HERE = pathlib.Path(__file__).resolve().parents[3] / "build" / "studies" / "hot_start"
N = "sky130_fd_pr__nfet_g5v0d10v5"


def nfet(name, drain, gate, source, fingers, length=1):
    return f"{name} {drain} {gate} {source} VSS {N} w={4 * fingers} l={length} nf={fingers}"


DRAWN = {
    "XBGR": nfet("XBGR", "vgr", "vgr", "VSS", 8),
    "XBG": nfet("XBG", "vg", "vg", "vgr", 8),
    "XBO": nfet("XBO", "nco", "nco", "nor", 2),
    "XBOR": nfet("XBOR", "nor", "nor", "VSS", 2),
    "XC5": nfet("XC5", "OUT", "nco", "o5", 4),
    "XC6": f"XC6 VDD nco o6 VSS {N} w=16 l=1 nf=4",
    "XM5": nfet("XM5", "o5", "q2", "t", 1),
    "XM6": nfet("XM6", "o6", "vg", "t", 1),
    "XM1": nfet("XM1", "XIN", "XIN", "ra", 2),
    "XM2": nfet("XM2", "q2", "vg", "ra", 2),
    "XM3": nfet("XM3", "q2", "q2", "rb", 2),
    "XM4": nfet("XM4", "w", "XIN", "rb", 2),
    "XCT": nfet("XCT", "ct", "ct", "cb", 2),
    "XTA": nfet("XTA", "ra", "nz", "VSS", 8),
    "XTB": nfet("XTB", "rb", "nz", "VSS", 8),
    "XTO": nfet("XTO", "t", "nt", "VSS", 33),
}

# STEPS
BGR1 = {"XBGR": nfet("XBGR", "vgr", "vgr", "VSS", 1)}
BGR2 = {"XBGR": nfet("XBGR", "vgr", "vgr", "VSS", 2)}
BGR4 = {"XBGR": nfet("XBGR", "vgr", "vgr", "VSS", 4)}
BG2 = {"XBG": nfet("XBG", "vg", "vg", "vgr", 2)}
BG4 = {"XBG": nfet("XBG", "vg", "vg", "vgr", 4)}
NOC5 = {"XC5": "", "XM5": nfet("XM5", "OUT", "q2", "t", 1)}
BO1 = {"XBO": nfet("XBO", "nco", "nco", "nor", 1), "XBOR": nfet("XBOR", "nor", "nor", "VSS", 1)}
C6_1 = {"XC6": f"XC6 VDD nco o6 VSS {N} w=4 l=1 nf=1"}
C6_16 = {"XC6": f"XC6 VDD nco o6 VSS {N} w=64 l=1 nf=16"}
CT4 = {"XCT": nfet("XCT", "ct", "ct", "cb", 4)}


def stage_fingers(fingers):
    return {name: nfet(name, *DRAWN[name].split()[1:4], fingers) for name in ("XM1", "XM2", "XM3", "XM4")}


def long_pair(length):
    return {"XM5": nfet("XM5", "OUT", "q2", "t", 1, length), "XM6": nfet("XM6", "o6", "vg", "t", 1, length)}


# diagnostics only, an ideal tail at its ff_hot 2 nA operating current
IDEAL = {"XTA": "ITA ra VSS {2.106*io}", "XTB": "ITB rb VSS {2.112*io}", "XTO": "ITO t VSS {2.062*io}"}

VARIANTS = {
    "v_bgr1": [BGR1],
    "v_bgr2": [BGR2],
    "v_bg2": [BGR2, BG2],
    "v_bgr1_bor1": [BGR1, {"XBOR": nfet("XBOR", "nor", "nor", "VSS", 1)}],
    "v_noc5": [NOC5],
    "v_noc5_bgr1": [NOC5, BGR1],
    "v_noc5_bgr2": [NOC5, BGR2],
    "v_noc5_bgr4": [NOC5, BGR4],
    "v_noc5_bgr1_c6": [NOC5, BGR1, C6_1],
    "v_noc5_bgr2_c6": [NOC5, BGR2, C6_1],
    "v_noc5_bgr1_c16": [NOC5, BGR1, C6_16],
    "v_noc5_bgr1_bo1": [NOC5, BGR1, BO1],
    "v_noc5_bgr1_m4f": [NOC5, BGR1, stage_fingers(4)],
    "v_noc5_bgr1_m8f": [NOC5, BGR1, stage_fingers(8)],
    "v_noc5_bgr1_bg4": [NOC5, BGR1, BG4],
    "v_noc5_bgr1_bg2": [NOC5, BGR1, BG2],
    "v_l4": [NOC5, BGR1, long_pair(4)],
    "v_l4_bg2": [NOC5, BGR1, long_pair(4), BG2],
    "v_l2_bg4": [NOC5, BGR1, long_pair(2), BG4],
    "v_e1": [NOC5, BGR1, BO1, BG4],
    "v_e2": [NOC5, BGR1, BO1, CT4],
    "v_e3": [NOC5, BGR1, BO1, BG2],
    "v_e1_m4f": [NOC5, BGR1, BO1, BG4, stage_fingers(4)],
    "v_e1_ct4": [NOC5, BGR1, BO1, BG4, CT4],
    "d_ta": [NOC5, BGR1, {"XTA": IDEAL["XTA"]}],
    "d_tb": [NOC5, BGR1, {"XTB": IDEAL["XTB"]}],
    "d_to": [NOC5, BGR1, {"XTO": IDEAL["XTO"]}],
    "d_all": [NOC5, BGR1, IDEAL],
}


def build(steps):
    text = (HERE / "base.spice").read_text()
    changes = {}
    for step in steps:
        changes.update(step)
    for name, new in changes.items():
        old = DRAWN[name]
        if text.count(old + "\n") != 1:
            raise ValueError(f"{old!r} not found once")
        text = text.replace(old + "\n", new + "\n" if new else "")
    return text


if __name__ == "__main__":
    for name, steps in VARIANTS.items():
        (HERE / f"{name}.spice").write_text(build(steps))
