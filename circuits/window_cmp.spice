* ==========================================================================
* window_cmp.spice          two-stage window comparator
* ==========================================================================

.subckt window_cmp vdd vss vref vin ibias out

* --------------------------------------------------------------------------
* Bias mirror
* --------------------------------------------------------------------------
xm7  ibias  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for mirror accuracy
xm8a tail   ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail unit, 2 x 100 nA
xm8b tail   ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail unit
xm6a stage2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second stage load unit
xm6b stage2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second stage load unit

* --------------------------------------------------------------------------
* First stage
* --------------------------------------------------------------------------
xm1 stage1 vin  tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ lvt for tail headroom, 60 um2 for 2 mV sigma
xm2 mirror vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ matched to xm1
xm3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 um2 to keep load offset near 1 mV
xm4 stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xm3

* --------------------------------------------------------------------------
* Hysteresis
* --------------------------------------------------------------------------
* Adds about 3.5 % to the xm4 pull-down once stage2 is high. The upper
* threshold is left alone and only the falling threshold moves.
xm9  hyst   mirror vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ W/L 1/29 of xm4 sets the hysteresis
xm10 stage1 stage2 hyst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch, small load on stage1

* --------------------------------------------------------------------------
* Second stage and output
* --------------------------------------------------------------------------
xm5 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ density of xm4, small gate on stage1
xbuf stage2 vss vss vdd vdd out sky130_fd_sc_hd__buf_1

* estimated wire loads
cw_tail   tail   vss 3f
cw_stage1 stage1 vss 2f
cw_mirror mirror vss 2f
cw_stage2 stage2 vss 2f
cw_ibias  ibias  vss 2f

.ends window_cmp
