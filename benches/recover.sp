* recover bench: osc_core running, then a step of its supply or control current
* event  start          change                       edge
*   1    20 nA, vdd+0.3  supply to vdd                10 us
*   2    20 nA, vdd+0.3  supply to vdd-0.3            1 ms
*   3    2 nA, vdd+0.3   supply to vdd-0.3            10 ms
*   4    20 nA, vdd      I_O to 2 nA                  1 ms
*   5    power-up at 2 nA and vdd, supply and I_O ramped together in 1 us
.param hold=60
.param after=240
.param io0={event==3 || event==5 ? 2e-9 : 20e-9}
.param io1={event>=3 ? 2e-9 : 20e-9}
.param v0={event<=3 ? vdd+0.3 : vdd}
.param v1={event==1 ? vdd : event<=3 ? vdd-0.3 : vdd}
.param edge={event==1 ? 10u : event==3 ? 10m : 1m}
.param fest0={2.2e12*io0}
.param fest1={2.2e12*io1}
.param up={event==5 ? 1u : 2/fest0}
.param t1={event==5 ? up : up+hold/fest0}
.param t2={event==5 ? up+1n : t1+edge}
.param step={0.01/fest1}

VSUP vdd 0 PWL(0 0 {up} {v0} {t1} {v0} {t2} {v1})
IIO vdd iom PWL(0 0 {up} {io0} {t1} {io0} {t2} {io1})
VIO iom io 0
VOI vdd outi 0
VOQ vdd outq 0
XDUT vdd 0 io outi outq osc_core

.tran {step} {t2+after/fest1} 0 {step}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let outi = i(voi)
let outq = i(voq)
let idd = -i(vsup)
let io = i(vio)
wrdata recover.txt outi outq idd io vdd
.endc
.end
