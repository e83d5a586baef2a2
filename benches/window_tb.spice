* ==========================================================================
* window_tb.spice          window oscillator ramps and headroom
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/window_osc.spice

.param vdd=1.8 vref=0.5
.param t_release_a=20u t_release_b=1 t_reset_a=1

* --------------------------------------------------------------------------
* Supplies and reference
* --------------------------------------------------------------------------
vsupply supply    0 {vdd}
rsupply supply    vdd 1
vblock  vdd       vdd_block 0
vsource vref_in   0 {vref}
rref    vref_in   vref 10k

* PTAT stand-in for the ptat_bias sink, which has no real circuit yet
bsink   ibias 0 i = 100n*(temper+273.15)/300.15

* --------------------------------------------------------------------------
* Reset drive
* --------------------------------------------------------------------------
* The second pass moves t_release_b and t_reset_a to follow the trip of a.
vrst_a  rst_a_in 0 pwl(0 {vdd} {t_release_a} {vdd} {t_release_a+2n} 0 {t_reset_a} 0 {t_reset_a+2n} {vdd})
vrst_b  rst_b_in 0 pwl(0 {vdd} {t_release_b} {vdd} {t_release_b+2n} 0)
xbuf_a  rst_a_in 0 0 vdd vdd rst_a sky130_fd_sc_hd__buf_1
xbuf_b  rst_b_in 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_1

* --------------------------------------------------------------------------
* Window oscillator and comparator loads
* --------------------------------------------------------------------------
xwindow vdd_block 0 vref ibias rst_a rst_b vcap_a vcap_b window_osc

* comparator gate and wire
cload_a vcap_a 0 25f
cload_b vcap_b 0 25f
cwire_a vcap_a 0 5f
cwire_b vcap_b 0 5f

.control
set num_threads=1
save vdd vref rst_a rst_b vcap_a vcap_b i(vblock) xwindow.rw_top xwindow.ota_tail xwindow.ota_out
+ xwindow.mirror_drain xwindow.mirror_gate xwindow.leg_a xwindow.leg_b xwindow.cascode_gate

* first pass, ramp a alone
tran 20n 88u 0 100n
let supply_level = v(vdd)[0]
let half = supply_level/2
meas tran t_release_a_pin when v(rst_a)=$&half fall=1
meas tran t_trip_a when v(vcap_a)=v(vref) rise=1
let t_ramp_a = t_trip_a - t_release_a_pin

* second pass, b released after the trip of a, then a reset
let t_b = t_trip_a + 0.2u
let t_reset = t_b + 2u
let t_stop = t_b + t_ramp_a + 3u
alterparam t_release_b = $&t_b
alterparam t_reset_a = $&t_reset
reset
tran 20n $&t_stop 0 100n
let t_ramp_a = tran1.t_ramp_a
let half = v(vdd)[0]/2
let t_stop = time[length(time)-1]

meas tran t_release_b_pin when v(rst_b)=$&half fall=1
meas tran t_reset_a_pin   when v(rst_a)=$&half rise=1
meas tran t_trip_b        when v(vcap_b)=v(vref) rise=1
let t_ramp_b = t_trip_b - t_release_b_pin

* ramp starts
let t_start_a = tran1.t_release_a_pin + 20n
let t_start_b = t_release_b_pin + 20n
meas tran start_a find v(vcap_a) at=$&t_start_a
meas tran start_b find v(vcap_b) at=$&t_start_b

* discharge settling of a to its hold value
let hold_a = v(vcap_a)[length(v(vcap_a))-1]
let outside = (abs(v(vcap_a) - hold_a) gt 100u) * (time gt t_reset_a_pin)
let t_settle = vecmax(outside*time) - t_reset_a_pin

* supply current over ramp b, a in hold
let t_idd_from = t_reset_a_pin + 1u
meas tran idd avg i(vblock) from=$&t_idd_from to=$&t_trip_b

* headroom, leg a at its overshoot and leg b at the end
let t_leg_a = t_reset_a_pin - 20n
meas tran vcap_a_top   find v(vcap_a) at=$&t_leg_a
meas tran leg_a        find v(xwindow.leg_a) at=$&t_leg_a
meas tran vcap_b_top   find v(vcap_b) at=$&t_stop
meas tran leg_b        find v(xwindow.leg_b) at=$&t_stop
meas tran supply_end   find v(vdd) at=$&t_stop
meas tran vref_end     find v(vref) at=$&t_stop
meas tran rw_top       find v(xwindow.rw_top) at=$&t_stop
meas tran tail         find v(xwindow.ota_tail) at=$&t_stop
meas tran ota_out      find v(xwindow.ota_out) at=$&t_stop
meas tran mirror_drain find v(xwindow.mirror_drain) at=$&t_stop
meas tran mirror_gate  find v(xwindow.mirror_gate) at=$&t_stop
meas tran cascode_gate find v(xwindow.cascode_gate) at=$&t_stop

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
let t_ramp_a_us = t_ramp_a*1e6
let t_ramp_b_us = t_ramp_b*1e6
let t_ramp_us = (t_ramp_a_us + t_ramp_b_us)/2
let vcap_start_a_mv = start_a*1e3
let vcap_start_b_mv = start_b*1e3
let vcap_start_mv = max(abs(vcap_start_a_mv), abs(vcap_start_b_mv))
let settle_ns = t_settle*1e9
let idd_ua = idd*1e6
let rw_top_minus_vref_mv = (rw_top - vref_end)*1e3
let vsd_mirror_in_v = supply_end - mirror_drain
let vds_follower_v = mirror_drain - rw_top
let vsd_mirror_a_v = supply_end - leg_a
let vsd_cascode_a_v = leg_a - vcap_a_top
let vsd_mirror_b_v = supply_end - leg_b
let vsd_cascode_b_v = leg_b - vcap_b_top
let vsd_tail_v = supply_end - tail
let ota_out_headroom_v = tail - ota_out
let vsg_mirror_v = supply_end - mirror_gate
let vcap_b_top_mv = vcap_b_top*1e3
echo "t_ramp_us = $&t_ramp_us"
echo "t_ramp_a_us = $&t_ramp_a_us"
echo "t_ramp_b_us = $&t_ramp_b_us"
echo "vcap_start_mv = $&vcap_start_mv"
echo "vcap_start_a_mv = $&vcap_start_a_mv"
echo "vcap_start_b_mv = $&vcap_start_b_mv"
echo "settle_ns = $&settle_ns"
echo "idd_ua = $&idd_ua"
echo "rw_top_minus_vref_mv = $&rw_top_minus_vref_mv"
echo "vsd_mirror_in_v = $&vsd_mirror_in_v"
echo "vds_follower_v = $&vds_follower_v"
echo "vsd_mirror_a_v = $&vsd_mirror_a_v"
echo "vsd_cascode_a_v = $&vsd_cascode_a_v"
echo "vsd_mirror_b_v = $&vsd_mirror_b_v"
echo "vsd_cascode_b_v = $&vsd_cascode_b_v"
echo "vcap_b_top_mv = $&vcap_b_top_mv"
echo "vsd_tail_v = $&vsd_tail_v"
echo "ota_out_headroom_v = $&ota_out_headroom_v"
echo "vsg_mirror_v = $&vsg_mirror_v"
.endc
.end
