* ==========================================================================
* window_osc.spice          two-capacitor ratiometric window ramp
* ==========================================================================

.subckt window_osc vdd vss vref ibias rst_a rst_b vcap_a vcap_b

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
* diode on the ibias sink, four units
xbias_diode1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide unit keeps tail in weak inversion
xbias_diode2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_diode3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_diode4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos reference for the sinks
xbias_turn  bias_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit, quarter of ibias
xbias_nref  bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L for sink matching

* --------------------------------------------------------------------------
* OTA
* --------------------------------------------------------------------------
xota_tail1  ota_tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two units, half of ibias
xota_tail2  ota_tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The pair is wide and short to sit in weak inversion. Its Vsg must stay low
* enough for the tail at ss and -40 C, yet high enough at ff and 125 C for the
* output to reach the follower gate.
xota_in_ref ota_mirror vref     ota_tail ota_tail sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 32 um2 for 2 mV offset
xota_in_fb  ota_out    rw_top   ota_tail ota_tail sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 32 um2 for 2 mV offset

xota_load_d ota_mirror ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for load matching
xota_load_o ota_out    ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for load matching

* output compensation
xota_comp   ota_out vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF sets the dominant pole

* --------------------------------------------------------------------------
* Follower and window resistor
* --------------------------------------------------------------------------
xfollower   mirror_drain ota_out rw_top vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ deep weak inversion, least Vgs

xrw1  rw_top rw_1   vss sky130_fd_pr__res_xhigh_po w=1 l=50
xrw2  rw_1   rw_2   vss sky130_fd_pr__res_xhigh_po w=1 l=50
xrw3  rw_2   rw_3   vss sky130_fd_pr__res_xhigh_po w=1 l=50
xrw4  rw_3   rw_4   vss sky130_fd_pr__res_xhigh_po w=1 l=50
xrw5  rw_4   rw_5   vss sky130_fd_pr__res_xhigh_po w=1 l=50
xrw6  rw_5   rw_6   vss sky130_fd_pr__res_xhigh_po w=1 l=50
xrw7  rw_6   rw_7   vss sky130_fd_pr__res_xhigh_po w=1 l=50
xrw8  rw_7   rw_8   vss sky130_fd_pr__res_xhigh_po w=1 l=50
xrw9  rw_8   rw_9   vss sky130_fd_pr__res_xhigh_po w=1 l=50
xrw10 rw_9   vss    vss sky130_fd_pr__res_xhigh_po w=1 l=50

* --------------------------------------------------------------------------
* Mirror 10:1:1
* --------------------------------------------------------------------------
* input, ten units
xmirror_in1  mirror_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for ratio matching
xmirror_in2  mirror_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_in3  mirror_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_in4  mirror_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_in5  mirror_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_in6  mirror_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_in7  mirror_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_in8  mirror_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_in9  mirror_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_in10 mirror_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level-shifted diode
xshift       vdd mirror_drain mirror_gate vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ Vgs sets input Vsd near 0.3 V
xshift_sink  mirror_gate bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L for sink matching

* The capacitor across the shifter makes the input a plain diode at high
* frequency. Without it the gate pole sits far below the drain loop crossover.
xshift_comp  mirror_drain mirror_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF, twice the gate load

* outputs, one unit each
xmirror_a    leg_a mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of the input
xmirror_b    leg_b mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of the input

* cascode gate bias
xcascode_ref cascode_gate cascode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak device, Vsg one Vsd above the cascode
xcascode_snk cascode_gate bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L for sink matching

xcascode_a   vcap_a cascode_gate leg_a vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide for low Vsg
xcascode_b   vcap_b cascode_gate leg_b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide for low Vsg

* --------------------------------------------------------------------------
* Ramp capacitors and reset switches
* --------------------------------------------------------------------------
xcap_a vcap_a vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49  $ 4.8 pF
xcap_b vcap_b vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49  $ 4.8 pF

* Short switches keep R_on low, because the leg current flows through them in
* hold and sets the ramp start. The stack keeps leakage at 125 C below 10 pA.
xswitch_a1 vcap_a   rst_a switch_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small area for low injection
xswitch_a2 switch_a rst_a vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_b1 vcap_b   rst_b switch_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small area for low injection
xswitch_b2 switch_b rst_b vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
* estimated wire loads
cw_tail      ota_tail     vss 2f
cw_ota_mir   ota_mirror   vss 2f
cw_ota_out   ota_out      vss 3f
cw_rw_top    rw_top       vss 3f
cw_mir_drain mirror_drain vss 3f
cw_mir_gate  mirror_gate  vss 5f
cw_casc_gate cascode_gate vss 3f
cw_bias_n    bias_n       vss 3f
cw_leg_a     leg_a        vss 1f
cw_leg_b     leg_b        vss 1f

.ends window_osc
