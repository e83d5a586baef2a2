======================
Conversions at M = 128
======================

Full 128-period whole-circuit conversions are too long for CI. ``make conversions`` runs one at each corner's own temperature (tt at 27 °C, ss_cold at -40 °C, ff_hot at 125 °C), one core each, with ``benches/steps.py --periods 128``: the conversion bench's deck (``benches/conversion.spice``) with sel at 11, a ceiling of 45 µs plus 128 ramps of 84 µs with 10 % on top (11.9 ms), the resistor coefficient restored and the window core and comparator extracted. Its figures are those of the conversion bench's post step (code, code_error, ratio from the waveforms, ring frequency, mean ramp, conversion time) and ``cpu_min``, the user and system time of the run's ngspice, which the operating system reports to ``steps.py``.

The first section below holds the runs on the present ring rail, whose input current comes from a resistor on the rail. The sections after it are of the rail before it.

Runs on the circuits of commit "Stop ring and window runs that start on a false operating point, and record the third resolution attempt on the redesigned ring"
================================================================================================================================================================

The three runs were started at once with ``make conversions`` (``-j 3``). They were held stopped (SIGSTOP) for the 34 minutes of a clean-clone sign-off of ``runs/cpu.rst`` and ran beside lighter work for the rest. The tt and ss_cold runs simulated to their ``done``, and the bench's post step printed the figures below. The ff_hot run had used 179 CPU-minutes without reaching ``done`` when it had to be stopped. It was run again alone, as ``signoff sim runs/conversions.toml conversion_128 --corner ff_hot``, on a clone of commit "Write the model decks' false-point stops into the deck templates", whose circuits, logic, conversion deck and bench scripts are those of this section's commit. It ran beside lighter work, and at the lowest priority (``nice 19``) for the 22 minutes of the latest clean-clone sign-off of ``runs/cpu.rst``, and simulated to its ``done``.

The table below gives the figures of the three runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 °C
     - ss_cold, -40 °C
     - ff_hot, 125 °C
   * - code
     - 5251
     - 2849
     - 9438
   * - code_error (counts)
     - 0
     - 0
     - 0
   * - ring edges counted in the waveforms
     - 5251
     - 2849
     - 9438
   * - ratio from the waveforms
     - 41.005
     - 22.234
     - 73.708
   * - model bench ratio at that temperature
     - 40.743 (40.341 at 25 °C plus 2 K of its slope, 0.2007 /K)
     - 22.078
     - 73.799
   * - ring frequency
     - 738.7 kHz
     - 263.7 kHz
     - 2164.4 kHz
   * - mean ramp
     - 55.51 µs
     - 84.32 µs
     - 34.05 µs
   * - ramp start, trip offset, ramp gap
     - 0.60 mV, 1.65 mV, 4.89 ns
     - 0.45 mV, 1.65 mV, 5.33 ns
     - 0.98 mV, 1.70 mV, 4.60 ns
   * - conversion time, from the release to done
     - 7.118 ms
     - 10.830 ms
     - 4.364 ms
   * - model bench conversion time at M = 128
     - 7.096 ms (25 °C)
     - 10.752 ms
     - 4.325 ms
   * - time points in the waveforms
     - 639 025
     - 692 479
     - 748 877
   * - CPU time (``cpu_min``)
     - 158.1 min
     - 103.2 min
     - 243.1 min

Each code equals the ring edges that its own waveforms show, so code_error_128 is 0 at all three corners. The ratios from the waveforms are 0.64 % (tt) and 0.71 % (ss_cold) above and 0.12 % (ff_hot) below the model bench's ratios from the clean-clone sign-offs of ``runs/cpu.rst``, which gave the same model ratios in its two latest runs. Those sign-offs' ``agreement`` runs at M = 2 read 0.40, 0.44 and 0.39 %. The conversion times are within 0.9 % of the model's. The time points are the lines of each run's waveform file less its header. The ff_hot run took 243 CPU-minutes against 117.6 on the rail before: the whole circuit at ff_hot and 125 °C takes more Newton iterations a time point and rejects more steps than at tt (``runs/cpu.rst``, "Where the time goes").

Runs on the rail before the resistor-fed input
==============================================

The runs below are of the ring rail before its input current came from a resistor on the rail. They were not run again on the present rail, because the three take 1.4 to 2.0 CPU-hours each, and the item stands in ``signoff/pending``. On the present rail the same make target was started once and failed at once, because the derived 128-period deck reached the kit include by a path relative to its own folder; ``benches/steps.py`` now gives that include its full path. Started again after that fix, the runs were stopped after about 20 minutes to free the machine for a bias trial, and were not run to their end.

