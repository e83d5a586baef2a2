* ==========================================================================
* window_tb.spice          window ramps, discharge and headroom
* ==========================================================================
.include ../build/kit.spice
.include ../circuits/ptat_bias.spice
.include ../circuits/window_osc_core.spice
.include ../circuits/window_osc.spice
.include ../circuits/window_cmp.spice

.param vdd=1.8 vref=0.5
.param ramp_from=1 hold_until=5u

* --------------------------------------------------------------------------
* Supplies and reference
* --------------------------------------------------------------------------
vsupply supply  0          pwl(0 {ramp_from*vdd} 1u {ramp_from*vdd} 11u {vdd})
rsupply supply  vdd        1
vwindow vdd     vdd_window 0
vsource vref_in 0          {vref}
rref    vref_in vref       10k

* --------------------------------------------------------------------------
* Analog blocks
* --------------------------------------------------------------------------
xbias   vdd 0 ibias_ring ibias_rail ibias_ota ibias_cmp_a ibias_cmp_b ptat_bias
xwindow vdd_window 0 vref ibias_ota rst_a rst_b vcap_a vcap_b window_osc
xcmp_a  vdd 0 vref vcap_a ibias_cmp_a out_a window_cmp
xcmp_b  vdd 0 vref vcap_b ibias_cmp_b out_b window_cmp

* bias outputs of the ring blocks parked on diodes
xpark1 ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark2 ibias_rail ibias_rail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* Reset sequence
* --------------------------------------------------------------------------
* Both capacitors are held until the bias settles. The latch then releases
* a, and every trip resets its own capacitor and releases the other at once.
* The supply runs keep this sequence and stop after the first ramp.
vhold   hold_in 0 pwl(0 {vdd} {hold_until} {vdd} {hold_until+2n} 0)
xhold   hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1

xload_a out_a 0 0 vdd vdd trip_a sky130_fd_sc_hd__buf_1
xload_b out_b 0 0 vdd vdd trip_b sky130_fd_sc_hd__buf_1

xclear  hold trip_b 0 0 vdd vdd clear     sky130_fd_sc_hd__or2_1
xlatch1 clear  phase_n 0 0 vdd vdd phase   sky130_fd_sc_hd__nor2_1
xlatch2 trip_a phase   0 0 vdd vdd phase_n sky130_fd_sc_hd__nor2_1
xrst_a  hold phase 0 0 vdd vdd rst_a sky130_fd_sc_hd__or2_1
xrst_b  phase_n    0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save vdd vref vcap_a vcap_b rst_a rst_b i(vwindow) xwindow.xcore.leg_a

* --------------------------------------------------------------------------
* Three ramps: a, b, then a again after a whole reset
* --------------------------------------------------------------------------
* The longest ramp, at ss, -40 C, res and cap high with the resistor
* coefficient restored and the core extracted, is about 84 us, so each ramp
* gets 110 us.
tran 50n 340u 0 100n

let half = v(vdd)[0]/2
meas tran t_release_a1 when v(rst_a)=$&half fall=1
meas tran t_reset_a    when v(rst_a)=$&half rise=1
meas tran t_release_b  when v(rst_b)=$&half fall=1
meas tran t_release_a2 when v(rst_a)=$&half fall=2
meas tran t_reset_b    when v(rst_b)=$&half rise=1
meas tran t_release_b2 when v(rst_b)=$&half fall=2

* A trip releases the other capacitor within a few gate delays, so each
* release also marks the trip that ends the ramp before it.
let t_trip_a1 = t_release_b
let t_trip_b  = t_release_a2
let t_trip_a2 = t_release_b2

let t_ramp_a1_us = (t_trip_a1 - t_release_a1)*1e6
let t_ramp_a_us  = (t_trip_a2 - t_release_a2)*1e6
let t_ramp_b_us  = (t_trip_b - t_release_b)*1e6
let t_ramp_us    = (t_ramp_a_us + t_ramp_b_us)/2

* --------------------------------------------------------------------------
* Ramp start
* --------------------------------------------------------------------------
* The start is the ramp line between 1 and 3 us extrapolated back to the
* release, so switch injection counts and the first edge does not.
let t_a1 = t_release_a2 + 1u
let t_a3 = t_release_a2 + 3u
let t_b1 = t_release_b + 1u
let t_b3 = t_release_b + 3u
let t_a0 = t_release_a2 - 50n
let t_b0 = t_release_b - 50n
meas tran vcap_a1 find v(vcap_a) at=$&t_a1
meas tran vcap_a3 find v(vcap_a) at=$&t_a3
meas tran vcap_b1 find v(vcap_b) at=$&t_b1
meas tran vcap_b3 find v(vcap_b) at=$&t_b3
meas tran hold_a  find v(vcap_a) at=$&t_a0
meas tran hold_b  find v(vcap_b) at=$&t_b0
let vcap_start_a_mv = (1.5*vcap_a1 - 0.5*vcap_a3)*1e3
let vcap_start_b_mv = (1.5*vcap_b1 - 0.5*vcap_b3)*1e3
let vcap_start_mv   = max(abs(vcap_start_a_mv), abs(vcap_start_b_mv))
let vcap_hold_mv    = max(abs(hold_a), abs(hold_b))*1e3

