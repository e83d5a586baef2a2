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
