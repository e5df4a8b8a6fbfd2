* osc bench: power-up of osc_core with the supply and I_O ramped together over two nominal periods, then held; no initial conditions
.param cycles=60
.param fest={2.2e12*io}
.param ramp={2/fest}

VSUP vdd 0 PWL(0 0 {ramp} {vdd})
IIO vdd iom PWL(0 0 {ramp} {io})
VIO iom io 0
VOI vdd outi 0
VOQ vdd outq 0
XDUT vdd 0 io outi outq osc_core

.tran {0.01/fest} {cycles/fest} 0 {0.01/fest}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let outi = i(voi)
let outq = i(voq)
let idd = -i(vsup)
let io = i(vio)
let gm = v(xdut.gm)
wrdata osc.txt outi outq idd io gm vdd
.endc
.end
