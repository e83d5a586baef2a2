* ==========================================================================
* window_vref.spice          window ramp against VREF
* ==========================================================================
.include ../build/kit.spice
.include ../circuits/ptat_bias.spice
.include ../circuits/window_osc_core.spice
.include ../circuits/window_osc.spice
.include ../circuits/window_cmp.spice

.param vdd=1.8 vref=0.5

* At ss_cold, mismatch sample 1, on the extracted core, gmin stepping drove a
* res_xhigh_po body expression out of range before it recovered, and that
* error voids the run. The operating point is found by source stepping.
.option gminsteps=0

* --------------------------------------------------------------------------
* Supplies and reference
* --------------------------------------------------------------------------
vsupply supply  0    {vdd}
rsupply supply  vdd  1
vsource vref_in 0    pwl(0 0.45 116u 0.45 117u 0.50 266u 0.50 267u 0.55)
rref    vref_in vref 10k

* --------------------------------------------------------------------------
* Analog blocks
* --------------------------------------------------------------------------
xbias   vdd 0 ibias_ring ibias_rail ibias_ota ibias_cmp_a ibias_cmp_b ptat_bias
xwindow vdd 0 vref ibias_ota rst_a rst_b vcap_a vcap_b window_osc
xcmp_a  vdd 0 vref vcap_a ibias_cmp_a out_a window_cmp
xcmp_b  vdd 0 vref vcap_b ibias_cmp_b out_b window_cmp

xpark1 ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark2 ibias_rail ibias_rail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

xload_a out_a 0 0 vdd vdd trip_a sky130_fd_sc_hd__buf_1
xload_b out_b 0 0 vdd vdd trip_b sky130_fd_sc_hd__buf_1

* --------------------------------------------------------------------------
* Reset drive, a released once at each VREF and b held
* --------------------------------------------------------------------------
* VREF steps 38 us before each release, which is more than ten time
* constants of the OTA loop at its slowest corner. Each ramp gets 110 us,
* 1.3 times the longest (84 us at ss, -40 C, res and cap high, with the
* resistor coefficient restored and the core extracted).
vrst_a rst_a_in 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 115u 0 115.002u {vdd}
+                     155u {vdd} 155.002u 0 265u 0 265.002u {vdd} 305u {vdd} 305.002u 0)
vrst_b rst_b_in 0 {vdd}
xbuf_a rst_a_in 0 0 vdd vdd rst_a sky130_fd_sc_hd__buf_1
xbuf_b rst_b_in 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save vdd vref vcap_a rst_a trip_a xwindow.rw_top

* --------------------------------------------------------------------------
* One ramp at each VREF
* --------------------------------------------------------------------------
* A single transient carries all three ramps. A new operating point after
* each change can send gmin stepping through the res_xhigh_po expressions
* out of range.
tran 10n 420u 0 20n
let half = v(vdd)[0]/2

foreach ramp 1 2 3
  meas tran t_release when v(rst_a)=$&half fall=$ramp
  meas tran t_trip    when v(trip_a)=$&half rise=1 td=$&t_release
  * ngspice can answer a td measure with a crossing before td
  if t_trip < t_release
    echo "error: trip at $&t_trip s, before its release at $&t_release s"
  end
  let t_settled = t_release - 1u
  meas tran rw_settled   find v(xwindow.rw_top) at=$&t_settled
  meas tran vref_settled find v(vref) at=$&t_settled
  meas tran vcap_trip    find v(vcap_a) at=$&t_trip
  meas tran vref_trip    find v(vref) at=$&t_trip
  let period_$ramp = (t_trip - t_release)*1e6
  let offset_$ramp = (rw_settled - vref_settled)*1e3
  let trip_$ramp   = (vcap_trip - vref_trip)*1e3
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
let t_ramp_045_us = period_1
let t_ramp_us     = period_2
let t_ramp_055_us = period_3
let change_pct    = 100*abs(t_ramp_055_us - t_ramp_045_us)/t_ramp_us
let ota_offset_045_mv = offset_1
let ota_offset_mv     = offset_2
let ota_offset_055_mv = offset_3
let cmp_trip_045_mv   = trip_1
let cmp_trip_mv       = trip_2
let cmp_trip_055_mv   = trip_3
print change_pct t_ramp_us t_ramp_045_us t_ramp_055_us
print ota_offset_mv ota_offset_045_mv ota_offset_055_mv
print cmp_trip_mv cmp_trip_045_mv cmp_trip_055_mv
.endc
.end
