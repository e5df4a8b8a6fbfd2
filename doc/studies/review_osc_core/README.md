# Review of osc_core

Scripts behind the review of the oscillator core. Every command runs from the repository root, writes its
simulation into a folder under /tmp/review_osc_core and runs one ngspice thread.

| Command | Prints |
|---|---|
| `doc/studies/review_osc_core/run_bench.sh tt_27_20n tt 27 3.3 20n` | bench figures of benches/osc.sp at tt, 27 C, 3.3 V, 20 nA |
| `doc/studies/review_osc_core/run_bench.sh ff_85_20n ff 85 3.3 20n high` | the same at ff, 85 C, MiM high (a dead oscillator prints f_khz = 0) |
| `doc/studies/review_osc_core/run_bench.sh ss_m40_20n ss -40 3.3 20n low` | the same at ss, -40 C, MiM low |
| `CYCLES=240 doc/studies/review_osc_core/run_bench.sh ff_long ff 85 3.3 20n high` | bench figures of a 240-cycle run at ff, 85 C |
| `RAMP_PERIODS=40 CYCLES=160 doc/studies/review_osc_core/run_bench.sh ss_slow_ramp ss -40 3.3 20n low` | bench figures after a supply ramp of 40 periods |
| `PROBE="xdut.x1 xdut.x2 xdut.xi1.s xdut.xi2.s xdut.xi1.dd xdut.xi2.dd" doc/studies/review_osc_core/run_bench.sh tt_probe tt 27 3.3 20n` | bench figures, and the probed node waveforms in probe.txt |
| `python3 doc/studies/review_osc_core/probe_summary.py /tmp/review_osc_core/tt_probe` | range of each probed node, and the state current where each integrator's source node s is lowest |
| `python3 doc/studies/review_osc_core/envelope.py /tmp/review_osc_core/ff_85_20n/osc.txt` | OUTI swing per cycle and the G_eff that its growth or decay implies |
| `doc/studies/review_osc_core/run_mismatch.sh 1 "xdut.x2 xdut.xi2.s xdut.xi2.dd"` | bench figures of mismatch sample 1 at tt, and the final voltage of the named nodes |
| `NODES="xdut.xf.vgg xdut.xf.pgm" doc/studies/review_osc_core/op_check.sh ss -40 3.0 20n low` | devices with less than 100 mV or less than vdsat + 50 mV across them at the DC point, and the named nodes |
| `python3 doc/studies/review_osc_core/g_spread.py` | weak-inversion estimate of the mismatch spread of G_eff, and the limit-cycle swing of x against G |

Further runs use the same scripts with other arguments (process, temperature, supply, I_O).
The sign-off tool's own schematic runs are `signoff sim signoff/osc.toml osc --corner CORNER --schematic`.
