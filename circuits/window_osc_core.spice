* ==========================================================================
* window_osc_core.spice     drawn core of the window ramp
* ==========================================================================

* The resistor top and the OTA sense input are separate ports, joined by
* the window_osc wrapper, so the loop bench can open the loop there.

.subckt window_osc_core vdd vss vref ibias rst_a rst_b vcap_a vcap_b rw_top rw_sense

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
* diode on the ibias sink, four units
xbias_diode1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_diode2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_diode3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_diode4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet reference for the sinks
xbias_turn bias_n ibias  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit, a quarter of ibias
xbias_nref bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L for sink matching

* --------------------------------------------------------------------------
* OTA
* --------------------------------------------------------------------------
xota_tail ota_tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit, 12 nA a side

* The pair runs in deep weak inversion. Its Vsg must leave the tail 0.2 V at
* ss and -40 C, yet exceed the follower Vgs by 0.2 V at ff and 125 C.
xota_in_ref ota_mirror vref   ota_tail ota_tail sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 64 um2, about 1 mV offset
xota_in_fb  ota_out    rw_sense ota_tail ota_tail sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 64 um2, about 1 mV offset

xota_load_d ota_mirror ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ moderate inversion, low gm against the pair
xota_load_o ota_out    ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ moderate inversion, low gm against the pair

* output compensation
xota_comp ota_out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 0.25 pF, phase margin 70 deg and half the slew time of 0.5 pF

* --------------------------------------------------------------------------
* Follower and window resistor
* --------------------------------------------------------------------------
* The follower sits in its own p-well (deep n-well) tied to its source. The
* body effect would otherwise cost 0.1 V of the OTA output swing at ff_hot.
xfollower mirror_drain ota_out rw_top rw_top sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ deep weak inversion, least Vgs

xrw1  rw_top rw_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=71.7  $ kit width, 100 kOhm unit shared with R_b
xrw2  rw_1   rw_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
xrw3  rw_2   rw_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
xrw4  rw_3   rw_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
xrw5  rw_4   rw_5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
xrw6  rw_5   rw_6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
xrw7  rw_6   rw_7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
xrw8  rw_7   rw_8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
xrw9  rw_8   rw_9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
xrw10 rw_9   vss  vss sky130_fd_pr__res_xhigh_po w=1.41 l=71.7

* --------------------------------------------------------------------------
* Mirror 10:1:1
* --------------------------------------------------------------------------
* input, ten units
xmirror_in1  mirror_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L for ratio matching
xmirror_in2  mirror_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_in3  mirror_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_in4  mirror_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_in5  mirror_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_in6  mirror_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_in7  mirror_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_in8  mirror_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_in9  mirror_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_in10 mirror_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input cascode, ten units
xcascode_in1  mirror_drain mirror_gate mirror_top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd
xcascode_in2  mirror_drain mirror_gate mirror_top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_in3  mirror_drain mirror_gate mirror_top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_in4  mirror_drain mirror_gate mirror_top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_in5  mirror_drain mirror_gate mirror_top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_in6  mirror_drain mirror_gate mirror_top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_in7  mirror_drain mirror_gate mirror_top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_in8  mirror_drain mirror_gate mirror_top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_in9  mirror_drain mirror_gate mirror_top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_in10 mirror_drain mirror_gate mirror_top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* level-shifted diode
* After power-up the sink must pull the drain back up across the 1 pF below,
* so it takes a whole ibias rather than a quarter.
xshift      vdd mirror_drain mirror_gate vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ weak inversion, Vgs sets the input branch Vsd
xshift_sink mirror_gate bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four units, sets the drain recovery after power-up

* The capacitor across the shifter makes the input a plain diode at high
* frequency. Without it the gate pole sits far below the drain loop crossover.
xshift_comp mirror_drain mirror_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF, twice the gate load

* outputs, one unit each
xmirror_a leg_a mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_b leg_b mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The cascodes share the mirror gate. The mirror runs in strong inversion and
* the cascodes in weak inversion, so each mirror Vsd is the difference of the
* two Vsg, about 0.3 V.
xcascode_a vcap_a mirror_gate leg_a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ two fingers on one small drain, whose junction leaks into the ramp at 125 C
xcascode_b vcap_b mirror_gate leg_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* --------------------------------------------------------------------------
* Ramp capacitors and reset switches
* --------------------------------------------------------------------------
* Each 4.8 pF capacitor is four units, because the kit's MIM generator
* draws no side over 30 um. The units are placed in a 2 x 4 array, a and b
* alternating along each row and column (a b a b / b a b a).
xcap_a1 vcap_a vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ quarter of 4.8 pF, array row 1 column 1
xcap_b1 vcap_b vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ row 1 column 2
xcap_a2 vcap_a vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ row 1 column 3
xcap_b2 vcap_b vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ row 1 column 4
xcap_b3 vcap_b vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ row 2 column 1
xcap_a3 vcap_a vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ row 2 column 2
xcap_b4 vcap_b vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ row 2 column 3
xcap_a4 vcap_a vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ row 2 column 4

* The leg current flows through the switches in hold, so R_on also sets the
* ramp start. The stack keeps the leakage at 125 C below 10 pA.
xswitch_a1 vcap_a   rst_a switch_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 28 kOhm stack at ff_hot, small charge
xswitch_a2 switch_a rst_a vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_b1 vcap_b   rst_b switch_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 28 kOhm stack at ff_hot, small charge
xswitch_b2 switch_b rst_b vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Start-up aid
* --------------------------------------------------------------------------
* A mirror copy against a quarter of ibias holds start_n near vdd once the
* window current passes half its final value. Below that, start_n is low
* and seven more units join the OTA tail, which otherwise charges the pair
* and the compensation capacitor from 24 nA after power-up.
xstart_sense start_n mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one mirror unit, a tenth of the window current
xstart_sink  start_n bias_n      vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one sink unit, a quarter of ibias
xstart_tail  start_boost ibias   vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ seven units
xstart_switch ota_tail start_n start_boost vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ short switch into the tail

.ends window_osc_core