* --------------------------------------------------------------------------
* Discharge of a during ramp b
* --------------------------------------------------------------------------
let outside  = (time gt t_reset_a) * (time lt t_a0) * (abs(v(vcap_a) - hold_a) gt 100u)
let settle_us = (vecmax(outside*time) - t_reset_a)*1e6

* --------------------------------------------------------------------------
* Output leg at the top of ramp a
* --------------------------------------------------------------------------
let t_top_a = t_trip_a1 - 20n
let t_before = t_trip_a1 - 1u
meas tran vcap_peak  max v(vcap_a) from=$&t_before to=$&t_b1
meas tran leg_a_top  find v(xwindow.xcore.leg_a) at=$&t_top_a
meas tran supply_top find v(vdd) at=$&t_top_a
meas tran vref_top   find v(vref) at=$&t_top_a
let overshoot_mv    = (vcap_peak - vref_top)*1e3
let vsd_mirror_leg  = supply_top - leg_a_top
let vsd_cascode_leg = leg_a_top - vcap_peak

* --------------------------------------------------------------------------
* Supply current during ramp b
* --------------------------------------------------------------------------
let t_idd_from = t_release_b + 3u
let t_idd_to   = t_trip_b - 1u
meas tran idd avg i(vwindow) from=$&t_idd_from to=$&t_idd_to
let idd_ua = idd*1e6

print t_ramp_us t_ramp_a_us t_ramp_b_us t_ramp_a1_us
print vcap_start_mv vcap_start_a_mv vcap_start_b_mv vcap_hold_mv settle_us
print overshoot_mv vsd_mirror_leg vsd_cascode_leg idd_ua

* --------------------------------------------------------------------------
* Power-up and first ramp at 1.62, 1.80 and 1.98 V
* --------------------------------------------------------------------------
* vdd rises from 1 to 11 us and a is released at 70 us. The window block's
* supply current, mostly the mirror, must settle to 0.1 % before then, and
* its settling is counted from the end of the supply ramp.
alterparam ramp_from=0
alterparam hold_until=70u
foreach supply 1.62 1.80 1.98
  alterparam vdd=$supply
  reset
  save vdd vref vcap_a rst_a rst_b i(vwindow)
  tran 50n 185u 0 100n

  let half = $supply/2
  meas tran t_release when v(rst_a)=$&half fall=1
  meas tran t_trip    when v(rst_b)=$&half fall=1 td=$&t_release
  * ngspice can answer a td measure with a crossing before td
  if t_trip < t_release
    echo "error: trip at $&t_trip s, before its release at $&t_release s"
  end
  set ramp_$supply = "$&t_trip"

  * The ramp line from 5 to 35 us, extrapolated to VREF, leaves out the
  * comparator delay and offset but keeps its input load.
  let t_early = t_release + 5u
  let t_late  = t_release + 35u
  meas tran vcap_early find v(vcap_a) at=$&t_early
  meas tran vcap_late  find v(vcap_a) at=$&t_late
  meas tran vref_ramp  find v(vref) at=$&t_late
  let line = (5u + 30u*(vref_ramp - vcap_early)/(vcap_late - vcap_early))*1e6
  set line_$supply = "$&line"
  set start_$supply = "$&t_release"

  let t_final = t_release - 200n
  meas tran ileg_final find i(vwindow) at=$&t_final
  let ileg    = i(vwindow)
  let outside = (time gt 11u) * (time lt t_final) * (abs(ileg/ileg_final - 1) gt 1m)
  let settle  = (vecmax(outside*time) - 11u)*1e6
  set settle_$supply = "$&settle"
end

let t_ramp_162_us  = ($ramp_1.62 - $start_1.62)*1e6
let t_ramp_180_us  = ($ramp_1.80 - $start_1.80)*1e6
let t_ramp_198_us  = ($ramp_1.98 - $start_1.98)*1e6
let t_line_162_us  = $line_1.62
let t_line_180_us  = $line_1.80
let t_line_198_us  = $line_1.98
* spread of the three, as the supply row takes it
let ramp_high  = max(t_ramp_162_us, max(t_ramp_180_us, t_ramp_198_us))
let ramp_low   = min(t_ramp_162_us, min(t_ramp_180_us, t_ramp_198_us))
let line_high  = max(t_line_162_us, max(t_line_180_us, t_line_198_us))
let line_low   = min(t_line_162_us, min(t_line_180_us, t_line_198_us))
let ramp_supply_pct  = 100*(ramp_high - ramp_low)/t_ramp_180_us
let line_supply_pct  = 100*(line_high - line_low)/t_line_180_us
let settle_power_162_us = $settle_1.62
let settle_power_180_us = $settle_1.80
let settle_power_198_us = $settle_1.98
let settle_power_us = max(settle_power_162_us, max(settle_power_180_us, settle_power_198_us))
print t_ramp_162_us t_ramp_180_us t_ramp_198_us ramp_supply_pct
print t_line_162_us t_line_180_us t_line_198_us line_supply_pct
print settle_power_us settle_power_162_us settle_power_180_us settle_power_198_us
.endc
.end
