* ==========================================================================
* ring_osc.spice            PTAT-starved five-stage ring with shifter
* ==========================================================================

* --------------------------------------------------------------------------
* Starved inverter stage
* --------------------------------------------------------------------------

.subckt ring_stage rail vss pbias nbias in out
xtop   top  pbias rail rail sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 5:6 of the bias diode, 80 nA
xup    out  in    top  rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short switch, the starving devices set the current
xdown  out  in    bot  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short switch, the starving devices set the current
xbot   bot  nbias vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 1:0.42 of the feed diode, 80 nA
cw_top top  vss 1f
cw_bot bot  vss 1f
.ends ring_stage

* --------------------------------------------------------------------------
* Ring bias network
* --------------------------------------------------------------------------
* The bias diode sits on the rail, not on vdd, so that no mirror of the
* starving currents has a drain-source voltage that follows vdd.

.subckt ring_bias rail vss ibias nbias
xpdiode ibias ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=1.2  l=4 ad=0.348  as=0.348  pd=3.18 ps=3.18  $ takes the PTAT sink
xfeed   nbias ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.35 copy, 34 nA
xndiode nbias nbias vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches the stage sinks
cw_ibias ibias vss 3f
cw_nbias nbias vss 3f
.ends ring_bias

* --------------------------------------------------------------------------
* Ring oscillator
* --------------------------------------------------------------------------

.subckt ring_osc vdd vss rail ibias clk
xbias rail vss ibias nbias ring_bias

* five starved stages
xs1 rail vss ibias nbias n5 n1 ring_stage
xs2 rail vss ibias nbias n1 n2 ring_stage
xs3 rail vss ibias nbias n2 n3 ring_stage
xs4 rail vss ibias nbias n3 n4 ring_stage
xs5 rail vss ibias nbias n4 n5 ring_stage

* timing capacitors
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=2.17 l=2.17  $ sets 0.7 MHz at tt
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=2.17 l=2.17
xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=2.17 l=2.17
xc4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=2.17 l=2.17
xc5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=2.17 l=2.17
cw_n1 n1 vss 2f
cw_n2 n2 vss 2f
cw_n3 n3 vss 2f
cw_n4 n4 vss 2f
cw_n5 n5 vss 3f

* rail-domain buffer
* A lightly loaded starved stage sharpens the edge first. The two inverters
* after it are long so that their crowbar current stays small on the rail.
xs6  rail vss ibias nbias n5 sharp ring_stage
xbp1 buf  sharp rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, limits crowbar current
xbn1 buf  sharp vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, limits crowbar current
xbp2 bufb buf   rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2 bufb buf   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_sharp sharp vss 1f
cw_buf   buf   vss 2f
cw_bufb  bufb  vss 2f

* level shifter to vdd
xlsn1 shift  buf    vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ overpowers the latch from a 1.05 V rail
xlsn2 shiftb bufb   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ overpowers the latch from a 1.05 V rail
xlsp1 shift  shiftb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak latch
xlsp2 shiftb shift  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak latch
cw_shift  shift  vss 2f
cw_shiftb shiftb vss 2f

* clock driver
xout shiftb vss vss vdd vdd clk sky130_fd_sc_hd__buf_1

.ends ring_osc
