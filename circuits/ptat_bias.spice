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
* Four times the gate area of a 4/2 unit at the same L cuts the pair's and
* the copies' flicker noise by two. The unit is drawn as 4 um fingers, with
* few diffusion edges on n2 and src, because their leakage lifts the
* current at 125 C.
xmn1  ng   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ unit, weak inversion at 100 nA, one finger
xmn2a n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ unit 1 of 8, four fingers
xmn2b n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ unit 2 of 8
xmn2c n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ unit 3 of 8
xmn2d n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ unit 4 of 8
xmn2e n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ unit 5 of 8
xmn2f n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ unit 6 of 8
xmn2g n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ unit 7 of 8
xmn2h n2   ng   src  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ unit 8 of 8
xmc2  pg   vcas n2   vss  sky130_fd_pr__nfet_01v8 w=32 l=2 ad=6.96 as=4.64 pd=49.74 ps=33.16     $ long for low DIBL, wide for low Vgs, four fingers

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
xmsb  kick ng   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ full copy wins over xmsa
xmsi  pg   kick vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ injector, off once kick is low
xmsj  pcas kick vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ opens xmc1 during start-up

* --------------------------------------------------------------------------
* Cascode bias
* --------------------------------------------------------------------------
* The pair's drain must not follow vdd, because a few mV of DIBL on the
* 70 mV across R_b moves the current by several percent a volt. vcas also
* keeps the pair's Vds near 0.13 V, since at -40 C a Vds of 80 mV is still
* on the weak-inversion knee.
* xmnp runs at 3/4 of the core current, not 1/2. The larger pair sits lower
* in weak inversion, and the larger drop on xmpd sets the mirror's Vds so
* that the outputs keep their old temperature shape within 0.2 %.
xmnc  vcas vcas vnc  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series act as l=30, lifts vcas
xmnd  vnc  vcas vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ second half of the l=30 diode
xmnp  npc  ng   vss  vss  sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ 3/4 copy, trims the mirror's Vds
xmnpc pcas vcas npc  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ holds the copy against vdd
xmpd  pcas pcas vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, about 0.4 V over the mirror Vsg

* --------------------------------------------------------------------------
* Output sinks
* --------------------------------------------------------------------------
* Each copy keeps Vds near 0.2 V against 0.5 V on xmn1, as before, because
* the ring was characterised with the DIBL rise this gives over temperature.
* The copies share their drains and the cascodes their sources, so c1..c5
* carry the same diffusion as with 4/2 copies.
xmo1  c1   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16     $ copy of xmn1, two fingers
xmk1  ibias_ring  vcas c1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=1.16 pd=17.16 ps=8.58   $ cascode against vdd, two fingers
xmo2  c2   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16     $ copy of xmn1, two fingers
xmk2  ibias_rail  vcas c2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=1.16 pd=17.16 ps=8.58   $ cascode against vdd, two fingers
xmo3  c3   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16     $ copy of xmn1, two fingers
xmk3  ibias_ota   vcas c3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=1.16 pd=17.16 ps=8.58   $ cascode against vdd, two fingers
xmo4  c4   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16     $ copy of xmn1, two fingers
xmk4  ibias_cmp_a vcas c4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=1.16 pd=17.16 ps=8.58   $ cascode against vdd, two fingers
xmo5  c5   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16     $ copy of xmn1, two fingers
xmk5  ibias_cmp_b vcas c5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=1.16 pd=17.16 ps=8.58   $ cascode against vdd, two fingers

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
