* ring_tb: ring rail and ring oscillator, frequency, current and headroom
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/ptat_bias.spice
.include ../circuits/ring_rail.spice
.include ../circuits/ring_osc.spice
.param vdd=1.8 vref=0.5

* ==========================================================================
* Supplies and reference
* ==========================================================================
* The bias and the ring blocks take vdd through separate 0 V sources, so
* idd_ua leaves out the bias core. It keeps the two PTAT sink currents,
* which the ring blocks draw through their own bias diodes.
vsup  vsup  0     {vdd}
rsup  vsup  vdd   1
vmb   vdd   vddb  0
vmr   vdd   vddr  0
vrefs vrefs 0     {vref}
rref  vrefs vref  10k

* ==========================================================================
* Blocks
* ==========================================================================
xbias vddb 0 ib_ring ib_rail o3 o4 o5 ptat_bias
xrail vddr 0 vref ib_rail rail ring_rail
xring vddr 0 rail ib_ring clk ring_osc

* control logic clock input
xclk clk 0 0 vdd vdd clk_in sky130_fd_sc_hd__buf_1

* loads of the unused bias outputs
xd3 o3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 o4 o4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 o5 o5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The ring has one DC solution with every stage at mid-rail. Holding n1 low
* during the operating point gives a state from which the ring starts.
.ic v(xring.n1)=0

* ==========================================================================
* Measurement
* ==========================================================================
* 15 us settles the rail, then ten clk periods are timed. The stop time
* covers ten periods of a 0.25 MHz ring.

.control
set num_threads=1
save v(vdd) v(clk) v(rail) v(vddr) v(vref) v(ib_ring) v(ib_rail) vmr#branch
+ v(xrail.fold) v(xrail.xcore.sum) v(xrail.xcore.ncas) v(xring.nbias)

* operating point
op
let op_rail_v     = v(rail)
let op_ibias_rail = v(ib_rail)
let op_fold       = v(xrail.fold)
let op_ok = (op_rail_v gt 0.9) * (op_rail_v lt 1.5) * (op_fold gt 0.3) * (op_ibias_rail lt v(vdd))
print op_rail_v op_ibias_rail op_fold op_ok

* corner supply
tran 5n 60u 0 20n
let vhalf = v(vdd)[0] / 2
meas tran t_start when v(clk)=$&vhalf rise=1 td=15u
meas tran t_stop  when v(clk)=$&vhalf rise=11 td=15u
let f_ring_khz = 10 / (t_stop - t_start) / 1e3
let irail = i(vmr)
meas tran idd_a avg irail from=$&t_start to=$&t_stop
meas tran rail_a avg v(rail) from=$&t_start to=$&t_stop
meas tran fold_a avg v(xrail.fold) from=$&t_start to=$&t_stop
meas tran sum_a avg v(xrail.xcore.sum) from=$&t_start to=$&t_stop
meas tran ncas_a avg v(xrail.xcore.ncas) from=$&t_start to=$&t_stop
meas tran vddr_a avg v(vddr) from=$&t_start to=$&t_stop
meas tran nbias_a avg v(xring.nbias) from=$&t_start to=$&t_stop
meas tran ibring_a avg v(ib_ring) from=$&t_start to=$&t_stop
meas tran ibrail_a avg v(ib_rail) from=$&t_start to=$&t_stop
meas tran rail_pp pp v(rail) from=$&t_start to=$&t_stop
let idd_ua        = idd_a * 1e6
let rail_v        = rail_a
let rail_ripple_mv = rail_pp * 1e3
let vsd_pass      = vddr_a - rail_a
let vsd_input     = rail_a - sum_a
let vds_casc      = fold_a - sum_a
let vds_sink      = sum_a
let vsd_load      = vddr_a - fold_a
let vsd_cascode_leg = vddr_a - ncas_a
let v_fold        = fold_a
let v_ibias_rail  = ibrail_a
let v_ibias_ring  = ibring_a
let vsg_ring_bias = rail_a - ibring_a
let vds_ring_feed = nbias_a
print f_ring_khz rail_v idd_ua rail_ripple_mv
print vsd_pass vsd_input vds_casc vds_sink vsd_load vsd_cascode_leg v_fold
print v_ibias_rail v_ibias_ring vsg_ring_bias vds_ring_feed

* supply ends
set f_nominal = $&f_ring_khz
alterparam vdd=1.62
reset
tran 5n 60u 0 20n
let vhalf = 0.81
meas tran t_start when v(clk)=$&vhalf rise=1 td=15u
meas tran t_stop  when v(clk)=$&vhalf rise=11 td=15u
meas tran rail_lo avg v(rail) from=$&t_start to=$&t_stop
let f_low = 10 / (t_stop - t_start) / 1e3
set f_low = $&f_low
set rail_low = $&rail_lo
alterparam vdd=1.98
reset
tran 5n 60u 0 20n
let vhalf = 0.99
meas tran t_start when v(clk)=$&vhalf rise=1 td=15u
meas tran t_stop  when v(clk)=$&vhalf rise=11 td=15u
meas tran rail_hi avg v(rail) from=$&t_start to=$&t_stop
let f_high = 10 / (t_stop - t_start) / 1e3
let f_low_khz  = $f_low
let f_high_khz = f_high
let f_supply_pct_per_v = (f_high - $f_low) / $f_nominal / 0.36 * 100
let rail_mv_per_v      = (rail_hi - $rail_low) / 0.36 * 1e3
print f_low_khz f_high_khz f_supply_pct_per_v rail_mv_per_v
.endc
.end
