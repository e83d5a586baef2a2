* ==========================================================================
* ring_rail.spice           folded flipped voltage follower ring rail
* ==========================================================================

* --------------------------------------------------------------------------
* Follower core
* --------------------------------------------------------------------------
* The pass gate (gate) is a port of its own so that the loop bench can open
* the loop at the folded node. The ring_rail wrapper ties the two together.

.subckt ring_rail_core vdd vss vref ibias rail fold gate

* bias input and mirrors
* The nbias leg is cascoded from a stacked diode so that its Vsd equals the
* diode Vsd at every supply. Left bare, its channel-length modulation moved
* the rail by 16 mV/V.
xbias_a pb    pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak inversion, low Vsg at ss_cold
xbias_b pb    pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc_a   ibias ibias pb   pb   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, own well, leaves the bias sink room at ss_cold
xbc_b   ibias ibias pb   pb   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref    rc    pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, same as the bias diode
xrefc   nbias ibias rc   rc   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same cascode as xbc_a
xload   fold  pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Vsd is the pass Vsg, so it needs no cascode
xcref   ncas  pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit for the cascode gate leg

* sink and cascode gate
xdiode  nbias nbias vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=4  ad=0.58   as=0.58   pd=4.58 ps=4.58  $ unit of the sinks
xsink   sum   nbias vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=4  ad=0.58   as=0.58   pd=4.58 ps=4.58  $ one unit, returns the fold current
xcasd_a ncas  ncas  cx   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ three in series act as l=45, moderate inversion
xcasd_b cx    ncas  cy   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcasd_c cy    ncas  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input current
* The input device carries (rail - Vgs)/R instead of a copy of ibias. The
* PTAT copy grows about as T^2 once the resistor's coefficient is in, and
* it bowed the rail 16 mV above its 25 to 85 C line at -40 C. This current
* grows about as T^1.4, which leaves a bow near 5 mV. The diode is kept in
* weak inversion because its steep Vgs makes that exponent the same at
* every corner, where a strong-inversion diode let it follow the rail.
xrin_a  rail  rin1  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=87.5  $ twelve segments, about 8 MOhm
xrin_b  rin1  rin2  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
xrin_c  rin2  rin3  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
xrin_d  rin3  rin4  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
xrin_e  rin4  rin5  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
xrin_f  rin5  rin6  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
xrin_g  rin6  rin7  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
xrin_h  rin7  rin8  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
xrin_i  rin8  rin9  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
xrin_j  rin9  rin10 vss  sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
xrin_k  rin10 rin11 vss  sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
xrin_l  rin11 rset  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
xset    rset  rset  vss  vss  sky130_fd_pr__nfet_01v8     w=16   l=4  ad=4.64   as=4.64   pd=32.58 ps=32.58  $ weak inversion, large for low flicker
xseto   sum   rset  vss  vss  sky130_fd_pr__nfet_01v8     w=16   l=4  ad=4.64   as=4.64   pd=32.58 ps=32.58  $ matches xset

* input, fold and pass devices
xinput sum   vref  rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5  l=8   ad=0.145  as=0.145  pd=1.58 ps=1.58  $ strong inversion, rail near vref + 0.7 V and 1.41 V at ss_cold
xcasc  fold  ncas  sum  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ deep weak inversion, low Vgs
xpass  rail  gate  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58  $ long for low gds, the supply path at 1 MHz

* compensation and decoupling
xcfold fold  vdd  sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ dominant pole, ties the pass gate to vdd at high frequency
xcrail rail  vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* start-up
* At power-up the fold capacitor follows vdd and holds the pass device off,
* and the net sink at sum, which is the input current, would take tens of
* microseconds to pull it down. The clamp below pulls fold down until a
* replica of the pass device carries one unit, about half the running pass
* current, and a charger lifts the rail while the input replica carries
* less than half a unit. Both are off in operation, where the replicas
* carry 1.3 to 2.6 times their sink.
xrep   sense gate  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.21 of the pass device
xsref  sense nbias vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58   as=0.58   pd=4.58 ps=4.58  $ one unit against the replica
xkp    kick  sense vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, so sense trips fast
xkn    kick  sense vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, so sense trips fast
xpull  fold  kick  pl   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ strong switch, its current set by xplim
xplim  pl    nbias vss  vss  sky130_fd_pr__nfet_01v8     w=32   l=0.5 ad=9.28   as=9.28   pd=64.58 ps=64.58 $ limits the pull to about 1 uA at ss_cold
xirep  det   vref  rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5  l=8   ad=0.145  as=0.145  pd=1.58 ps=1.58   $ matches xinput
xdsink det   nbias vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ half a unit against the input replica
xdetn  low   det   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow inverter, ignores rail ripple
xdetp  low   pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a tenth of a unit
xlowp  lowb  low   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xlown  lowb  low   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xcharge chg  pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1   ad=2.32   as=2.32   pd=16.58 ps=16.58 $ 16 times xref
xchsw  rail  lowb  chg  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, carries the xcharge current
* The detector node is filtered so that the ring's rail ripple cannot
* toggle the charger.
xcdet  det   vss  sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* estimated wire loads
cw_sum   sum   vss 2f
cw_fold  fold  vss 3f
cw_ncas  ncas  vss 2f
cw_nbias nbias vss 2f
cw_ibias ibias vss 3f
cw_pb    pb    vss 3f
cw_rc    rc    vss 1f
cw_cx    cx    vss 1f
cw_cy    cy    vss 1f
cw_rail  rail  vss 5f
cw_sense sense vss 2f
cw_kick  kick  vss 2f
cw_pl    pl    vss 1f
cw_det   det   vss 1f
cw_low   low   vss 1f
cw_lowb  lowb  vss 1f
cw_chg   chg   vss 1f
cw_rset  rset  vss 2f
cw_rin1  rin1  vss 0.5f
cw_rin2  rin2  vss 0.5f
cw_rin3  rin3  vss 0.5f
cw_rin4  rin4  vss 0.5f
cw_rin5  rin5  vss 0.5f
cw_rin6  rin6  vss 0.5f
cw_rin7  rin7  vss 0.5f
cw_rin8  rin8  vss 0.5f
cw_rin9  rin9  vss 0.5f
cw_rin10 rin10 vss 0.5f
cw_rin11 rin11 vss 0.5f

.ends ring_rail_core

* --------------------------------------------------------------------------
* Ring rail
* --------------------------------------------------------------------------

.subckt ring_rail vdd vss vref ibias rail
xcore vdd vss vref ibias rail fold fold ring_rail_core
.ends ring_rail
