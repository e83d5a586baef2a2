* ==========================================================================
* cmp_tb.spice              window comparator delay, thresholds and load
* ==========================================================================
.include ../build/kit.spice
.include ../circuits/ptat_bias.spice
.include ../circuits/window_cmp.spice

.param vdd=1.8 vref=0.5

* ==========================================================================
* Stimulus timing
* ==========================================================================
* Expressions in .param lines are written without spaces, because the
* scaled-resistor runner splits each .param line at whitespace.
.param supply_level = {vdd}
.param slope        = 1e4
.param slow_slope   = 200
.param t_start      = 2u
.param t_top        = {t_start+(vref+0.02)/slope}
.param t_fall       = {t_top+2u}
.param t_low        = {t_fall+0.028/slope+3u}
.param t_slow_top   = {t_low+0.012/slow_slope}
.param t_slow_end   = {t_slow_top+0.012/slow_slope}

* charging runs
.param ramp_r       = 10k
.param charge_level = 0
.param t_release    = 8u

* supply ripple runs
.param ripple       = 0
.param ripple_delay = 0

* ==========================================================================
* Supply, reference and bias
* ==========================================================================
* The charging runs start from the corner's operating point and then move
* the supply, so every run shares one checked operating point.
* The ripple rides on the same source from 4 us on, repeating every 1 us.
* A separate ripple source changes the operating point search enough that
* the charging runs at ss_cold meet res_xhigh_po range errors.
vsupply  supply  0       pwl(0 {vdd} 1u {vdd} 3u {supply_level}
+                            4u {supply_level - ripple/2} 4.002u {supply_level + ripple/2}
+                            4.5u {supply_level + ripple/2} 4.502u {supply_level - ripple/2}
+                            5u {supply_level - ripple/2}) r=4u td={ripple_delay}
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
vinput   vcap_a  vin_a   0
xcmp_a   vdd_a 0 vref vin_a  ibias_cmp_a cmp_a window_cmp
xcmp_b   vdd   0 vref vcap_b ibias_cmp_b cmp_b window_cmp

* logic inputs
xlogic_a cmp_a 0 0 vdd vdd logic_a sky130_fd_sc_hd__buf_1
xlogic_b cmp_b 0 0 vdd vdd logic_b sky130_fd_sc_hd__buf_1

* ==========================================================================
* Ramp capacitors
* ==========================================================================
* In the first run capacitor a ramps at the design slope through the trip,
* falls back past the lower threshold, then crawls up and down for the
* static thresholds. Capacitor b stays in reset at 0 V.
vramp    ramp    0       pwl(0 0 {t_start} 0 {t_top} {vref + 0.02} {t_fall} {vref + 0.02}
+                            {t_low - 3u} {vref - 0.008} {t_low} {vref - 0.008} {t_slow_top} {vref + 0.004} {t_slow_end} {vref - 0.008})
rramp    ramp    vcap_a  {ramp_r}
xcap_a   vcap_a  0       sky130_fd_pr__cap_mim_m3_1 w=48 l=50
rreset   vcap_b  0       10k
xcap_b   vcap_b  0       sky130_fd_pr__cap_mim_m3_1 w=48 l=50

* In the charging runs the ramp source is cut off to 1 GOhm and a kit pfet
* mirror of about 40 to 80 nA charges capacitor a, as in the window. A kit
* switch holds the capacitor at 0 V until the release, because the supply
* step couples into the comparator input. The mirror and the switch drive
* run from a 1.8 V source of their own, so any change of the trip time with
* vdd comes from the comparator alone. The mirror well stays at 1.8 V, so
* its drain never forward-biases while the first run drives the capacitor.
vcharge  charge_supply 0 pwl(0 0 {t_release} 0 {t_release + 10n} {charge_level})
vfixed   fixed         0 1.8
xcref    charge_gate   0             0             sky130_fd_pr__res_xhigh_po w=1 l=1400
xcdiode  charge_gate   charge_gate   charge_supply fixed sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9  as=2.9  pd=20.58 ps=20.58
xcout    vcap_a        charge_gate   charge_supply fixed sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58

vhold    hold_in       0 pwl(0 {charge_level} {t_release} {charge_level} {t_release + 2n} 0)
xhold    hold_in 0 0 fixed fixed hold sky130_fd_sc_hd__buf_1
xswitch  vcap_a  hold  0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cutting the ramp source off lets the operating point fall into a false
* state of the bias (source node at -0.7 V), so the bias gets a start value.
.nodeset v(xbias.src)=0.08

