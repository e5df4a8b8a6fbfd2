import pathlib

HERE = pathlib.Path(__file__).resolve().parents[3] / "build" / "studies" / "hot_start"
N = "sky130_fd_pr__nfet_g5v0d10v5"

EDITS = [
    ("* u = (A - B)/(A + B) and G = I(TO) / (2 I_O) = 33/32.",
     "* u = (A - B)/(A + B) and G = I(TO) / (2 I_O) = 34/32."),
    ("* NZC on vg puts NZ's drain at the tails' drain voltage\n",
     "* NZC and NTC sit in triode, so NZ and NT act as plain diodes\n"),
    ("* output pair, M5 is the output and M6 returns to VDD\n"
     f"XM5 o5 q2 t VSS {N} w=4 l=1 nf=1\n",
     "* output pair, M5 is the output and M6 returns to VDD\n"
     "* M5 drains OUT without a cascode. At ff 85 C and 2 nA, a1 sits only 0.33 V\n"
     "* above VSS, too little for a cascode over M5 and TO.\n"
     f"XM5 OUT q2 t VSS {N} w=4 l=1 nf=1\n"),
    (f"XC5 OUT nco o5 VSS {N} w=16 l=1 nf=4\n", ""),
    (f"XTO t nt VSS VSS {N} w=132 l=1 nf=33", f"XTO t nt VSS VSS {N} w=136 l=1 nf=34"),
    ("* gate bias stacks, I_O/2 each\n",
     "* gate bias stacks, I_O/2 each\n"
     "* BG and BGR run dense so that vg keeps TA, TB and TO at 4 U_T or more\n"
     "* at ff 85 C and 2 nA. nco sets M6's drain near a1, where M5's drain sits.\n"),
    (f"XBG vg vg vgr VSS {N} w=32 l=1 nf=8", f"XBG vg vg vgr VSS {N} w=16 l=1 nf=4"),
    (f"XBGR vgr vgr VSS VSS {N} w=32 l=1 nf=8", f"XBGR vgr vgr VSS VSS {N} w=4 l=1 nf=1"),
    (f"XBO nco nco nor VSS {N} w=8 l=1 nf=2", f"XBO nco nco nor VSS {N} w=4 l=1 nf=1"),
    (f"XBOR nor nor VSS VSS {N} w=8 l=1 nf=2", f"XBOR nor nor VSS VSS {N} w=4 l=1 nf=1"),
]

text = (HERE / "base.spice").read_text()
for old, new in EDITS:
    if text.count(old) != 1:
        raise ValueError(f"{old!r} not found once")
    text = text.replace(old, new)
(HERE / "osc_core_fix.spice").write_text(text)

# the same cell with the drawn tail, to separate the headroom change from the G step
(HERE / "osc_core_fix33.spice").write_text(
    text.replace(f"XTO t nt VSS VSS {N} w=136 l=1 nf=34", f"XTO t nt VSS VSS {N} w=132 l=1 nf=33")
        .replace("= 34/32.", "= 33/32."))
