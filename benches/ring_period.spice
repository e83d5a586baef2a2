* ring_period: settled ring period after power-up
.include ../build/kit.spice
.include ../circuits/ptat_bias.spice
.include ../circuits/ring_rail.spice
.include ../circuits/ring_osc.spice
.param vdd=1.8 vref=0.5

* ==========================================================================
* Supplies, reference and blocks
* ==========================================================================
vsup  vsup  0    pwl(0 0 1u 0 11u {vdd})
rsup  vsup  vdd  1
vrefs vrefs 0    {vref}
rref  vrefs vref 10k

xbias vdd 0 ib_ring ib_rail o3 o4 o5 ptat_bias
xrail vdd 0 vref ib_rail rail ring_rail
xring vdd 0 rail ib_ring clk ring_osc
xclk  clk 0 0 vdd vdd clk_in sky130_fd_sc_hd__buf_1

* unused bias outputs
xd3 o3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 o4 o4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 o5 o5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==========================================================================
* Ten periods after the ring has settled
* ==========================================================================
* The ring settles within 22 us of power-up at every corner. Ten periods of
* the slowest ring, 0.275 MHz at ss, -40 C and 1.98 V, end before 65 us.
* The periods are taken from the saved clock by benches/discharge.py, because
* ngspice can answer a delayed measure with a crossing before its delay.
.control
set num_threads=1
save v(clk_in) v(vdd)
tran 20n 80u
let clock_half_v = v(vdd)[length(v(vdd)) - 1]/2
print clock_half_v
wrdata ring_period.txt v(clk_in)
.endc
.end
