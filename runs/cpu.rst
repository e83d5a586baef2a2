================
Bench CPU times
================

The times below are from ``bash .ci/run`` with an empty HOME on a clean clone of commit "Run the supply points in turn within each run, run the drawn blocks' configurations first, and take the gate-level logic out of reset after the ring has settled", on 8 cores, with the sign-off at ``-j 8``. Each run's time is taken from its run folder, from the first file written to the last, so it is the wall time of one single-threaded run on a fully loaded machine. The record was taken while the models configuration was still running: the supply runs at ff_hot and the current run had not finished, so their figures are lower bounds, and the whole wall time and CPU total of this run are not recorded yet. The earlier clean-clone run of commit "Run the two current shares side by side on the scaled netlist, and check the layout tools in CI" took 35 minutes of wall time and 112 CPU-minutes and failed on time-outs of the supply, ripple and VREF benches, which led to the present ``minutes`` values.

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
     - 78.4 or more
     - 20.2 or more
     - ff_hot, 125 °C
     - 30
   * - oneslope, conversion
     - 7
     - 36.2
     - 7.3
     - tt
     - 20
   * - oneslope, window_vref
     - 16
     - 29.7
     - 2.2
     - tt, sample 1
     - 8
   * - oneslope, window_tb
     - 12
     - 11.8
     - 1.1
     - ff_hot, -40 °C, 1.62 V
     - 8
   * - oneslope, ripple
     - 1
     - 8.1
     - 8.1
     - tt
     - 20
   * - oneslope, current
     - 1
     - not finished
     - not finished
     - tt
     - 30
   * - oneslope, rail_loop, bias_startup, window_loop
     - 18
     - 1.3
     - 0.12
     - ss_cold, -40 °C
     - 3
   * - window_cmp, cmp_tb
     - 3
     - 7.6
     - 2.6
     - ss_cold
     - 10
   * - window_osc_core, window_loop
     - 6
     - 0.5
     - 0.10
     - tt, -40 °C
     - 1

The supply bench is the largest share and sets the wall time. The budget of 30 minutes of wall time and 150 CPU-minutes is not shown to hold by this record.
