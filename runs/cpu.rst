================
Bench CPU times
================

Latest record
=============

The times below are from ``bash .ci/run`` with an empty HOME and ``CI=true`` on a clean clone of commit "Hold each comparator's tail to ground by 3 pF, so that the ripple row holds at every phase", on 8 cores, run as in the record below, with nothing else on the machine except two single ngspice runs at the lowest priority for 12 minutes about half an hour before its end (the comparison below). The run passed (exit 0) in 85.2 minutes of wall time and 557 CPU-minutes (33,262 s user and 181 s system time of ``/usr/bin/time``), far past the 30 minutes and 150 CPU-minutes set for it. Its last lines were SIGNOFF OPEN for oneslope, open only on the inaccuracy and resolution rows of ``signoff/pending``, and SIGNOFF PASS for window_cmp and window_osc_core. The whole IP's spec check took 4,281 s and the window_cmp spec check 667 s.

Against the record below, the ripple bench now runs two whole conversions at M = 2 at a 5 ns step limit (runs/ripple.rst) instead of one ramp with and without ripple, 16.5 minutes against 2.4, and each comparator has a 3 pF tail capacitor. Every other bench took 2.8 to 4.4 times as long in all as in the record below, with the same decks apart from the comparator and the supply deck's zero-amplitude ripple source, which is removed. The capacitor is not the cause: the window_vref deck at tt, sample 1 of this run, simulated side by side at the lowest priority during this run, took 99.3 s of user time with the two tail capacitors in the extracted comparators and 96.7 s without them. The ripple-sweep runs of both designs took the same time (runs/ripple.rst). The machine ran these decks much slower on this day, and the cause was not found. The ripple bench's two runs used about 33 CPU-minutes. Scaled by the other benches' slowdown (about 3.7 times), they would take about 9 CPU-minutes at the record below's speed, against 2.4, which estimates that run at about 154 CPU-minutes, past the 150 set for it. That estimate is not a measurement. Every bench's ``minutes`` is now at least three times its slowest run here.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Total (min)
     - Slowest run (min)
     - Slowest at
     - minutes
   * - oneslope, model
     - 18
     - 218.3
     - 18.62
     - ff_hot
     - 60
   * - oneslope, supply
     - 6
     - 92.9
     - 24.23
     - ff_hot, 125 °C
     - 75
   * - oneslope, conversion
     - 7
     - 81.1
     - 16.06
     - ff_hot, 125 °C
     - 50
   * - oneslope, window_vref
     - 16
     - 38.4
     - 3.29
     - tt, sample 1
     - 10
   * - oneslope, agreement
     - 3
     - 33.6
     - 15.05
     - ff_hot
     - 50
   * - oneslope, window_tb
     - 12
     - 21.8
     - 2.44
     - ff_hot, 125 °C, 1.98 V
     - 8
   * - oneslope, ripple
     - 1
     - 16.5
     - 16.46
     - tt
     - 50
   * - oneslope, current
     - 1
     - 15.6
     - 15.56
     - tt
     - 50
   * - oneslope, flow
     - 1
     - 5.9
     - 5.92
     - one run
     - 25
   * - oneslope, rail_loop, bias_startup, window_loop
     - 18
     - 2.6
     - 0.29
     - ff_hot, -40 °C (rail_loop)
     - 3
   * - window_cmp, cmp_tb
     - 3
     - 17.4
     - 6.30
     - tt
     - 20
   * - window_osc_core, window_loop
     - 6
     - 1.4
     - 0.51
     - tt, -40 °C
     - 2

Each run's time is taken from its run folder, from the first file written to the last, as in the record below.

A second clean-clone run, of commit "State the fastest ring's period of the present ring in the timing notes", which changed only documents, comments and ``minutes`` against the run above, was made in the same way with nothing else on the machine. It passed (exit 0) in 70.5 minutes of wall time and 490 CPU-minutes (29,273 s user and 157 s system time), again far past the 30 minutes and 150 CPU-minutes, and printed the same verdicts and the same inaccuracy and resolution figures (3.51 and 0.213 °C). Each bench that took more than a minute a run had a slowest run of 0.80 to 1.01 times its slowest run above (model 18.71 minutes, supply 21.10, ripple 15.03, conversion 14.77, agreement 13.99, current 12.51, cmp_tb 5.15). The table of the run above omitted the drawn blocks' benches at first, and their ``minutes`` were then 12 for cmp_tb and 1 for window_osc_core's window_loop, under three times their slowest runs above; they are now 20 and 2.

