* rail_loop: loop gain of the ring rail follower, loaded by the ring
.include ../build/kit.spice
.include ../circuits/ptat_bias.spice
.include ../circuits/ring_rail.spice
.include ../circuits/ring_osc.spice
.param vdd=1.8 vref=0.5

* ==========================================================================
* Supplies and reference
* ==========================================================================
vsup  vsup  0     {vdd}
rsup  vsup  vdd   1
vrefs vrefs 0     {vref}
rref  vrefs vref  10k

* ==========================================================================
* Blocks
* ==========================================================================
* The ring sits at its DC operating point with every stage at mid-rail. Its
* rail current there is close to the running mean, but its rail-domain
* inverters sit in their high-gain region, so the supply rejection printed
* below is lower than in operation.
xbias vdd 0 ib_ring ib_rail o3 o4 o5 ptat_bias
xcore vdd 0 vref ib_rail rail fold gate ring_rail_core
xring vdd 0 rail ib_ring clk ring_osc
xclk  clk 0 0 vdd vdd clk_in sky130_fd_sc_hd__buf_1

xd3 o3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 o4 o4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 o5 o5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* closed copy for the supply rejection
vsupp vsupp 0     {vdd} ac 1
rsupp vsupp vddp  1
xbiasp vddp 0 ibp_ring ibp_rail op3 op4 op5 ptat_bias
xrailp vddp 0 vref ibp_rail railp ring_rail
xringp vddp 0 railp ibp_ring clkp ring_osc
xclkp  clkp 0 0 vddp vddp clkp_in sky130_fd_sc_hd__buf_1
xdp3 op3 op3 vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp4 op4 op4 vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp5 op5 op5 vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==========================================================================
* Loop break
* ==========================================================================
* The inductor closes the loop at DC and opens it above a few mHz. The
* capacitor carries the test signal onto the pass gate.
lbreak fold  gate 1e9
cbreak gate  inj  1
vinj   inj   0    dc 0 ac 1

.control
set num_threads=1
save v(vdd) v(rail) v(fold) v(gate) v(ib_rail) v(ib_ring) v(xcore.sum) v(xcore.ncas) vsup#branch v(railp) v(vddp)

* operating point
op
let op_rail_v    = v(rail)
let op_fold      = v(fold)
let op_sum       = v(xcore.sum)
let op_ibias_rail = v(ib_rail)
let op_ibias_ring = v(ib_ring)
let op_idd_ua    = -i(vsup) * 1e6
let op_fold_room = v(vdd) - v(fold)
let op_vsd_input = v(rail) - v(xcore.sum)
let op_ok = (op_rail_v gt 0.9) * (op_rail_v lt 1.5) * (op_fold gt 0.3) * (op_fold_room gt 0.15) * (op_vsd_input gt 0.1) * (op_idd_ua lt 20)
print op_rail_v op_fold op_sum op_ibias_rail op_ibias_ring op_idd_ua op_ok

* loop gain
ac dec 20 1 100meg
let loop = -v(fold) / v(gate)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = db(loop_mag[0])
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_deg at=$&f_unity
let phase_margin_deg = 180 + phase_unity
let unity_khz = f_unity / 1e3
print dc_gain_db unity_khz phase_margin_deg

* supply rejection, closed loop
let rejection = mag(v(vddp) / v(railp))
meas ac psrr_1mhz_mag find rejection at=1e6
meas ac psrr_dc_mag find rejection at=1
let psrr_1mhz_db = db(psrr_1mhz_mag)
let psrr_dc_db   = db(psrr_dc_mag)
print psrr_dc_db psrr_1mhz_db
.endc
.end
