* placeholder
.subckt ptat_bias vdd vss ibias_ring ibias_rail ibias_ota ibias_cmp_a ibias_cmp_b
xr1 vdd ibias_ring vss sky130_fd_pr__res_xhigh_po w=1 l=50
.ends ptat_bias
