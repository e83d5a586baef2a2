======================
Conversions at M = 128
======================

Full 128-period whole-circuit conversions are too long for CI. ``make conversions`` runs one at each corner's own temperature (tt at 27 °C, ss_cold at -40 °C, ff_hot at 125 °C), one core each, with ``benches/steps.py --periods 128``: the conversion bench's deck (``benches/conversion.spice``) with sel at 11, a ceiling of 45 µs plus 128 ramps of 84 µs with 10 % on top (11.9 ms), the resistor coefficient restored and the window core and comparator extracted. Its figures are those of the conversion bench's post step (code, code_error, ratio from the waveforms, ring frequency, mean ramp, conversion time) and ``analysis_min``, ngspice's own time for the run.

Attempt on the circuits of commit "Share the post-step run and figure pattern of the benches, give the model's load devices their reasons, and record the model rows' failures" (the circuits are unchanged since)
==================================================================================================================================================================================================================

The three runs were started at once, on this design, as ``signoff sim runs/conversions.toml conversion_128 --corner CORNER`` with one output folder each, and ran beside the other work on the machine. None finished:

.. list-table::
   :header-rows: 1

   * - Corner
     - Simulated time needed
     - Outcome
   * - tt, 27 °C
     - about 7.2 ms (45 µs and 128 ramps of 55.3 µs)
     - stopped after 3.5 CPU-hours (3.8 hours of wall time), unfinished, before the last clean-clone sign-off
   * - ss_cold, -40 °C
     - about 10.8 ms (128 ramps of 83.7 µs)
     - stopped after 2.8 CPU-hours (3.0 hours of wall time), unfinished, to free the machine for the clean-clone sign-off runs of ``runs/cpu.rst``
   * - ff_hot, 125 °C
     - about 4.4 ms (128 ramps of 33.8 µs)
     - stopped with ss_cold after 2.8 CPU-hours, unfinished

Before them, the same deck cut at 100 µs ran four times at tt, four runs at once, in 138 to 166 s of CPU each: about 86 time points a microsecond at about 18 ms each, so 1.4 to 1.7 CPU-seconds a simulated microsecond. At that rate the tt conversion needs about 3 CPU-hours and ss_cold and ff_hot about as much or more on a loaded machine, and none of the runs reached its end within 2.8 to 3.5 CPU-hours. A ngspice batch run prints nothing until it ends, so how far each run got is not known. The conversions stay pending: they need a machine that can give three cores for about five hours to the one command.