Record before the ripple phase sweep
====================================

The times below are from ``bash .ci/run`` with an empty HOME and ``CI=true`` on a clean clone of commit "Run the drawn blocks' sign-offs beside the whole IP's, and the nominal model die's side runs and the agreement bench's two halves side by side", on 8 cores, with the whole IP's sign-off at ``-j 8`` and the two drawn blocks' sign-offs beside it at ``-j 2`` each. The 128-period conversion at ff_hot of ``runs/conversions.rst`` ran beside it at the lowest priority (``nice 19``), so it took a core only where the run left one idle; its time is not in the figures below. The run passed (exit 0) in 22.4 minutes of wall time and 147.1 CPU-minutes (8,769 s user and 55 s system time of ``/usr/bin/time``), within the 30 minutes and 150 CPU-minutes set for it. Its last lines were SIGNOFF OPEN for oneslope, open only on the inaccuracy and resolution rows of ``signoff/pending``, and SIGNOFF PASS for window_cmp and window_osc_core. The whole IP's spec check took 1,078 s and its faults check caught all three faults in 95 s. Every row printed the same figure as in the run below.

The commit changes only what runs at once (see "Where the time goes" below), not what is simulated, so it can lower the wall time but not the CPU time. Against the run below, the wall time fell from 34.0 to 22.4 minutes: the drawn blocks' sign-offs, which took about 3 minutes before the whole IP's, now run beside it, and the whole IP's spec check took 18.0 minutes against 26.8. The CPU time fell from 208 to 147 minutes, and that fall is not the commit's doing. Single runs of the same decks took from 7 % more wall time (the supply bench, which starts first and now shares the machine with the drawn blocks' sign-offs) to 37 % less (the model bench's mismatch samples, 2.8 to 3.4 minutes against 3.8 to 5.2) than in the run below, with eight or more runs at once in both. The cause was not found. The machine is a virtual one whose speed has changed from day to day before (the 128-period conversion at tt took 112 and 158 CPU-minutes for nearly the same deck and number of time points on two days, ``runs/conversions.rst``), so a run on a slower day can miss the 150 CPU-minutes again. Every bench's ``minutes`` stays at least three times its slowest run here and in the run below.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Total (min)
     - Slowest run (min)
     - Slowest at
     - minutes
   * - oneslope, model
     - 18
     - 59.1
     - 5.17
     - ff_hot
     - 40
   * - oneslope, supply
     - 6
     - 23.5
     - 6.12
     - ff_hot, 125 °C
     - 40
   * - oneslope, conversion
     - 7
     - 20.5
     - 4.50
     - ff_hot, 125 °C
     - 35
   * - oneslope, agreement
     - 3
     - 9.2
     - 4.12
     - ff_hot
     - 35
   * - oneslope, window_vref
     - 16
     - 8.8
     - 0.78
     - tt, sample 1
     - 8
   * - oneslope, window_tb
     - 12
     - 5.3
     - 0.52
     - ff_hot, 125 °C, 1.98 V
     - 8
   * - oneslope, current
     - 1
     - 5.0
     - 5.04
     - tt
     - 50
   * - oneslope, ripple
     - 1
     - 2.4
     - 2.42
     - tt
     - 20
   * - oneslope, flow
     - 1
     - 2.1
     - 2.05
     - one run
     - 25
   * - oneslope, rail_loop, bias_startup, window_loop
     - 18
     - 0.8
     - 0.07
     - ff_hot, -40 °C (rail_loop)
     - 3

Each run's time is taken from its run folder, from the first file written to the last, so it is the wall time of one run on a loaded machine; the model's nominal dies and the agreement bench now run two to seven ngspice processes at once, so their times are shorter than their CPU time. The logic bench took under 0.1 minutes. The window_cmp spec check took 189 s and the window_osc_core one 15 s, both while the whole IP's ran.

Where the time goes, and options measured
=========================================

The runs below were made on copies of the decks of the clean-clone run of commit "Limit the model's ring steps to a fixed share of the expected period, and record three further noise trials", on this machine, one ngspice process a deck, with the sign-off's own ``.spiceinit``. None of the options is adopted: each either saves too little to meet the budget or reads the ring less accurately.

