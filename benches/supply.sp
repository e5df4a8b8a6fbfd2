* supply bench: osc_core frequency at vdd - 0.3 V, vdd and vdd + 0.3 V
.param io=20n
.param offset=-0.3
.param cycles=80
.param fest={2.2e12*io}
.param ramp={2/fest}

VSUP vdd 0 PWL(0 0 {ramp} {vdd+offset})
IIO vdd iom PWL(0 0 {ramp} {io})
VIO iom io 0
VOI vdd outi 0
VOQ vdd outq 0
XDUT vdd 0 io outi outq osc_core

.tran {0.01/fest} {cycles/fest} 0 {0.01/fest}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 0
foreach change -0.3 0 0.3
  alterparam offset=$change
  reset
  run
  let outi = i(voi)
  let outq = i(voq)
  let idd = -i(vsup)
  let io = i(vio)
  let point = point + 1
  set record = supply_{$&point}.txt
  wrdata $record outi outq idd io vdd
  destroy all
end
.endc
.end
