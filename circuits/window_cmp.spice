* ==========================================================================
* window_cmp.spice          window ramp comparator
* ==========================================================================

.subckt window_cmp vdd vss vref vin ibias out

* --------------------------------------------------------------------------
* Bias mirror
* --------------------------------------------------------------------------
xm7  ibias  ibias  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  $ bias diode, l=2 for mirror accuracy
xm8a tail   ibias  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  $ three tail units of one ibias each
xm8b tail   ibias  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  $ tail unit, as xm7
xm8c tail   ibias  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  $ tail unit, as xm7
xm6a stage2 ibias  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  $ two load units for stage 2
xm6b stage2 ibias  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  $ load unit, as xm7

* The bias gate is held to vdd by a capacitor, so the sources keep their
* current through a supply step. Without it the gate lags vdd, and 100 mV
* of square ripple moves the trip by up to 140 ns at the design slope.
xdecouple ibias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ about 0.8 pF, large against the gate's few fF to vss

* --------------------------------------------------------------------------
* Input stage
* --------------------------------------------------------------------------
* The pair wells sit on the tail. On vdd, the gate-to-well charge of the
* pair changed with the supply and moved the ramp trip by 0.3 us over 1.62
* to 1.98 V at 125 C. The lvt mirror and xm5 hold stage1 low enough for the
* pair, which loses its body effect on the tail, to stay saturated at the
* trip at ff and 125 C.
*
* Near the ramp start xm1 is still in triode, and the gate charge it gives
* up on leaving triode is taken from every ramp. That charge does not scale
* with VREF, so the pair is kept at 24 um2. A 96 um2 pair drew about 150 fC
* at ff and 125 C and moved the ramp by 1.4 % over the VREF range.
xm1  stage1 vin    tail tail sky130_fd_pr__pfet_01v8_lvt w=6    l=4   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt for tail headroom at ss_cold, 24 um2 for little triode charge
xm2  mirror vref   tail tail sky130_fd_pr__pfet_01v8_lvt w=6    l=4   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matched to xm1
xm3  mirror mirror vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 16 um2, trip sigma 2.9 mV with the pair at tt
xm4  stage1 mirror vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ matched to xm3

* The tail is held by a capacitor to ground, so that a supply edge moves it
* only slowly. Each edge puts about 0.5 fC on the tail through the tail
* units' drains and the tail's wiring. On a bare tail the pair passes that
* kick on to stage1 faster than the load mirror cancels it, and the ripple
* run of benches/cmp_tb.spice moves the trip by 45 to 67 ns over tt, ss_cold
* and ff_hot; with the capacitor it moves 11 to 17 ns. Two units, because
* the kit's MIM generator draws no side over 30 um.
xtail_cap1 tail vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27   $ about 1.5 pF, 3 pF with its twin
xtail_cap2 tail vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27   $ twin of xtail_cap1

* --------------------------------------------------------------------------
* Second stage and output
* --------------------------------------------------------------------------
xm5  stage2 stage1 vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum gate, its Miller charge sets most of the delay
xbuf stage2 vss    vss  vdd  vdd out sky130_fd_sc_hd__buf_1   $ smallest kit buffer, one logic input to drive

* Below the trip xm11 passes the excess pair current into xm5, so stage1
* waits a few tens of mV from its trip instead of at the tail. Without it
* stage1 must fall about 0.5 V after the crossing, which takes 0.6 us.
xm11 stage1 stage1 stage2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ small, little Miller load

* --------------------------------------------------------------------------
* Hysteresis
* --------------------------------------------------------------------------
* A weak copy of the stage1 pull-down is switched in by out, so only the
* falling threshold moves.
xm9  hyst   mirror vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ sets 1.5 to 3.2 mV of hysteresis
xm10 stage1 out    hyst vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum switch, small load on stage1

.ends window_cmp