- **A ring run's cost follows the ring's edges, not its step limit.** The model's ring run at tt and 25 °C took 23.9 s of transient time for 13,470 time points and 54,714 Newton iterations, 18.6 s of it in loading the devices. With the step limit at 1/170 of the period instead of 1/340 it took 7,801 time points but 31.7 s of CPU time against 29.9 s, because each larger step needs more iterations. The solver makes no difference (KLU 27.5 s, Sparse 27.8 s).
- **Relative tolerance 1e-3 in the ring runs.** The 24 ring runs of four dies (tt, ss_cold, ff_hot and ff_hot sample 1, six temperatures each) took 14 to 25 s of transient time each, 16.3 s against 23.9 s at tt and 25 °C, and their settled periods moved by -1.55e-4 to +3.7e-5 from the sign-off's own. Against runs at a relative tolerance of 1e-5 and a quarter of the step limit, four of them (ss_cold at -40 and 25 °C, tt at -40 °C, ff_hot at 25 °C) read +2.2e-5 to +6.7e-5 long at the sign-off's 1e-4, and -8.9e-5 to +6.3e-5 at 1e-3: the error's spread over temperature, which the trim does not remove, grows about three times. The saving would be about 20 of the 208 CPU-minutes. At 1e-3 with half the step limit (1/680 of the period) the same four read -3.2e-5 to +1.3e-5 from the reference, but took 24 to 32 s of transient time, 1.6 to 1.8 times as long as at 1/340, which gives back the saving.
- **Relative tolerance 1e-3 in the window runs.** Nine window runs (three dies, -40, 25 and 125 °C) took from 10 % less to 2 % more time, and their ramps moved by +3.3e-5 to +5.0e-4.
- **Device bypass** (``.option bypass=1``) ran the ring at tt and 25 °C in 23.0 s against 29.9 s, but the halves of its last 20 periods differed by 2.2e-2: the settling check rejects it.
- **The whole circuit at ff_hot and 125 °C.** 60 µs of the 128-period conversion deck took 195 s at ff_hot and 125 °C against 78 s at tt and 27 °C: 165 time points a microsecond against 90, 11.6 Newton iterations a time point against 8.2, and 30 % of the steps rejected against 19 %. The ring alone at that corner takes 4.3 iterations a point with 6 % rejected and the window 2.3, so the extra cost is the faster ring's edges and the edges that it drives through the counter, its outputs and their buffers. That is the load the benches must carry.
- **The schedule.** The sign-off starts the runs of its benches in the order of its rows, eight at a time. In the run of the record before this one, the last of them (agreement at ff_hot, 7.1 minutes, a conversion and then the model's ring and window runs one after another) started at 19.7 minutes and ended 3 minutes after every other run. The agreement bench now runs its conversion beside the model's two runs, the model bench runs the nominal dies' rail and sensitivity runs beside their noise runs, and the Makefile runs the two drawn blocks' sign-offs beside the whole IP's. Each of these changes what runs at once, not what is run: the figures of the model bench at tt and of the agreement bench at ff_hot, run both ways, were the same to the last printed digit.

Meeting 150 CPU-minutes would take about 60 fewer, more than a quarter of what the run simulates. The model bench alone takes 92 of them for 18 dies at six temperatures each, which the inaccuracy row's five samples a corner set. Two parts of the run repeat a simulation: the agreement bench's three conversions are the same decks at the same points as three of the conversion bench's seven, and ``make convert`` runs the conversion at tt and 27 °C once more before ``make test`` (together about 16 CPU-minutes), because each bench reads only its own run folder. The model's sensitivity runs on the three nominal dies (about 11 CPU-minutes) serve design review R19 and are not a row's. Every other run is one that a row asks for.

Record before the side-by-side runs
===================================

The times below are from ``bash .ci/run`` with an empty HOME and ``CI=true`` on a clean clone of commit "Limit the model's ring steps to a fixed share of the expected period, and record three further noise trials", on 8 cores, with each sign-off at ``-j 8``. The three 128-period conversions of ``runs/conversions.rst`` were running and were held stopped (SIGSTOP) for the whole run, so nothing else ran on the machine. The run passed (exit 0) in 34.0 minutes of wall time and 208 CPU-minutes (user and system time of ``/usr/bin/time``), still past the 30 minutes and 150 CPU-minutes set for it. Its last lines were SIGNOFF OPEN for oneslope, open only on the inaccuracy and resolution rows of ``signoff/pending``, and SIGNOFF PASS for window_cmp and window_osc_core. The faults check caught all three oneslope faults in 106 s and the window core's one.

Against the run below, the model bench fell from 124.6 to 91.6 minutes. Its ring runs now limit the step to 1/340 of the expected period instead of 4 ns, which coarsens the slow rings and refines the fast ones, and a ring or window run that starts on a false operating point stops at its first time point (doc/failures.rst, 8.10). The worst figures moved by at most 0.002 °C in inaccuracy (3.6933 to 3.6921 °C) and resolution (0.21299 to 0.21252 °C), single dies' inaccuracy by up to 0.043 °C, and the worst model agreement from 0.430 to 0.437 %. Every other row printed the same figure. The model, conversion and supply benches still take two thirds of the CPU time, and the budget is not met. Every bench's ``minutes`` stays at least three times its slowest run here.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Total (min)
     - Slowest run (min)
     - Slowest at
     - minutes
   * - oneslope, model
     - 18
     - 91.6
     - 8.98
     - ff_hot
     - 40
   * - oneslope, conversion
     - 7
     - 28.0
     - 6.38
     - ff_hot, 125 °C
     - 35
   * - oneslope, supply
     - 6
     - 25.1
     - 7.12
     - ff_hot, 125 °C
     - 40
   * - oneslope, agreement
     - 3
     - 14.8
     - 7.13
     - ff_hot
     - 35
   * - oneslope, window_vref
     - 16
     - 10.7
     - 0.76
     - ff_hot, 1.62 V
     - 8
   * - oneslope, window_tb
     - 12
     - 7.7
     - 0.82
     - ff_hot, 125 °C, 1.62 V
     - 8
   * - oneslope, current
     - 1
     - 6.3
     - 6.27
     - tt
     - 50
   * - oneslope, flow
     - 1
     - 2.9
     - 2.86
     - one run
     - 25
   * - oneslope, ripple
     - 1
     - 2.3
     - 2.32
     - tt
     - 20
   * - oneslope, rail_loop, bias_startup, window_loop
     - 18
     - 0.9
     - 0.08
     - tt, -40 °C (rail_loop)
     - 3

Each run's time is taken from its run folder, from the first file written to the last, so it is the wall time of one single-threaded run on a loaded machine. The logic bench took under 0.1 minutes.

Record before the step limit in periods
=======================================

The times below are from ``bash .ci/run`` with an empty HOME and ``CI=true`` on a clean clone of commit "List the missed model rows and the conversions not run again on the new rail", on 8 cores, with each sign-off at ``-j 8`` and nothing else running. ``.ci/run`` now runs ``make convert`` before ``make test``. The whole run took 37.7 minutes of wall time and 230 CPU-minutes (user and system time of ``/usr/bin/time``), past the 30 minutes and 150 CPU-minutes set for it. It ended in SIGNOFF FAIL for oneslope, because the discharge bench read a negative ring period at tt, 125 °C and 1.62 V (doc/failures.rst, 8.5), and every other item failed only where ``signoff/pending`` lists it. window_cmp and window_osc_core ended in SIGNOFF PASS, and the faults check caught all three oneslope faults in 126 s.

The model bench is the first cause of the missed budget: 110 CPU-minutes over its 18 runs, against 35 in the record below, because its ring runs now read 20 settled periods at a 4 ns step limit and a relative tolerance of 1e-4 (design review, R29). The other benches ran 1.2 to 1.5 times slower each than in the record below, with the same number of runs. A second clean-clone run, of commit "Take the discharge bench's ring period from its saved clock, where a delayed measure read a negative period", with nothing else running, passed: exit 0, SIGNOFF OPEN for oneslope with only the inaccuracy and resolution rows open, SIGNOFF PASS for window_cmp and window_osc_core, and the faults check caught all three oneslope faults in 125 s. It took 41.2 minutes of wall time and 259 CPU-minutes, again past the budget. Its slowest runs were model 12.68 minutes (tt, sample 3, 124.6 over 18 runs), supply 8.72, agreement 7.96 and conversion 7.70, so the model bench's ``minutes`` went from 30 to 40, and every bench's ``minutes`` is at least three times its slowest run in either run.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Total (min)
     - Slowest run (min)
     - Slowest at
     - minutes
   * - oneslope, model
     - 18
     - 110.4
     - 11.32
     - tt, sample 3
     - 40
   * - oneslope, conversion
     - 7
     - 27.8
     - 5.76
     - ff_hot, 125 °C
     - 35
   * - oneslope, supply
     - 6
     - 27.1
     - 7.54
     - ff_hot, 125 °C
     - 40
   * - oneslope, agreement
     - 3
     - 14.4
     - 7.36
     - ff_hot
     - 35
   * - oneslope, window_vref
     - 16
     - 11.4
     - 0.78
     - ff_hot, sample 5
     - 8
   * - oneslope, current
     - 1
     - 6.6
     - 6.59
     - tt
     - 50
   * - oneslope, window_tb
     - 12
     - 6.4
     - 0.71
     - ff_hot, 125 °C, 1.98 V
     - 8
   * - oneslope, ripple
     - 1
     - 2.6
     - 2.61
     - tt
     - 20
   * - oneslope, flow
     - 1
     - 2.4
     - 2.42
     - one run
     - 25

Each run's time is taken from its run folder, from the first file written to the last, so it is the wall time of one single-threaded run on a loaded machine. The rail_loop, window_loop, bias_startup and logic benches took under 0.1 minutes a run.

Record before the resistor-fed ring rail
========================================

The times below are from ``bash .ci/run`` with an empty HOME on a clean clone of commit "Run the trim term check's ring and window runs one worker a temperature, without the noise and sensitivity runs", on 8 cores, with each sign-off at ``-j 8``. The three 128-period conversions of ``runs/conversions.rst`` had been started before it and were held stopped (SIGSTOP) for the whole run, so nothing else ran on the machine. The whole run took 18.1 minutes of wall time and 124 CPU-minutes (user and system time of ``/usr/bin/time``), within the 40 minutes and 260 CPU-minutes and the 30 minutes aimed at. Its last lines were SIGNOFF OPEN for oneslope, with only the items of ``signoff/pending`` open (the inaccuracy and resolution rows), and SIGNOFF PASS for window_cmp and window_osc_core. The faults check planted three faults in oneslope and one in window_osc_core, and each was caught.

The oneslope specification check took 14.4 minutes of wall time and its faults check 65 s, down from 9.5 minutes, because the trim term check now makes only the model bench's ring and window runs, one worker a temperature. Every other bench ran as many runs as in the record before, in about half the time each: the same commands ran about twice as fast on this machine as on the day of the records below, so times from different records are not to be compared with each other.

Each run's time is taken from its run folder, from the first file written to the last, so it is the wall time of one single-threaded run on a loaded machine. Every bench's ``minutes`` is at least three times its slowest run here and in the record before.

A later clean-clone run of commit "Record the 128-period conversions at tt, ss_cold and ff_hot, and take a conversion's CPU time from the operating system", which changed the bias-copy noise run of the model bench and the recorded conversions' script, took 17.1 minutes and 116 CPU-minutes with nothing else running, and printed the same verdicts with the faults check at 65 s; its per-bench times were not taken.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Total (min)
     - Slowest run (min)
     - Slowest at
     - minutes
   * - oneslope, model
     - 18
     - 35.4
     - 3.50
     - ss_cold
     - 30
   * - oneslope, supply
     - 6
     - 20.4
     - 4.54
     - ff_hot, 125 °C
     - 40
   * - oneslope, conversion
     - 7
     - 18.7
     - 3.09
     - ff_hot, 125 °C
     - 35
   * - oneslope, window_vref
     - 16
     - 10.8
     - 0.73
     - tt, sample 3
     - 8
   * - oneslope, agreement
     - 3
     - 9.2
     - 3.59
     - ff_hot
     - 35
   * - oneslope, window_tb
     - 12
     - 6.3
     - 0.60
     - ff_hot, 125 °C, 1.62 V
     - 8
   * - oneslope, current
     - 1
     - 5.7
     - 5.75
     - tt
     - 50
   * - oneslope, flow
     - 1
     - 2.4
     - 2.41
     - one run
     - 25
   * - oneslope, ripple
     - 1
     - 2.4
     - 2.36
     - tt
     - 20
   * - oneslope, rail_loop, bias_startup, window_loop
     - 18
     - 0.9
     - 0.08
     - ff_hot, -40 °C (rail_loop)
     - 3
   * - oneslope, logic
     - 1
     - 0.01
     - 0.01
     - one run
     - 2
   * - window_cmp, cmp_tb
     - 3
     - 5.0
     - 1.75
     - ss_cold
     - 12
   * - window_osc_core, window_loop
     - 6
     - 0.2
     - 0.05
     - ff_hot, 125 °C
     - 1

Earlier records
===============

A clean-clone run of commit "Record the latest clean-clone times and the unfinished 128-period conversions", with nothing else running, took 41.2 minutes and 224 CPU-minutes and printed the same verdicts as the first record below; its per-bench times were not taken.

The times below are from ``bash .ci/run`` with an empty HOME on a clean clone of commit "Record the second and third attempts on the model rows, add the trim term check and the circuit fault that bends the ratio's curve, and set up the 128-period conversions", on 8 cores, with each sign-off at ``-j 8``. One other single-threaded simulation ran beside it for the whole run (the 128-period conversion at tt of ``runs/conversions.rst``), so one core of the eight was taken. The whole run took 41.2 minutes of wall time and 214 CPU-minutes (user and system time of ``/usr/bin/time``), within the 260 CPU-minutes but 1.2 minutes past the 40 minutes of wall time and 11 past the 30 aimed at. Its last lines were SIGNOFF OPEN for oneslope, with only the items of ``signoff/pending`` open (the inaccuracy and resolution rows), and SIGNOFF PASS for window_cmp and window_osc_core. The faults check planted three faults in oneslope and one in window_osc_core, and each was caught.

The oneslope specification check took 27.9 minutes of wall time and its faults check 9.5 minutes. Most of the latter is the trim term check of the fault that bends the ratio's curve, which runs the model bench at tt on the nominal die once on a clean copy and once on the faulty one, one after the other (about 4 to 5 minutes each). That check is the first place to cut: it needs only the ring and window runs at the six temperatures, not the noise and sensitivity runs of the nominal die, which would save about a third of it. A clean-clone run of the same commit just before, with three such conversions beside it on three cores, took 55.0 minutes and 256 CPU-minutes and printed the same verdicts.

Each run's time is taken from its run folder, from the first file written to the last, so it is the wall time of one single-threaded run on a loaded machine. Every bench's ``minutes`` is at least three times its slowest run here.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Total (min)
     - Slowest run (min)
     - Slowest at
     - minutes
   * - oneslope, model
     - 18
     - 68.7
     - 5.91
     - ss_cold
     - 30
   * - oneslope, supply
     - 6
     - 37.9
     - 8.72
     - ff_hot, 125 °C
     - 40
   * - oneslope, conversion
     - 7
     - 37.8
     - 6.71
     - ff_hot, 125 °C
     - 35
   * - oneslope, window_vref
     - 16
     - 21.7
     - 1.50
     - tt, sample 3
     - 8
   * - oneslope, agreement
     - 3
     - 18.0
     - 7.14
     - ff_hot
     - 35
   * - oneslope, current
     - 1
     - 11.5
     - 11.5
     - tt
     - 50
   * - oneslope, window_tb
     - 12
     - 11.3
     - 1.03
     - ff_hot, 125 °C, 1.62 V
     - 8
   * - oneslope, flow
     - 1
     - 4.9
     - 4.89
     - one run
     - 25
   * - oneslope, ripple
     - 1
     - 4.2
     - 4.21
     - tt
     - 20
   * - oneslope, rail_loop, bias_startup, window_loop
     - 18
     - 1.3
     - 0.11
     - ss_cold, 125 °C (rail_loop)
     - 3
   * - oneslope, logic
     - 1
     - 0.02
     - 0.02
     - one run
     - 2
   * - window_cmp, cmp_tb
     - 3
     - 6.8
     - 2.42
     - ss_cold
     - 12
   * - window_osc_core, window_loop
     - 6
     - 0.4
     - 0.08
     - tt, -40 °C
     - 1

The times below are from ``bash .ci/run`` with an empty HOME on a clean clone of commit "Name OpenROAD runs as runs, and list matplotlib among the Python packages", on 8 cores, with each sign-off at ``-j 8`` and nothing else running. The whole run took 34.8 minutes of wall time and 236 CPU-minutes (user and system time of ``/usr/bin/time``). The budget with the model, agreement, flow and faults is 40 minutes and 260 CPU-minutes, with 30 minutes of wall time as the aim, which this run misses by 4.8 minutes. Its last lines were SIGNOFF OPEN for oneslope, with only the items of ``signoff/pending`` open (the inaccuracy and resolution rows), and SIGNOFF PASS for window_cmp and window_osc_core. The faults check planted two faults in oneslope and one in window_osc_core, and each was caught.

Each run's time is taken from its run folder, from the first file written to the last, so it is the wall time of one single-threaded run on a loaded machine. Every bench's ``minutes`` is at least three times its slowest run. After this record the conversion bench's went from 25 to 30, the current bench's from 35 to 40 and the flow bench's from 15 to 20.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Total (min)
     - Slowest run (min)
     - Slowest at
     - minutes
   * - oneslope, model
     - 18
     - 67.5
     - 6.51
     - ss_cold
     - 30
   * - oneslope, conversion
     - 7
     - 45.9
     - 8.65
     - ff_hot, 125 °C
     - 30
   * - oneslope, supply
     - 6
     - 37.0
     - 8.40
     - ff_hot, 125 °C
     - 35
   * - oneslope, agreement
     - 3
     - 22.8
     - 9.03
     - ff_hot
     - 30
   * - oneslope, window_vref
     - 16
     - 20.5
     - 1.60
     - tt, sample 2
     - 8
   * - oneslope, window_tb
     - 12
     - 13.9
     - 1.29
     - ff_hot, -40 °C, 1.62 V
     - 8
   * - oneslope, current
     - 1
     - 11.9
     - 11.9
     - tt
     - 40
   * - oneslope, flow
     - 1
     - 6.4
     - 6.41
     - one run
     - 20
   * - oneslope, ripple
     - 1
     - 4.3
     - 4.31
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
     - 0.01
     - 0.01
     - one run
     - 2
   * - window_cmp, cmp_tb
     - 3
     - 6.9
     - 2.43
     - ss_cold
     - 10
   * - window_osc_core, window_loop
     - 6
     - 0.4
     - 0.08
     - ss_cold, -40 °C
     - 1

The model bench, at 3.8 CPU-minutes a run on average, is about twice the 2 CPU-minutes planned for it, and together with the conversion and supply benches it takes two thirds of the CPU time. The oneslope configuration's specification check took 30 minutes of wall time.

A second clean-clone run, of commit "Record the clean-clone times with the model, quote its figures in the datasheet and README, and give three benches three times their slowest run", which changed only documents and ``minutes``, printed the same figures and took 39.0 minutes of wall time and 256 CPU-minutes, just within the budget. Its runs were 10 to 40 % slower than the first run's (supply 49.3 CPU-minutes with 11.4 for its slowest run, model 80.6 with 7.1, window_vref 29.9 with 2.4, cmp_tb 9.8 with 3.4), so the supply bench's ``minutes`` went from 35 to 40 and cmp_tb's from 10 to 12 after it. A third clean-clone run, of commit "Record the second clean-clone run, and give the supply and comparator benches three times its slowest runs", again printed the same figures but took 46.3 minutes of wall time and 290 CPU-minutes, past the budget of 40 minutes and 260 CPU-minutes. Its runs were another 10 to 40 % slower (model 92.4 CPU-minutes with 10.3 for its slowest run, conversion 65.2 with 11.1, supply 54.6 with 12.4, agreement 30.8 with 11.0, current 16.5), so after it the conversion and agreement benches' ``minutes`` went to 35, the current bench's to 50 and the flow bench's to 25. The budget is therefore not shown to hold: the three runs took 34.8, 39.0 and 46.3 minutes, and the model bench, at 3.8 to 5.1 CPU-minutes a run against the 2 planned, is the first place to cut.

The earlier record, from the clean-clone run of commit "Find the VREF bench's operating point by source stepping, and add the logic testbench, reset test, routed flow and logic fault" before the model and agreement benches, took 22.3 minutes of wall time and 132 CPU-minutes, within the 30 minutes and 150 CPU-minutes then set.
