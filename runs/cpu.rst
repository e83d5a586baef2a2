================
Bench CPU times
================

The times below are from the first whole ``make test`` on a clean clone, commit "Record the attempts on missed rows, list open items, and state results", on 8 cores. The sign-off report gives only the whole spec check (826 s of wall time), so each run's time is taken from its run folder, from the first file written to the last. Every ngspice run is single-threaded, so these are CPU minutes. The whole ``make test`` took 14.0 minutes of wall time and 57.6 CPU minutes, against a budget of 200.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Total (min)
     - Slowest run (min)
     - Slowest at
     - minutes
   * - supply
     - 6
     - 25.33
     - 6.76
     - ff_hot, 125 °C
     - 15
   * - conversion
     - 7
     - 10.90
     - 1.96
     - ff_hot, 125 °C
     - 10
   * - current
     - 1
     - 10.55
     - 10.55
     - tt
     - 30
   * - window_vref
     - 15
     - 5.08
     - 0.38
     - tt, sample 5
     - 3
   * - ripple
     - 1
     - 2.74
     - 2.74
     - tt
     - 10
   * - window_tb
     - 12
     - 2.47
     - 0.25
     - ss_cold, 125 °C, 1.98 V
     - 2
   * - rail_loop
     - 6
     - 0.28
     - 0.06
     - ff_hot, -40 °C
     - 1
   * - bias_startup
     - 6
     - 0.21
     - 0.04
     - tt, -40 °C
     - 1
   * - window_loop
     - 6
     - 0.13
     - 0.03
     - ff_hot, -40 °C
     - 1

The current bench spends about five minutes of its time setting up the gate-level netlist, before its transient starts (a 4 µs probe of that netlist took 375 s, of which 51 s were analysis).
