* bias_startup: PTAT bias start-up from all nodes at ground
.include ../build/kit.spice
.include ../circuits/ptat_bias.spice
.param vdd=1.8 vref=0.5

* supply ramp, 10 us from ground
vsup vsup 0 pwl(0 0 1u 0 11u {vdd})
rsup vsup vdd 1
xbias vdd 0 o1 o2 o3 o4 o5 ptat_bias

* consumer diodes
xd1 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 o2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 o3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 o4 o4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm5 vdd o5m 0
xd5 o5 o5 o5m vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
tran 50n 300u
let isink = i(vm5)
meas tran ifinal avg isink from=280u to=300u
meas tran vfinal find v(vdd) at=300u
let v90 = 0.9 * vfinal
meas tran t90 when v(vdd)=$&v90 rise=1
let band = abs(isink / ifinal - 1)
meas tran tin when band=0.01 fall=last
let settle_us = (tin - t90) * 1e6
print settle_us
let ibias_na = ifinal * 1e9
print ibias_na
.endc
.end
