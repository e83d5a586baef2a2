================
Bench CPU times
================

The times below are from ``bash .ci/run`` with an empty HOME on a clean clone of commit "Find the VREF bench's operating point by source stepping, and add the logic testbench, reset test, routed flow and logic fault", on 8 cores, with each sign-off at ``-j 8``. The whole run took 22.3 minutes of wall time and 132 CPU-minutes (user and system time of ``/usr/bin/time``), against the budget of 30 minutes and 150 CPU-minutes. Its last line was SIGNOFF OPEN for oneslope, with only the model rows and items of ``signoff/pending`` open, and SIGNOFF PASS for window_cmp and window_osc_core. Up to three single-threaded simulations of the model and agreement benches, then being written, ran beside it for part of the time, so the figures are slightly high.

Each run's time is taken from its run folder, from the first file written to the last, so it is the wall time of one single-threaded run on a loaded machine. Every bench's ``minutes`` is at least three times its slowest run. The current bench's 30 minutes were raised to 35 after this record.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Total (min)
     - Slowest run (min)
     - Slowest at
     - minutes
   * - oneslope, supply
     - 6
     - 38.2
     - 9.02
     - ff_hot, 125 °C
     - 35
   * - oneslope, conversion
     - 7
     - 39.5
     - 6.91
     - ff_hot, 125 °C
     - 25
   * - oneslope, window_vref
     - 16
     - 22.6
     - 1.53
     - ss_cold, sample 1
     - 8
   * - oneslope, window_tb
     - 12
     - 11.3
     - 1.18
     - ff_hot, 125 °C, 1.62 V
     - 8
   * - oneslope, current
     - 1
     - 10.8
     - 10.8
     - tt
     - 35
   * - oneslope, flow
     - 1
     - 4.5
     - 4.55
     - one run
     - 15
   * - oneslope, ripple
     - 1
     - 4.0
     - 3.96
     - tt
     - 20
   * - oneslope, rail_loop, bias_startup, window_loop
     - 18
     - 1.5
     - 0.13
     - ff_hot, -40 °C (rail_loop)
     - 3
   * - oneslope, logic
     - 1
     - 0.02
     - 0.02
     - one run
     - 2
   * - window_cmp, cmp_tb
     - 3
     - 8.4
     - 2.86
     - ff_hot
     - 10
   * - window_osc_core, window_loop
     - 6
     - 0.4
     - 0.08
     - ff_hot, -40 °C
     - 1

The supply and conversion benches take 60 % of the CPU time. The oneslope configuration's specification check took 18 minutes of wall time, and the two drawn blocks' configurations, which run first, took under 4 minutes together.
