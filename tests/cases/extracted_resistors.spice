* ==========================================================================
* extracted_resistors.spice  window core in Magic's extracted form
* ==========================================================================
* Typed by hand in the form of ext2spice, with the resistor lengths written
* in each notation that ext2spice can use.

.subckt window_osc_core vdd vss vref rw_top vcap_a vcap_b
X0 rw_1 rw_top vss sky130_fd_pr__res_xhigh_po_1p41 l=71.7
X1 ota_out vfb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X2 rw_2 rw_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=71.7u
X3 vcap_a vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 rw_3 rw_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=7.17e-05
X5 vfb vref tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X6 rw_4 rw_3 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.434e+02
X7 trim rw_4 vss sky130_fd_pr__res_high_po_1p41 l=10
X8 rw_5 trim vss sky130_fd_pr__res_xhigh_po_0p35 l=20
X9 vss rw_5 vss sky130_fd_pr__res_xhigh_po_2p85 l=35.85
X10 vcap_b vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 vdd vss 2.13f
C1 vcap_a vss 0.41f
C2 rw_top vss 0.97f
.ends
