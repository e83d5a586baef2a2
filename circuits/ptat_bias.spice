* ==========================================================================
* ptat_bias.spice      subthreshold beta-multiplier PTAT bias
* ==========================================================================

.subckt ptat_bias vdd vss ibias_ring ibias_rail ibias_ota ibias_cmp_a ibias_cmp_b

* --------------------------------------------------------------------------
* PMOS mirror
* --------------------------------------------------------------------------
* lvt closes the branch at ss, -40 C and 1.62 V
xmp1  p1   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ long L for low CLM
xmc1  ng   pcas p1   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ long, low DIBL keeps p1 on vdd
xmp2  pg   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ matches xmp1
xmp3  p3   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ half copy for the cascode bias
xmc3  vcas pcas p3   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ half of xmc1

* --------------------------------------------------------------------------
* NMOS pair, K = 8
* --------------------------------------------------------------------------
xmn1  ng   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit, weak inversion at 100 nA
xmn2a n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit 1 of 8
xmn2b n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit 2 of 8
xmn2c n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit 3 of 8
xmn2d n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit 4 of 8
xmn2e n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit 5 of 8
xmn2f n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit 6 of 8
xmn2g n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit 7 of 8
xmn2h n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit 8 of 8
xmc2  pg   vcas n2   vss  sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58       $ long for low DIBL, wide for low Vgs

* --------------------------------------------------------------------------
* R_b, six res_xhigh_po units
* --------------------------------------------------------------------------
xrb1  src  rb1  vss  sky130_fd_pr__res_xhigh_po w=1.41 l=71.7                                     $ six units give 100 nA with the pair offsets
xrb2  rb1  rb2  vss  sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
xrb3  rb2  rb3  vss  sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
xrb4  rb3  rb4  vss  sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
xrb5  rb4  rb5  vss  sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
xrb6  rb5  vss  vss  sky130_fd_pr__res_xhigh_po w=1.41 l=71.7

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* kick is pulled up by the coupling capacitor as vdd ramps and by a quarter
* copy of the bias. Once the core runs, a full copy pulls it to ground and
* the injector turns off.
xcsu  kick vdd  sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                              $ about 50 fF against leakage
xmsa  kick pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter copy
xmsb  kick ng   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ full copy wins over xmsa
xmsi  pg   kick vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ injector, off once kick is low
xmsj  pcas kick vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ opens xmc1 during start-up

* --------------------------------------------------------------------------
* Cascode bias
* --------------------------------------------------------------------------
* The pair's drain must not follow vdd, because a few mV of DIBL on the
* 70 mV across R_b moves the current by several percent a volt. vcas also
* keeps the pair's Vds near 0.13 V, since at -40 C a Vds of 80 mV is still
* on the weak-inversion knee.
xmnc  vcas vcas vnc  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series act as l=30, lifts vcas
xmnd  vnc  vcas vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ second half of the l=30 diode
xmnp  npc  ng   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ half copy
xmnpc pcas vcas npc  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ holds the half copy against vdd
xmpd  pcas pcas vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, about 0.4 V over the mirror Vsg

* --------------------------------------------------------------------------
* Output sinks
* --------------------------------------------------------------------------
xmo1  c1   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit copy
xmk1  ibias_ring  vcas c1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode against vdd
xmo2  c2   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit copy
xmk2  ibias_rail  vcas c2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode against vdd
xmo3  c3   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit copy
xmk3  ibias_ota   vcas c3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode against vdd
xmo4  c4   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit copy
xmk4  ibias_cmp_a vcas c4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode against vdd
xmo5  c5   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit copy
xmk5  ibias_cmp_b vcas c5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode against vdd

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
cw_pg   pg   vss 3f
cw_ng   ng   vss 4f
cw_src  src  vss 2f
cw_vcas vcas vss 3f
cw_kick kick vss 1f
cw_pcas pcas vss 2f
cw_n2   n2   vss 2f
cw_p3   p3   vss 1f
cw_npc  npc  vss 1f
cw_vnc  vnc  vss 1f

.ends ptat_bias
