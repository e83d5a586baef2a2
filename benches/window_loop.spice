* ==========================================================================
* window_loop.spice          OTA and follower loop gain
* ==========================================================================
.include ../build/kit.spice
.include ../circuits/ptat_bias.spice
.include ../circuits/window_osc_core.spice

.param vdd=1.8 vref=0.5

* --------------------------------------------------------------------------
* Supplies and reference
* --------------------------------------------------------------------------
vsupply supply  0    {vdd}
rsupply supply  vdd  1
vsource vref_in 0    {vref}
rref    vref_in vref 10k

* --------------------------------------------------------------------------
* Bias and window oscillator
* --------------------------------------------------------------------------
xbias vdd 0 ibias_ring ibias_rail ibias_ota ibias_cmp_a ibias_cmp_b ptat_bias
xwindow vdd 0 vref ibias_ota rst_a rst_b vcap_a vcap_b rw_top rw_sense window_osc_core

* other bias outputs parked on diodes
xpark1 ibias_ring  ibias_ring  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark2 ibias_rail  ibias_rail  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark3 ibias_cmp_a ibias_cmp_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark4 ibias_cmp_b ibias_cmp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* both capacitors held in reset
vhold   hold  0 pwl(0 {vdd} 1 {vdd})
xbuf_a  hold  0 0 vdd vdd rst_a sky130_fd_sc_hd__buf_1
xbuf_b  hold  0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_1

* comparator input loads
cload_a vcap_a 0 30f
cload_b vcap_b 0 30f

* --------------------------------------------------------------------------
* Loop break
* --------------------------------------------------------------------------
* The inductor closes the sense wire at DC only, and the AC drive enters
* through the capacitor.
lbreak  rw_top rw_sense 1e9
cinject inject rw_sense 1
vinject inject         0 dc 0 ac 1

.control
set num_threads=1

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
op
let supply_v   = v(vdd)
let vref_v     = v(vref)
let rw_top_v   = v(rw_top)
let tail_v     = v(xwindow.ota_tail)
let ota_out_v  = v(xwindow.ota_out)
let ota_mir_v  = v(xwindow.ota_mirror)
let drain_v    = v(xwindow.mirror_drain)
let top_v      = v(xwindow.mirror_top)
let gate_v     = v(xwindow.mirror_gate)
let ibias_v    = v(ibias_ota)

let rw_top_minus_vref_mv = (rw_top_v - vref_v)*1e3
let vsd_tail             = supply_v - tail_v
let vsd_pair_out         = tail_v - ota_out_v
let vsd_pair_mirror      = tail_v - ota_mir_v
let vsg_pair             = tail_v - vref_v
let vgs_follower         = ota_out_v - rw_top_v
let vds_follower         = drain_v - rw_top_v
let vsd_mirror_in        = supply_v - top_v
let vsd_cascode_in       = top_v - drain_v
let vds_shift_sink       = gate_v
let vgs_shift            = drain_v - gate_v
let vds_ibias_sink       = ibias_v

* A false operating point shows up as a sense node far from VREF.
let op_ok = (abs(rw_top_minus_vref_mv) lt 20) * (supply_v lt 2.1) * (tail_v lt supply_v)

print rw_top_minus_vref_mv op_ok
print vsd_tail vsd_pair_out vsd_pair_mirror vsg_pair vgs_follower vds_follower
print vsd_mirror_in vsd_cascode_in vds_shift_sink vgs_shift vds_ibias_sink

* --------------------------------------------------------------------------
* Loop gain
* --------------------------------------------------------------------------
ac dec 40 10 100meg
let loop_gain = -v(rw_top)/v(rw_sense)
let loop_db   = db(loop_gain)
let loop_deg  = cph(loop_gain)*180/pi
meas ac dc_gain_db find loop_db at=10
meas ac unity_hz   when loop_db=0 cross=1
meas ac phase_unity find loop_deg when loop_db=0 cross=1
let phase_margin_deg = 180 + phase_unity
let unity_khz = unity_hz/1e3
print dc_gain_db phase_margin_deg unity_khz
.endc
.end
