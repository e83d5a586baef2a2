* ==========================================================================
* window_osc.spice          window ramp with its sense wire
* ==========================================================================

.subckt window_osc vdd vss vref ibias rst_a rst_b vcap_a vcap_b
xcore vdd vss vref ibias rst_a rst_b vcap_a vcap_b rw_top rw_top window_osc_core
.ends window_osc