* die temperature as a voltage, for the thermal voltage in .control
btemp    celsius 0       v = temper

.control
set num_threads=1
save vcap_a vref vref_in vdd vdd_a cmp_a cmp_b ibias_cmp_a xcmp_a.tail xcmp_a.stage1 celsius i(vmeter) i(vinput)

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* A false operating point shows as a tail outside the rails or a bias gate
* far from one Vsg below vdd.
op
let op_tail_v = v(xcmp_a.tail)
let op_bias_v = v(vdd) - v(ibias_cmp_a)
let op_vdd_v  = v(vdd)
print op_tail_v op_bias_v op_vdd_v
set corner_supply = $&op_vdd_v
set op_bias       = $&op_bias_v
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
let t_release  = 8e-6
set reference  = $&reference
set t_low      = $&t_low
set t_slow_top = $&t_slow_top
set t_slow_end = $&t_slow_end
set t_begin    = $&t_start
set t_release  = $&t_release
set t_top      = $&t_top

* --------------------------------------------------------------------------
* Thresholds, headroom and current at the corner supply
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
* Charging runs at the corner supply and at both supply ends
* --------------------------------------------------------------------------
* Each run times release to trip on the charged capacitor with a 5 ns step
* limit, because 50 ns steps move the trip by up to 15 ns. The input charge
* up to the crossing, over VREF, is the capacitance that the ramp sees.
* Results are kept in the constants plot, which outlives each run.
alterparam ramp_r=1e9
alterparam charge_level=1.8
setplot const
let trip   = vector(3)
let delay  = vector(3)
let charge = vector(3)
let bias   = vector(3)
let run    = 0
foreach level $corner_supply 1.62 1.98
  alterparam supply_level=$level
  reset
  tran 5n 95u 0 5n
  let level_half = v(vdd)[length(v(vdd)) - 1]/2
  meas tran t_cross when v(vcap_a)=v(vref) rise=1 from=$t_release
  meas tran t_trip  when v(cmp_a)=$&level_half rise=1 from=$t_release
  meas tran q_input integ i(vinput) from=$t_release to=$&t_cross
  let bias_gate = v(vdd) - v(ibias_cmp_a)
  meas tran bias_v  find bias_gate at=$t_release
  let const.trip[const.run]   = t_trip - $t_release
  let const.delay[const.run]  = t_trip - t_cross
  let const.charge[const.run] = q_input
  let const.bias[const.run]   = bias_v
  let const.run = const.run + 1
end

setplot const
let delay_ns       = delay[0]*1e9
let delay_lo_ns    = delay[1]*1e9
let delay_hi_ns    = delay[2]*1e9
let t_trip_us      = trip[0]*1e6
let trip_supply_ns = (trip[2] - trip[1])*1e9
let cin_ff         = charge[0]/$reference*1e15
let cin_supply_ff  = (charge[2] - charge[1])/$reference*1e15
let run_bias_v     = vecmax(abs(bias - $op_bias))
print delay_ns delay_lo_ns delay_hi_ns t_trip_us trip_supply_ns cin_ff cin_supply_ff run_bias_v

* --------------------------------------------------------------------------
* Trip under supply ripple
* --------------------------------------------------------------------------
* A 100 mV, 1 MHz square ripple on vdd, at four phases a quarter period
* apart, against the same ramp without ripple. The worst shift is kept.
setplot const
let ripple_shift = vector(5)
let ripple_run   = 0
alterparam ramp_r=10k
alterparam charge_level=0
alterparam supply_level=$corner_supply
foreach phase 0 0 250n 500n 750n
  if const.ripple_run > 0
    alterparam ripple=0.1
  end
  alterparam ripple_delay=$phase
  reset
  tran 5n $t_top 0 5n
  let run_half = v(vdd)[0]/2
  meas tran t_ripple when v(cmp_a)=$&run_half rise=1
  let const.ripple_shift[const.ripple_run] = t_ripple
  let const.ripple_run = const.ripple_run + 1
end
setplot const
let ripple_delta   = (ripple_shift - ripple_shift[0])*1e9
let worst          = vecmax(abs(ripple_delta))
let trip_ripple_ns = 0
foreach index 1 2 3 4
  if abs(ripple_delta[$index]) = worst
    let trip_ripple_ns = ripple_delta[$index]
  end
end
print trip_ripple_ns

.endc

.end
