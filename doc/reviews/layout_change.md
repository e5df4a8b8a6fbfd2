# Review of the osc_core layout change

The change lays out osc_core whole with eis::assemble, signs off on a copy of Magic's extraction with the parallel fingers merged (tools/merge_fingers.py), and plants the block faults. We built the working tree in a scratch copy with `make -j3 all`, ran `make drc lvs ring`, and ran the osc bench at 20 nA with `signoff sim` on the merged netlist, on Magic's flat netlist and on the schematic. We read, and did not run, the report.json of the `signoff run` that finished in build/signoff during the review. Scripts are in doc/studies/review_layout and run from the project root.

## Findings

| id | failing case | severity | evidence (command, figure) |
|---|---|---|---|
| L1 | The merged netlist does not simulate like the flat one. ngspice picks the model bin from the instance's total W, so w=64 nf=8 takes phv_model.5 where each 8/1 finger takes phv_model.19. At equal bias, eight merged 4/1 nfet fingers carry 6.3 % less current than eight flat ones at tt and 15.5 % less at sf_cold, and the pfet carries 34 % less at tt. On the block at sf_cold the merged netlist gives THD 5.67 % (row 4 missed) where the flat netlist gives 4.28 % (met), and f is 41.04 kHz against 42.06 kHz. At tt the two agree (29.674 and 29.662 kHz). The schematic writes w=N*unit nf=N as well, so the merged copy repeats the schematic's binning and hides the layout's. | high | `python3 doc/studies/review_layout/merge_corner.py tt sf_cold` and `sh doc/studies/review_layout/flat_vs_merged.sh sf_cold` |
| L2 | The extracted block misses row 1 at tt. f is 29.67 kHz on the merged netlist and 29.66 kHz on the flat one, against 46.20 kHz on the schematic. At ff_hot it runs at 22.49 kHz with THD 9.34 %. Every channel track runs from its first stub to the trunk field at the right edge, so the loop's signal nodes carry 190 to 335 fF of wiring (nc2 335, xi1_s 304, xf_nt 294, a1 235, xf_xin 197 fF), which adds the lag that lowers f. The finished signoff run shows the consequence: g_below_one_thd and half_capacitor fail because spec:thd_20n and spec:freq_20n already fail without the fault. | high | `signoff sim signoff/osc.toml osc --corner tt --samples 0 --at io=20n` (f_khz=29.674), with `--schematic` (46.199), `--corner ff_hot` (22.487 kHz, thd 9.34 %) |
| L3 | The issue requires each integrating node's parasitic capacitance to stay under 10 % of C (200 fF), measured on the extracted netlist. build/extracted/osc_core.spice gives 229.7 fF on x1 (11.5 %), 222.5 fF on x2 (11.1 %) and 205.5 fF on z (10.3 %). The largest part on each is to VSS (133.6, 115.7 and 112.9 fF), and x1 to x2 is 31.2 fF. The change has no check that measures this. | medium | `python3 doc/studies/review_layout/node_caps.py` |
| L4 | 82 fF of each of those figures is an extraction artifact. Magic extracts 20.522 fF between TOP and BOT of a single eis_mim_unit in addition to the cap_mim_m3_1 device. That is the metal4 to metal3 overlap (84.03 aF/um² in the tech file) under the whole top plate. The leaf's metal4 (14.86 um square) lies wholly inside its capm plate (15.66 um square), so the capm shields metal3 and the plate capacitance is already in the device model. Every extracted simulation carries 4.1 % too much C on x1, x2 and z. Without it the nodes sit at 7.4, 7.0 and 6.2 % of C. | medium | `sh doc/studies/review_layout/mim_unit_plates.sh` (C0 TOP BOT 20.522f) |
| L5 | Not every matched device is placed on its group's centre, so a linear gradient is not cancelled. In the pfet source mirror (41x1) the b1 source XSB1 (3 fingers) sits 4.0 pitches off centre, and the forced-current sources of the two integrators (5 fingers each) sit +2.4 and -2.6 pitches off. In the copies group the input diodes of integrator 1 (MA1, MB1) sit 3 pitches either side of centre, and those of integrator 2 (MA2, MB2) sit 4 pitches either side. The pitch is 1.92 um, so MA2 and MB2 are 15.4 um apart, and a gradient along the row reaches the integrator's input offset (b2, and so x_dc) at full size. | medium | `python3 doc/studies/review_layout/centroids.py build/log/osc_core.gds.log sources copies` |
| L6 | The loop_w_past_tolerance patch edits the integ subcircuit, so it widens PB in both integrators (XI1/XPB and XI2/XPB). The brief names one loop transistor. An LVS that caught only a pair of changed devices would still pass this entry. | low | `patch -p1 < tests/faults/loop_w_past_tolerance.patch` on a copy, then `signoff extract signoff/extract.toml osc_core` (lists XI1/XPB and XI2/XPB at W=32.48) |

## Checked and held

- `make drc lvs ring` on the scratch build reports 0 DRC errors for osc_core, c_int, mir_io and tl_loop on the full deck. netgen reports a unique match with no property errors for every cell, and the ring check finds closed ptap rings around 565 devices of osc_core.
- ring_segment_deleted_osc_core applies, and after `make build/gds/osc_core.gds`, `tools/ring_check.py` exits 1 with "ring open".
- ports_swapped applies. `make lvs` still passes because netgen matches pins by name, and signoff's lvs catches it on osc_core/port_order (read from report.json).
- loop_w_past_tolerance fails `make lvs` on property errors and fails signoff extract (see L6 for its scope).
- g_below_one and half_capacitor apply to layout and schematic together, and the patched copies still pass `make lvs` and the ring check. The patched layouts also keep their dummy counts unchanged.
- The loops (i1_loop, i2_loop, lp_loop), the F mirror, the F tails, f_out's XTO and XNT, stage_a, stage_b and c_int put every multi-finger device's centroid exactly on the group centre (centroids.py).
- eis::assemble gives 0 DRC errors and correct connectivity for an nfet band under a pfet band, a pfet band under an nfet band (one track each), and two capacitor arrays side by side with a sensitive port (`sh doc/studies/review_layout/render_bands.sh`, nets read back from Magic's extraction).
- At tt the merged and flat netlists agree on the osc bench within 0.04 % in f, 0.03 points in THD and 0.05 % in supply current.

## Not checked

- Monte Carlo. No mismatch samples were run on the merged or the flat netlist. The kit scales the mismatch term by 1/sqrt(l*w*mult) with w the total width, so the merged instance gets the same σ as its fingers averaged. The corner shift of vth is, however, scaled by (0.045*7/w + 0.955), again with the total w, so merged and flat also differ there at every corner except tt.
- The flat netlist at ss_cold, ff_hot and fs_hot, and the tune and supply benches on either netlist.
- A sensitive net that meets one track only, wide bands of more than 41 columns, and the LEF.
- The frequency at 2 and 200 nA on the layout and the fault runs were read from the finished signoff report, not rerun.
