* bias_tb: PTAT bias currents into pfet diode loads
.include ../build/kit.spice
.include ../circuits/ptat_bias.spice
.param vdd=1.8 vref=0.5

vsup vsup 0 {vdd}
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
op
let ibias_na = -i(vm5)*1e9
let ibias_core_na = 0
print ibias_na
print v(xbias.ng) v(xbias.pg) v(xbias.kick) v(xbias.vcas) v(xbias.c5) v(o5) v(xbias.src)
let idd_ua = -i(vsup)*1e6
print idd_ua
dc vsup 1.62 1.98 0.36
let isink = -i(vm5)
let supply_pct_per_v = (isink[1] - isink[0]) / mean(isink) / 0.36 * 100
print supply_pct_per_v
.endc
.end
