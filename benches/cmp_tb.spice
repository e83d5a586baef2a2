* ==========================================================================
* cmp_tb.spice              window comparator delay and thresholds
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/ptat_bias.spice
.include ../circuits/window_cmp.spice

.param vdd=1.8 vref=0.5

* ==========================================================================
* Stimulus timing
* ==========================================================================
.param supply_level = {vdd}
.param slope        = 1e4
.param slow_slope   = 200
.param t_start      = 2u
.param t_top        = {t_start + (vref + 0.02)/slope}
.param t_fall       = {t_top + 2u}
.param t_low        = {t_fall + 0.028/slope + 3u}
.param t_slow_top   = {t_low + 0.012/slow_slope}
.param t_slow_end   = {t_slow_top + 0.012/slow_slope}

* ==========================================================================
* Supply, reference and bias
* ==========================================================================
vsupply  supply  0       {supply_level}
rsupply  supply  vdd     1
vsource  vref_in 0       {vref}
rref     vref_in vref    10k

xbias    vdd 0 ibias_ring ibias_rail ibias_ota ibias_cmp_a ibias_cmp_b ptat_bias

* other consumers of the bias
xring    ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrail    ibias_rail ibias_rail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota     ibias_ota  ibias_ota  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==========================================================================
* Comparators
* ==========================================================================
vmeter   vdd     vdd_a   0
xcmp_a   vdd_a 0 vref vcap_a ibias_cmp_a cmp_a window_cmp
xcmp_b   vdd   0 vref vcap_b ibias_cmp_b cmp_b window_cmp

* logic inputs
xlogic_a cmp_a 0 0 vdd vdd logic_a sky130_fd_sc_hd__buf_1
xlogic_b cmp_b 0 0 vdd vdd logic_b sky130_fd_sc_hd__buf_1

* ==========================================================================
* Ramp capacitors
* ==========================================================================
* Capacitor a ramps at the design slope through the trip, falls back past
* the lower threshold, then crawls up and down for the static thresholds.
* Capacitor b stays in reset at 0 V.
vramp    ramp    0       pwl(0 0 {t_start} 0 {t_top} {vref + 0.02} {t_fall} {vref + 0.02}
+                            {t_low - 3u} {vref - 0.008} {t_low} {vref - 0.008} {t_slow_top} {vref + 0.004} {t_slow_end} {vref - 0.008})
rramp    ramp    vcap_a  10k
xcap_a   vcap_a  0       sky130_fd_pr__cap_mim_m3_1 w=48 l=50
rreset   vcap_b  0       10k
xcap_b   vcap_b  0       sky130_fd_pr__cap_mim_m3_1 w=48 l=50

* die temperature as a voltage, for the thermal voltage in .control
btemp    celsius 0       v = temper

.control
set num_threads=1
save vcap_a vref vref_in vdd vdd_a cmp_a cmp_b xcmp_a.tail xcmp_a.stage1 celsius i(vmeter)

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* A false operating point shows as a tail outside the rails.
op
let op_tail_v = v(xcmp_a.tail)
let op_vdd_v  = v(vdd)
print op_tail_v op_vdd_v
option noinit

* ramp timing, kept equal to the stimulus parameters
let reference  = v(vref_in)
let slope      = 1e4
let slow_slope = 200
let t_start    = 2e-6
let t_top      = t_start + (reference + 0.02)/slope
let t_low      = t_top + 5e-6 + 0.028/slope
let t_slow_top = t_low + 0.012/slow_slope
let t_slow_end = t_slow_top + 0.012/slow_slope
let t_fast_end = t_top + 1e-6
set t_low      = $&t_low
set t_slow_top = $&t_slow_top
set t_slow_end = $&t_slow_end
set t_fast_end = $&t_fast_end
set t_begin    = $&t_start

* --------------------------------------------------------------------------
* Ramp at the corner supply
* --------------------------------------------------------------------------
tran 20n $t_slow_end 0 50n
let half   = v(vdd)[0]/2
let offset = v(vcap_a) - v(vref)

meas tran up_v   find offset when v(cmp_a)=$&half rise=1 from=$t_low
meas tran down_v find offset when v(cmp_a)=$&half fall=1 from=$t_slow_top
let thr_up_mv   = up_v*1e3
let thr_down_mv = down_v*1e3
let hyst_mv     = (up_v - down_v)*1e3

meas tran t_cross when v(vcap_a)=v(vref) rise=1
meas tran tail_v  find v(xcmp_a.tail)   at=$&t_cross
meas tran vdd_v   find v(vdd_a)         at=$&t_cross
meas tran stage_v find v(xcmp_a.stage1) at=$&t_cross
let tail_vsd = vdd_v - tail_v
let pair_vsd = tail_v - stage_v

* A weak-inversion tail saturates at 4 kT/q, and 0.1 V more is required.
let thermal_v   = 8.617e-5*(v(celsius)[0] + 273.15)
let tail_margin = tail_vsd - 4*thermal_v
let pair_margin = pair_vsd - 4*thermal_v

let t_from = $t_begin + 3e-6
let t_to   = t_cross - 1e-6
meas tran idd avg i(vmeter) from=$&t_from to=$&t_to
let idd_ua = idd*1e6

* cmp_b sits at 0 V and must stay low
meas tran cmp_b_max_v max v(cmp_b)
print thr_up_mv thr_down_mv hyst_mv tail_vsd tail_margin pair_vsd pair_margin idd_ua

* --------------------------------------------------------------------------
* Delay at the corner supply and at both supply ends
* --------------------------------------------------------------------------
* The trip is timed in runs of its own with a 5 ns step limit, because the
* 50 ns steps of the long run move the delay by up to 15 ns.
set half = $&half
tran 5n $t_fast_end 0 5n
meas tran t_cross when v(vcap_a)=v(vref) rise=1
meas tran t_trip  when v(cmp_a)=$half rise=1
let delay_ns = (t_trip - t_cross)*1e9
print delay_ns

alterparam supply_level=1.62
reset
tran 5n $t_fast_end 0 5n
meas tran t_cross when v(vcap_a)=v(vref) rise=1
meas tran t_trip  when v(cmp_a)=0.81 rise=1
let delay_lo_ns = (t_trip - t_cross)*1e9
print delay_lo_ns

alterparam supply_level=1.98
reset
tran 5n $t_fast_end 0 5n
meas tran t_cross when v(vcap_a)=v(vref) rise=1
meas tran t_trip  when v(cmp_a)=0.99 rise=1
let delay_hi_ns = (t_trip - t_cross)*1e9
print delay_hi_ns

.endc

.end
