* ring_tb: ring rail and ring oscillator, power-up, frequency, current and headroom
.include ../build/kit.spice
.include ../circuits/ptat_bias.spice
.include ../circuits/ring_rail.spice
.include ../circuits/ring_osc.spice
.param vdd=1.8 vref=0.5

* ==========================================================================
* Supplies and reference
* ==========================================================================
* The bias and the ring blocks take vdd through separate 0 V sources, so
* idd_ua leaves out the bias core. It keeps the two PTAT sink currents,
* which the ring blocks draw through their own bias diodes.
vsup  vsup  0     pwl(0 0 1u 0 11u {vdd})
rsup  vsup  vdd   1
vmb   vdd   vddb  0
vmr   vdd   vddr  0
vrefs vrefs 0     {vref}
rref  vrefs vref  10k

* ==========================================================================
* Blocks
* ==========================================================================
xbias vddb 0 ib_ring ib_rail o3 o4 o5 ptat_bias
xrail vddr 0 vref ib_rail rail ring_rail
xring vddr 0 rail ib_ring clk ring_osc

* control logic clock input
xclk clk 0 0 vdd vdd clk_in sky130_fd_sc_hd__buf_1

* loads of the unused bias outputs
xd3 o3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 o4 o4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 o5 o5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==========================================================================
* Measurement
* ==========================================================================
* Every run powers up from ground (vdd ramps from 1 us to 11 us) and times
* each clk period. The start time runs from vdd at 90 % to the end of the
* last period that is more than 0.1 % off the mean of the last ten. The
* settled figures are means over those last ten periods.
*
* At the default reltol the period wanders by 0.1 % from step to step,
* which is as large as the start criterion and the supply slope, so the
* runs use reltol 1e-5.

.control
set num_threads=1
option reltol=1e-5
save v(vdd) v(clk) v(rail) v(vddr) vmr#branch v(ib_ring) v(ib_rail)
+ v(xrail.fold) v(xrail.xcore.sum) v(xrail.xcore.ncas) v(xring.nbias)
+ v(xrail.xcore.kick) v(xrail.xcore.lowb)

let start_us   = vector(3)
let freq_khz   = vector(3)
let rail_mean  = vector(3)
let run = 0
foreach supply corner 1.62 1.98

  * power-up run
  strcmp at_corner $supply corner
  if $at_corner ne 0
    alterparam vdd=$supply
    reset
    option reltol=1e-5
  end
  tran 5n 70u 0 20n uic

  * clk edges
  let vfinal = v(vdd)[length(v(vdd)) - 1]
  let vhalf  = vfinal / 2
  let v90    = 0.9 * vfinal
  meas tran t90 when v(vdd)=$&v90 rise=1 > /dev/null
  let clk_v  = v(clk)
  let points = length(clk_v)
  let below  = clk_v[0, points - 2] lt vhalf
  let above  = clk_v[1, points - 1] ge vhalf
  let count  = floor((points - 1) * mean(below * above) + 0.5) - 1
  let edges  = vector(count + 1)
  let index  = 0
  while index lt count
    let next = index + 1
    meas tran edge when v(clk)=$&vhalf rise=$&next > /dev/null
    let edges[index] = edge
    let index = index + 1
  end

  * start time against the last ten periods
  if count ge 15
    let t_begin = edges[count - 11]
    let t_end   = edges[count - 1]
    let period  = (t_end - t_begin) / 10
    let settled = edges[0]
    let k = count - 2
    dowhile k ge 0
      if abs((edges[k + 1] - edges[k]) / period - 1) gt 1e-3
        let settled = edges[k + 1]
        break
      end
      let k = k - 1
    end
    let start_us[run]  = (settled - t90) * 1e6
    let freq_khz[run]  = 1e-3 / period
    meas tran rail_avg avg v(rail) from=$&t_begin to=$&t_end > /dev/null
    let rail_mean[run] = rail_avg
  else
    let start_us[run] = 999
    let t_begin = 60u
    let t_end   = 70u
  end

  * settled figures at the corner supply
  if run eq 0
    let irail = i(vmr)
    meas tran idd_a   avg irail              from=$&t_begin to=$&t_end > /dev/null
    meas tran rail_a  avg v(rail)            from=$&t_begin to=$&t_end > /dev/null
    meas tran fold_a  avg v(xrail.fold)      from=$&t_begin to=$&t_end > /dev/null
    meas tran sum_a   avg v(xrail.xcore.sum) from=$&t_begin to=$&t_end > /dev/null
    meas tran ncas_a  avg v(xrail.xcore.ncas) from=$&t_begin to=$&t_end > /dev/null
    meas tran vddr_a  avg v(vddr)            from=$&t_begin to=$&t_end > /dev/null
    meas tran nbias_a avg v(xring.nbias)     from=$&t_begin to=$&t_end > /dev/null
    meas tran ibring_a avg v(ib_ring)        from=$&t_begin to=$&t_end > /dev/null
    meas tran ibrail_a avg v(ib_rail)        from=$&t_begin to=$&t_end > /dev/null
    meas tran rail_pp pp v(rail)             from=$&t_begin to=$&t_end > /dev/null
    meas tran kick_max max v(xrail.xcore.kick) from=$&t_begin to=$&t_end > /dev/null
    meas tran lowb_min min v(xrail.xcore.lowb) from=$&t_begin to=$&t_end > /dev/null
    let ring_start_us   = start_us[0]
    let f_ring_khz      = freq_khz[0]
    let rail_v          = rail_a
    let idd_ua          = idd_a * 1e6
    let rail_ripple_mv  = rail_pp * 1e3
    let vsd_pass        = vddr_a - rail_a
    let vsd_input       = rail_a - sum_a
    let vds_casc        = fold_a - sum_a
    let vds_sink        = sum_a
    let vsd_load        = vddr_a - fold_a
    let vsd_cascode_leg = vddr_a - ncas_a
    let v_fold          = fold_a
    let v_ibias_rail    = ibrail_a
    let v_ibias_ring    = ibring_a
    let vsg_ring_bias   = rail_a - ibring_a
    let vds_ring_feed   = nbias_a
    let startup_kick_v  = kick_max
    let startup_charge_vsg = vddr_a - lowb_min
    let startup_off     = (kick_max lt 0.1) * (startup_charge_vsg lt 0.1)
    print ring_start_us f_ring_khz rail_v idd_ua rail_ripple_mv
    print vsd_pass vsd_input vds_casc vds_sink vsd_load vsd_cascode_leg v_fold
    print v_ibias_rail v_ibias_ring vsg_ring_bias vds_ring_feed
    print startup_kick_v startup_charge_vsg startup_off
  end
  let run = run + 1
end

* supply ends
let ring_start_low_us  = start_us[1]
let ring_start_high_us = start_us[2]
let ring_start_max_us  = vecmax(start_us)
let f_low_khz  = freq_khz[1]
let f_high_khz = freq_khz[2]
let f_supply_pct_per_v = (freq_khz[2] - freq_khz[1]) / freq_khz[0] / 0.36 * 100
let rail_mv_per_v      = (rail_mean[2] - rail_mean[1]) / 0.36 * 1e3
print ring_start_low_us ring_start_high_us ring_start_max_us
print f_low_khz f_high_khz f_supply_pct_per_v rail_mv_per_v
.endc
.end
