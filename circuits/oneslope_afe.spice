* ==========================================================================
* oneslope_afe.spice        analog top of the oneslope sensor
* ==========================================================================

.subckt oneslope_afe vdd vss vref rst_a rst_b clk cmp_a cmp_b

* --------------------------------------------------------------------------
* Bias and ring
* --------------------------------------------------------------------------
xbias vdd vss ibias_ring ibias_rail ibias_ota ibias_cmp_a ibias_cmp_b ptat_bias
xrail vdd vss vref ibias_rail rail ring_rail
xring vdd vss rail ibias_ring clk ring_osc

* --------------------------------------------------------------------------
* Window
* --------------------------------------------------------------------------
xwindow vdd vss vref ibias_ota rst_a rst_b vcap_a vcap_b window_osc

* Two separate instances, so that each comparator draws its own offset.
xcmp_a vdd vss vref vcap_a ibias_cmp_a cmp_a window_cmp
xcmp_b vdd vss vref vcap_b ibias_cmp_b cmp_b window_cmp

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
* The bias lines cross the block, the ramp lines run from the capacitor
* array to the comparators.
cw_ibias_ring  ibias_ring  vss 10f
cw_ibias_rail  ibias_rail  vss 8f
cw_ibias_ota   ibias_ota   vss 10f
cw_ibias_cmp_a ibias_cmp_a vss 12f
cw_ibias_cmp_b ibias_cmp_b vss 12f
cw_rail        rail        vss 8f
cw_vcap_a      vcap_a      vss 6f
cw_vcap_b      vcap_b      vss 6f
cw_vref        vref        vss 15f
cw_clk         clk         vss 10f
cw_rst_a       rst_a       vss 5f
cw_rst_b       rst_b       vss 5f
cw_cmp_a       cmp_a       vss 5f
cw_cmp_b       cmp_b       vss 5f

.ends oneslope_afe
