* ==========================================================================
* window_headroom.spice      window saturation margins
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
vrelease release 0 0
xbuf_b  release 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_1

* comparator input loads
cload_a vcap_a 0 30f
cload_b vcap_b 0 30f

* Capacitor b is held at the top of its ramp, with its switches off, so the
* switch and cascode junction leakage into the ramp can be read.
vtop_b  vcap_b top_b 0
vforce  top_b  0 {vref}

* sense wire
vsense rw_top rw_sense 0

.control
* Device probes name schematic instances, so this deck runs on the
* schematic alone, from benches/ with ngspice -b.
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
let iw_na                = @m.xwindow.xfollower.msky130_fd_pr__nfet_01v8[id]*1e9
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

* saturation margins, Vds less Vdsat
let margin_tail         = vsd_tail - abs(@m.xwindow.xota_tail.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pair_out     = vsd_pair_out - abs(@m.xwindow.xota_in_fb.msky130_fd_pr__pfet_01v8[vdsat])
let margin_load_out     = ota_out_v - abs(@m.xwindow.xota_load_o.msky130_fd_pr__nfet_01v8[vdsat])
let margin_follower     = vds_follower - abs(@m.xwindow.xfollower.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mirror_in    = vsd_mirror_in - abs(@m.xwindow.xmirror_in1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_cascode_in   = vsd_cascode_in - abs(@m.xwindow.xcascode_in1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_shift_sink   = vds_shift_sink - abs(@m.xwindow.xshift_sink.msky130_fd_pr__nfet_01v8[vdsat])
let margin_min = margin_tail
foreach margin margin_pair_out margin_load_out margin_follower margin_mirror_in margin_cascode_in margin_shift_sink
  if $margin < margin_min
    let margin_min = $margin
  end
end

* A false operating point shows up as a sense node far from VREF.
let op_ok = (abs(rw_top_minus_vref_mv) lt 20) * (supply_v lt 2.1) * (tail_v lt supply_v)

print rw_top_minus_vref_mv iw_na op_ok
print vsd_tail vsd_pair_out vsd_pair_mirror vsg_pair vgs_follower vds_follower
print vsd_mirror_in vsd_cascode_in vds_shift_sink vgs_shift vds_ibias_sink
print margin_tail margin_pair_out margin_load_out margin_follower margin_mirror_in
print margin_cascode_in margin_shift_sink margin_min

* leakage into ramp b at 125 C
option temp=125
op
let leak_switch_pa  = @m.xwindow.xswitch_b1.msky130_fd_pr__nfet_01v8[id]*1e12
let leak_cascode_pa = @m.xwindow.xcascode_b.msky130_fd_pr__pfet_01v8[ibd]*1e12
print leak_switch_pa leak_cascode_pa

.endc
.end
