* recover bench: osc_core running, then a step of its supply or control current
* event  start          change                                  edge
*   1    20 nA, vdd+0.3  supply to vdd                           10 us
*   2    20 nA, vdd+0.3  supply to vdd-0.3                       1 ms
*   3    2 nA, vdd+0.3   supply to vdd-0.3                       10 ms
*   4    20 nA, vdd      I_O to 2 nA                             1 ms
*   5    power-up at 2 nA and vdd, supply and I_O ramped together in 1 us
*   6    20 nA, vdd      I_O to 2 nA                             1 us
*   7    20 nA, vdd      I_O to 5 nA                             1 us
*   8    20 nA, vdd      brown-out: supply and I_O to 0 for 20 us, back in 1 us
*   9    200 nA, vdd     brown-out as event 8
*  10    power-up at 2 nA and vdd: supply in 1 us, I_O 25 nominal periods later in 1 us
* Events 1 to 4, 6 and 7 come after a power-up that ramps supply and I_O
* together over two periods and `hold` cycles of running, and so does the
* brown-out. Every event is followed by `after` cycles at the final I_O.
.param hold=60
.param after=240
.param late=25
.param io0={event==9 ? 200e-9 : event==3 || event==5 || event==10 ? 2e-9 : 20e-9}
.param io1={event==7 ? 5e-9 : event==8 ? 20e-9 : event==9 ? 200e-9 : event>=3 ? 2e-9 : 20e-9}
.param v0={event<=3 ? vdd+0.3 : vdd}
.param v1={event==1 ? vdd : event<=3 ? vdd-0.3 : vdd}
.param edge={event==1 ? 10u : event==3 ? 10m : event==5 ? 1n : event>=6 ? 1u : 1m}
.param fest0={2.2e12*io0}
.param fest1={2.2e12*io1}
.param fast={event==5 || event==10}
.param brown={event==8 || event==9}
* supply and I_O at the PWL points 0, up, t1, t2, t3 and t4
.param up={fast ? 1u : 2/fest0}
.param t1={event==5 ? up+1n : event==10 ? up+late/fest1 : up+hold/fest0}
.param t2={t1+edge}
.param t3={brown ? t2+20u : t2+1n}
.param t4={brown ? t3+1u : t3+1n}
.param iup={event==10 ? 0 : io0}
.param vmid={brown ? 0 : v1}
.param imid={brown ? 0 : io1}
* The step limit is 50 points a period of the final I_O. The bench reads
* swings and cycle counts, not harmonics, and at 100 points its 40 extracted
* runs alone took more than half of CI's hour on two cores.
.param step={0.02/fest1}

VSUP vdd 0 PWL(0 0 {up} {v0} {t1} {v0} {t2} {vmid} {t3} {vmid} {t4} {v1})
IIO vdd iom PWL(0 0 {up} {iup} {t1} {iup} {t2} {imid} {t3} {imid} {t4} {io1})
VIO iom io 0
VOI vdd outi 0
VOQ vdd outq 0
XDUT vdd 0 io outi outq osc_core

.tran {step} {t4+after/fest1} 0 {step}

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
