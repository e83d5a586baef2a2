* conversion: whole-circuit conversion at M = 2 from power-up
.include ../build/kit.spice
.include ../circuits/ptat_bias.spice
.include ../circuits/ring_rail.spice
.include ../circuits/ring_osc.spice
.include ../circuits/window_osc_core.spice
.include ../circuits/window_osc.spice
.include ../circuits/window_cmp.spice
.include ../circuits/oneslope_afe.spice

.param vdd=1.8 vref=0.5

* ==========================================================================
* Supplies and reference
* ==========================================================================
vsupply supply  0    pwl(0 0 1u 0 11u {vdd})
rsupply supply  vdd  1
vsource vref_in 0    {vref}
rref    vref_in vref 10k

* ==========================================================================
* Analog top
* ==========================================================================
xafe vdd 0 vref rst_a rst_b clk cmp_a cmp_b oneslope_afe

* ==========================================================================
* Host drive
* ==========================================================================
* rst_n rises once the bias and rail have settled. start stays high past
* done, so the bench also shows that a held request is not taken twice.
vrst_n  host_rst_n 0 pwl(0 0 20u 0 20.002u {vdd})
vstart  host_start 0 pwl(0 0 25u 0 25.002u {vdd})
vsel1   host_sel1  0 0
vsel0   host_sel0  0 0
rrst_n  host_rst_n drv_rst_n 1k
rstart  host_start drv_start 1k
rsel1   host_sel1  drv_sel1  1k
rsel0   host_sel0  drv_sel0  1k
xdrv_rst_n drv_rst_n 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xdrv_start drv_start 0 0 vdd vdd start sky130_fd_sc_hd__buf_1
xdrv_sel1  drv_sel1  0 0 vdd vdd sel1  sky130_fd_sc_hd__buf_1
xdrv_sel0  drv_sel0  0 0 vdd vdd sel0  sky130_fd_sc_hd__buf_1

* ==========================================================================
* Control logic
* ==========================================================================
* The RTL runs in Icarus. Kit buffers stand on both sides of every bridge,
* so no analog node sees an ideal driver or load.
xin_clk   clk   0 0 vdd vdd lclk   sky130_fd_sc_hd__buf_1
xin_rst_n rst_n 0 0 vdd vdd lrst_n sky130_fd_sc_hd__buf_1
xin_start start 0 0 vdd vdd lstart sky130_fd_sc_hd__buf_1
xin_sel1  sel1  0 0 vdd vdd lsel1  sky130_fd_sc_hd__buf_1
xin_sel0  sel0  0 0 vdd vdd lsel0  sky130_fd_sc_hd__buf_1
xin_cmp_a cmp_a 0 0 vdd vdd lcmp_a sky130_fd_sc_hd__buf_1
xin_cmp_b cmp_b 0 0 vdd vdd lcmp_b sky130_fd_sc_hd__buf_1

abridge_in [lclk lrst_n lstart lsel1 lsel0 lcmp_a lcmp_b]
+          [dclk drst_n dstart dsel1 dsel0 dcmp_a dcmp_b] logic_in

actrl [dclk drst_n dstart dsel1 dsel0 dcmp_a dcmp_b]
+     [drst_a drst_b dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone]
+     oneslope_ctrl

abridge_out [drst_a drst_b ddone dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+           [lrst_a lrst_b ldone lc15 lc14 lc13 lc12 lc11 lc10 lc9 lc8 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0] logic_out

xout_rst_a lrst_a 0 0 vdd vdd rst_a sky130_fd_sc_hd__buf_1
xout_rst_b lrst_b 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_1
xout_done  ldone  0 0 vdd vdd done  sky130_fd_sc_hd__buf_1
xout_c15   lc15   0 0 vdd vdd c15   sky130_fd_sc_hd__buf_1
xout_c14   lc14   0 0 vdd vdd c14   sky130_fd_sc_hd__buf_1
xout_c13   lc13   0 0 vdd vdd c13   sky130_fd_sc_hd__buf_1
xout_c12   lc12   0 0 vdd vdd c12   sky130_fd_sc_hd__buf_1
xout_c11   lc11   0 0 vdd vdd c11   sky130_fd_sc_hd__buf_1
xout_c10   lc10   0 0 vdd vdd c10   sky130_fd_sc_hd__buf_1
xout_c9    lc9    0 0 vdd vdd c9    sky130_fd_sc_hd__buf_1
xout_c8    lc8    0 0 vdd vdd c8    sky130_fd_sc_hd__buf_1
xout_c7    lc7    0 0 vdd vdd c7    sky130_fd_sc_hd__buf_1
xout_c6    lc6    0 0 vdd vdd c6    sky130_fd_sc_hd__buf_1
xout_c5    lc5    0 0 vdd vdd c5    sky130_fd_sc_hd__buf_1
xout_c4    lc4    0 0 vdd vdd c4    sky130_fd_sc_hd__buf_1
xout_c3    lc3    0 0 vdd vdd c3    sky130_fd_sc_hd__buf_1
xout_c2    lc2    0 0 vdd vdd c2    sky130_fd_sc_hd__buf_1
xout_c1    lc1    0 0 vdd vdd c1    sky130_fd_sc_hd__buf_1
xout_c0    lc0    0 0 vdd vdd c0    sky130_fd_sc_hd__buf_1

* The bridges add 10 ps. The 1 ns edges into the kit buffers keep their
* input current real without slowing the release path.
.model oneslope_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/oneslope_ctrl.vvp"]
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* ==========================================================================
* Run until done
* ==========================================================================
* The ceiling is the slowest corner's start (about 45 us to release at
* ss_cold) plus three of its 84 us ramps at -40 C, with 10 % on top. A run
* that ends before done prints no code. The run stops once done is near
* the lowest supply, because the code outputs rise together with it and are
* read at that point.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale=false
save v(vdd) v(lclk) v(xafe.vcap_a) v(xafe.vcap_b) v(rst_a) v(rst_b) v(cmp_a) v(cmp_b) v(done) v(vref) v(start) v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
stop when v(done) > 1.55
tran 20n 330u
let last = length(time) - 1
let half = v(vdd)[last] / 2
let code = 0
let weight = 32768
foreach bit c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
  let code = code + weight * (v($bit)[last] gt half)
  let weight = weight / 2
end
let done_v = v(done)[last]
let vdd_v = v(vdd)[last]
print code done_v vdd_v
echo $&code 2 $&vdd_v $&done_v > conversion_code.txt
wrdata conversion_wave.txt v(lclk) v(xafe.vcap_a) v(xafe.vcap_b) v(rst_a) v(rst_b) v(cmp_a) v(cmp_b) v(done) v(vref) v(start)
.endc
.end
