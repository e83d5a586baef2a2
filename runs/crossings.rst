==========================
Block benches at crossings
==========================

The locked corners pair slow devices with the cold end and the low supply, and fast devices with the hot end and the high supply. The runs below take the shortest bench of each block to the other pairings that the specification's ranges allow, and set the resistor and capacitor corner against the transistor corner. They run from ``runs/crossings.toml``, which CI does not read. Each bench ran once at each corner, without mismatch samples. The window core is simulated from its extracted netlist and the other blocks from their schematics with estimated wire loads. Every bench runs on a netlist whose res_xhigh_po lengths follow the kit's temperature coefficient (``benches/scaled.py``).

1. Corners
==========

The corners are listed in the table below. The passive corners are split by temperature end, so that each corner is one run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd (V)
     - Temperature (°C)
     - res and cap
     - VREF (V)
   * - ss_cold_high_supply
     - ss
     - 1.98
     - -40
     - high
     - 0.55
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 125
     - low
     - 0.45
   * - ff_passives_high_cold
     - ff
     - 1.62
     - -40
     - high
     - 0.55
   * - ff_passives_high_hot
     - ff
     - 1.62
     - 125
     - high
     - 0.55
   * - ss_passives_low_cold
     - ss
     - 1.98
     - -40
     - low
     - 0.55
   * - ss_passives_low_hot
     - ss
     - 1.98
     - 125
     - low
     - 0.55

Fast devices with high R and C run at 1.62 V, because the low supply leaves the least room above the ramp for the window mirror and its cascode, and above the ring rail (near VREF + 0.7 V) for the rail pass device. VREF is 0.55 V there for the same reason. Slow devices with low R and C run at 1.98 V, where the comparator delay of the slow corner was found longest (doc/failures.rst, 4.4). VREF is 0.55 V there too, because the steepest ramp on the shortest RC turns that delay into the largest trip offset.

2. Design state
===============

The runs were made on commit "Record the failures met in the resize and layout, and narrow the open items". The circuits had the git blob hashes below. The comparator was being changed while the runs were made, so the table in section 3 uses the committed comparator throughout, and section 5 repeats its two benches with the later one.

.. list-table::
   :header-rows: 1

   * - File
     - git hash-object
   * - ``circuits/ptat_bias.spice``
     - 7b86110caeb95a6a41a42d1809d75b610a3b699d
   * - ``circuits/ring_rail.spice``
     - 6bebc5d12c51b5707105b94dd3bc019fbe909729
   * - ``circuits/ring_osc.spice``
     - 50f83d8526923d0f32079fb7b465b7a4407d38ee
   * - ``circuits/window_osc_core.spice``
     - 7effeeed8d4d1ad1de438a5fa322990ee5f91215
   * - ``circuits/window_osc.spice``
     - 210f1905acbb9af783a87862aaf40a506b2bf07f
   * - ``circuits/oneslope_afe.spice``
     - 8f039372477f9d7729507e25f4a0ba180030b02b
   * - ``circuits/window_cmp.spice``, committed (12/8 µm pair)
     - c55c1ae9dd831a4d748bf3f0170e37f7b3cdf49f
   * - ``circuits/window_cmp.spice``, later (6/4 µm pair)
     - be0b1ebdeeaa1dc55a5449d771ca0c228c33fd93

3. Results
==========

Every figure below was printed by ``signoff sim runs/crossings.toml BENCH --corner CORNER`` after ``make logic layout``, with the committed comparator. The rows are copies of the locked rows and the project's own rows, named with a ``crossing_`` prefix. Every row is met except ``crossing_vref_ramp_change`` at ff_hot_low_supply.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ff_passives_high_cold
     - ff_passives_high_hot
     - ss_passives_low_cold
     - ss_passives_low_hot
   * - crossing_bias_startup (bias_startup.settle_us)
     - ≤ 100 µs
     - 2.42
     - 1.45
     - 2.49
     - 1.62
     - 2.02
     - 1.50
   * - crossing_rail_loop_stability (rail_loop.phase_margin_deg)
     - ≥ 45°
     - 53.2
     - 74.5
     - 52.5
     - 73.9
     - 53.1
     - 59.3
   * - crossing_window_loop_stability (window_loop.phase_margin_deg)
     - ≥ 45°
     - 75.5
     - 72.2
     - 75.9
     - 74.3
     - 74.0
     - 71.9
   * - crossing_discharge_settle (window_tb.settle_cycles)
     - ≤ 4 ring cycles
     - 0.18
     - 2.22
     - 0.22
     - 1.49
     - 0.25
     - 1.91
   * - crossing_vref_ramp_change (window_vref.change_pct)
     - ≤ 1 %
     - 0.048
     - 1.023, missed
     - 0.106
     - 0.812
     - 0.082
     - 0.754
   * - crossing_function_corners (conversion.code_error)
     - ±1 count
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - crossing_ramp_start (conversion.ramp_start_mv)
     - ≤ 5 mV
     - 0.175
     - 1.388
     - 0.338
     - 1.349
     - 0.293
     - 1.924
   * - crossing_ramp_trip (conversion.trip_offset_mv)
     - ≤ 15 mV
     - 1.317
     - 1.159
     - 1.463
     - 1.333
     - 1.806
     - 1.543
   * - crossing_ramp_gap (conversion.ramp_gap_ns)
     - ≤ 50 ns
     - 1.75
     - 3.32
     - 3.19
     - 4.27
     - 3.57
     - 2.83

