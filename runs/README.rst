==============
oneslope runs
==============

This folder keeps the recorded results of runs that are too long or too early for CI, and the attempts made on each specification row that is still missed. Every figure names the command that made it. Waveforms and run folders are not kept, because ``build/`` is rebuilt by each run.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``attempts.rst``
     - each attempt on a missed row, with what was tried, the figure and the run
   * - ``cpu.rst``
     - CPU time of each bench from the sign-off report
   * - ``crossings.rst``
     - block benches at the crossings of process, supply, temperature and passives, with the one missed row and its cause
   * - ``crossings.toml``
     - configuration of the crossing runs, kept out of ``signoff/`` so that CI does not run it
   * - ``conversions.rst``
     - whole-circuit conversions at M = 128 at tt, ss_cold and ff_hot, with code, ratio and CPU time (``make conversions``)
   * - ``conversions.toml``
     - configuration of those conversions, outside CI
   * - ``ring.rst``
     - the ring's own currents, off currents and node charge at the corners, and its settling time
   * - ``ripple.rst``
     - the ripple bench swept over the ripple's delay on whole conversions at M = 2, with the worst delay that CI runs (``make ripple-sweep``)
   * - ``ripple.toml``
     - configuration of that sweep, outside CI
   * - ``steps.rst``
     - conversions at M = 8 from 27 to 37 °C in 2 °C steps (``make steps``)
   * - ``steps.toml``
     - configuration of those conversions, outside CI
   * - ``tempco.rst``
     - what restoring the resistor temperature coefficient moved
   * - ``vref_zero.rst``
     - conversions with VREF at 0 V (``make vref-zero``)