Runs on the circuits of commit "Judge the trim term check by the model bench's own output alone, and record the bias-copy deck's false operating point"
==================================================================================================================================================

The three runs were started at once as ``signoff sim runs/conversions.toml conversion_128 --corner CORNER`` with one output folder each, under ``/usr/bin/time``. They were held stopped (SIGSTOP) for the 22 minutes of the clean-clone sign-off of ``runs/cpu.rst`` and ran beside lighter work for the rest. The circuits, the logic and the conversion deck are those of the present commit.

All three runs simulated to their end: each stopped on its own ``done``, and ngspice wrote its code and waveforms. The bench command then failed, because ``steps.py`` looked in the ngspice log for a "Total analysis time" line, which the log of a ``.control`` run does not hold (doc/failures.rst, 9.1). The conversion bench's post step (``benches/conversion_post.py``) was then run on each finished run folder by hand, with ``SIGNOFF_DIR`` set to it, and gave the figures below. The CPU time is the user and system time of ``/usr/bin/time`` around the whole ``signoff sim`` command, so it holds the netlist steps too, which take seconds. ``steps.py`` now takes its ngspice run's CPU time from the operating system; after that change the command of ``make steps`` (``signoff sim runs/steps.toml steps``, M = 8 at tt) printed ``cpu_min`` of 7.2 to 7.7 and the same codes as in ``runs/steps.rst``. The 128-period runs were not repeated with it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 °C
     - ss_cold, -40 °C
     - ff_hot, 125 °C
   * - code
     - 5119
     - 2969
     - 7478
   * - code_error (counts)
     - 0
     - 0
     - 0
   * - ring edges counted in the waveforms
     - 5119
     - 2969
     - 7478
   * - ratio from the waveforms
     - 39.968
     - 23.178
     - 58.398
   * - model bench ratio at that temperature
     - 39.705 (39.400 at 25 °C plus 2 K of its slope, 0.1526 /K)
     - 23.023
     - 58.189
   * - ring frequency
     - 720.0 kHz
     - 274.9 kHz
     - 1714.9 kHz
   * - mean ramp
     - 55.51 µs
     - 84.32 µs
     - 34.05 µs
   * - ramp start, trip offset, ramp gap
     - 0.60 mV, 1.74 mV, 4.89 ns
     - 0.47 mV, 1.64 mV, 5.03 ns
     - 0.98 mV, 1.56 mV, 4.77 ns
   * - conversion time, from the release to done
     - 7.119 ms
     - 10.825 ms
     - 4.364 ms
   * - model bench conversion time at M = 128
     - 7.097 ms (25 °C)
     - 10.752 ms
     - 4.327 ms
   * - time points in the waveforms
     - 633 842
     - 698 012
     - 579 883
   * - CPU time
     - 111.8 min
     - 82.8 min
     - 117.6 min

Each code equals the ring edges that its own waveforms show between the release that opens the count and the trip that closes it, so code_error_128 of ``runs/conversions.toml`` is 0 at all three corners, within its ±1 count. The ratios from the waveforms are 0.66 %, 0.67 % and 0.36 % above the model bench's at the same corner and temperature (the model bench ratios from the clean-clone sign-off of ``runs/cpu.rst``), against 0.05 to 0.42 % for the ``agreement`` bench's one-conversion runs at M = 2 in that sign-off (its ``ratio_error_pct``), and the conversion times are within 0.9 % of the model's. The earlier runs below were stopped after 2.8 to 3.5 CPU-hours, on a day when the sign-off's benches ran about half as fast as on this one (``runs/cpu.rst``).

Their wall times were 1.9 to 2.5 hours, the 22 minutes held stopped included. The pending item of these conversions is closed by these runs.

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

Before them, the same deck cut at 100 µs ran four times at tt, four runs at once, in 138 to 166 s of CPU each: about 86 time points a microsecond at about 18 ms each, so 1.4 to 1.7 CPU-seconds a simulated microsecond. At that rate the tt conversion needs about 3 CPU-hours and ss_cold and ff_hot about as much or more on a loaded machine, and none of the runs reached its end within 2.8 to 3.5 CPU-hours. A ngspice batch run prints nothing until it ends, so how far each run got is not known. The conversions stayed pending then: at that rate they needed a machine that could give three cores for about five hours to the one command.