The conversion bench also gives the figures below, which no row judges.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ff_passives_high_cold
     - ff_passives_high_hot
     - ss_passives_low_cold
     - ss_passives_low_hot
   * - Code at M = 2
     - 49
     - 125
     - 59
     - 108
     - 53
     - 98
   * - Ring frequency (kHz)
     - 275.1
     - 1716.2
     - 337.2
     - 926.6
     - 510.9
     - 1374.3
   * - Ramp, release to trip (µs)
     - 84.21
     - 35.56
     - 84.24
     - 56.67
     - 48.94
     - 34.58
   * - Conversion time from start (µs)
     - 204.5
     - 76.6
     - 194.6
     - 123.1
     - 116.5
     - 76.0

The least OTA tail room of the window loop is 0.27 V (``vsd_tail``) at ff_passives_high_cold, against 0.59 to 0.91 V at the other crossings. It does not move the phase margin or the operating-point check.

4. Missed row
=============

``crossing_vref_ramp_change`` prints 1.023 % at ff_hot_low_supply, against 1 %. The ramps are 35.364, 35.181 and 35.004 µs at VREF of 0.45, 0.50 and 0.55 V.

The cause is the one recorded for the locked row at ff_hot (runs/attempts.rst, 2, and doc/failures.rst, 4.7). The input device xm1 of comparator a (pfet_01v8_lvt, 12/8 µm) is in triode for most of each ramp. One microsecond after release its Vsd is 38 mV with a gm/gds of 0.14, and Vsd reaches 0.15 V only when the ramp passes about 0.32 V at every VREF. Near the trip it is saturated (Vsd 0.30 to 0.40 V, gm/gds 170 to 340). The comparator input draws 144.0, 146.3 and 147.5 fC from each ramp at 0.45, 0.50 and 0.55 V, so about 128 fC of it is fixed. A fixed charge Q lengthens the ramp by Q·R/VREF, which is a larger share at 0.45 V than at 0.55 V. The comparator trip offset (1.17 to 1.70 mV) and the OTA offset (-1.69 to -2.37 mV) move too little over the VREF range to account for more than about 0.1 %.

These figures come from the run's own deck (``run.sp`` in its folder), rerun in ngspice with a 0 V source in series with the input of comparator a and probes of xm1. No circuit was changed.

The row is met at the other crossings. The next largest figures are at ff_passives_high_hot (0.81 %) and ss_passives_low_hot (0.75 %), both at 125 °C.

5. Later comparator
===================

The two comparator benches were repeated with the later comparator (``window_cmp.spice`` blob be0b1eb, a 6/4 µm pair), which was not committed when they ran. The other blocks are as in section 2. Its input draws 37.9 to 38.9 fC per ramp at ff_hot_low_supply, a quarter of the committed one. The results are listed in the table below, and every row is met.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ff_passives_high_cold
     - ff_passives_high_hot
     - ss_passives_low_cold
     - ss_passives_low_hot
   * - crossing_discharge_settle (window_tb.settle_cycles)
     - ≤ 4 ring cycles
     - 0.21
     - 1.86
     - 0.22
     - 1.30
     - 0.30
     - 1.63
   * - crossing_vref_ramp_change (window_vref.change_pct)
     - ≤ 1 %
     - 0.011
     - 0.238
     - 0.024
     - 0.169
     - 0.000
     - 0.179

The conversion was not repeated with the later comparator. Without mismatch samples these figures do not show the offset of the smaller pair.

6. Bench margins
================

Two bench windows come close at these corners. At ss_cold_high_supply the ring runs at 275 kHz, and the tenth period that ``benches/ring_period.spice`` measures ends at 69.55 µs, 0.45 µs before its transient stops at 70 µs. The ten periods start at the first edge after 30 µs, which can come up to one period later, so at this speed the last edge can reach 70.0 µs. A slightly slower ring will leave ``window_tb`` with no ring period. The ramps at ss_cold_high_supply and ff_passives_high_cold are 84 µs, longer than the 79 µs that ``window_tb``, ``window_vref`` and ``conversion`` are sized for, and they still end within each bench's slot (103 µs per ramp, and 320 µs for a conversion).

7. CPU time
===========

The CPU time of each bench, user and system time of the whole ``signoff sim`` call including the extraction of the window core, is given in the table below. Each run is single-threaded. The runs with the committed comparator took 42.8 CPU minutes in all.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Total (s)
     - Slowest run (s)
     - Slowest at
   * - conversion
     - 6
     - 1595
     - 351
     - ff_hot_low_supply
   * - window_vref
     - 6
     - 488
     - 97
     - ff_passives_high_cold
   * - window_tb
     - 6
     - 361
     - 65
     - ss_passives_low_cold
   * - rail_loop
     - 6
     - 47
     - 9
     - ss_passives_low_hot
   * - window_loop
     - 6
     - 45
     - 9
     - ss_cold_high_supply
   * - bias_startup
     - 6
     - 31
     - 6
     - ff_passives_high_cold
