#!/usr/bin/env python3
"""Variant trees under variants/: parts of the change undone, and one feed-cascode try."""
import variants
from analysis import osc_core

variants.write_tree("new_cascode", variants.VARIANTS["new_cascode"])
variants.write_tree("new_to33", variants.VARIANTS["new_to33"])
variants.write_tree("new_old_stacks", variants.VARIANTS["new_old_stacks"])
variants.write_tree("old_to34", variants.VARIANTS["old_to34"])
variants.write_tree("cascode_to33", osc_core.with_tail(variants.VARIANTS["new_cascode"], 33))

text = variants.swap(variants.NEW, "XPF1C XIN PCAS pf1m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1",
                     "XPF1C XIN PCAS pf1m VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=4")
text = variants.swap(text, "XPF2C q2 PCAS pf2m VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1",
                     "XPF2C q2 PCAS pf2m VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=4")
variants.write_tree("feed_cascode4", text)
