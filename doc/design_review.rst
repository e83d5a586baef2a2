=========================
oneslope design review
=========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it, and a second reading of the plan and the specification added findings R12 to R14. A review of the first landed design added R15 to R20, a second reading of the work that followed it added R21 to R25, a review of the ring's redesign added R26 to R31, and a sweep of the supply ripple's phase added R42. Each finding below gives its failing case, its severity, the fix and the test or run that covers it. A run that is not built yet is stated as such, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Ramps released on a ring edge start at the same phase, so every window counts the same integer and the code moves in 5 °C steps.
     - serious
     - Two capacitors in turn. The trip of one releases the other asynchronously, so the fraction of a ring period carries into the next ramp.
     - ``logic/tb_counting.sv`` in ``make test`` (trips at 60.00 to 61.00 ring periods in 0.05 steps, M = 128, within 0.02). Transistor conversions at M = 8 from 27 to 37 °C in 2 °C steps (``make steps``, runs/steps.rst): the code rises by 2 or 3 at every step.
   * - R2
     - At ss_cold a diode-connected pfet_01v8 mirror input needs 1.0 to 1.1 V, so the window input branch has no room and the ramp follows VREF.
     - serious
     - The mirror input gate is driven from its drain through an nfet source follower, so its Vsd sits near 0.3 V, and the output legs are cascoded.
     - ``window_loop`` prints each mirror and cascode Vsd at every corner, ``benches/window_headroom.spice`` prints their saturation margins on the schematic, and ``window_vref`` runs at ss_cold.
   * - R3
     - A pfet_01v8 pair loses its tail at ss_cold, and an lvt pair cannot reach the follower gate at ff_hot.
     - serious
     - The OTA pair is a wide pfet_01v8 in weak inversion and the follower sits in its own p-well tied to its source. The comparator pair is pfet_01v8_lvt with its wells at vdd.
     - ``window_loop`` prints the OTA tail and output margins, and ``cmp_tb`` prints the comparator tail margin and the delay at 1.62 and 1.98 V.
   * - R4
     - A pfet_01v8 rail follower has 20 to 130 mV left at ss_cold, and at ff_hot the rail follows the supply.
     - serious
     - A pfet_01v8_lvt input in a folded follower, with the pass gate taken from the folded node.
     - ``ring_tb`` prints the rail, the folded node and the supply slopes at every corner, and ``rail_loop`` the phase margin.
   * - R5
     - Four ring cycles at ff_hot do not discharge a capacitor through two long switches, and the residue follows the supply.
     - serious
     - Each capacitor stays in reset for a whole ramp of the other, and the switches settle within four cycles anyway (R13).
     - ``window_tb`` prints the ramp start at ff_hot with 1.62 and 1.98 V, and ``benches/window_headroom.spice`` the switch and cascode leakage into a held ramp at 125 °C (6.8 and 5.6 pA at tt).
   * - R6
     - A fixed 120 µs transient ends before ``done`` at ss, so no code is formed.
     - serious
     - The conversion stops when ``done`` rises, with a ceiling from the slowest corner's power-up and three of its longest ramps.
     - ``conversion`` prints ``conversion_us`` at every corner. A run that ends before ``done`` prints no code and fails.
   * - R7
     - The model sweep and a gate-level window break the CI time.
     - serious
     - The current bench adds one ramp of the analog blocks to 20 cycles of the gate-level logic, and every bench carries a measured ``minutes``.
     - ``runs/cpu.rst`` records each bench's CPU time from the sign-off report.
   * - R8
     - The plan allowed 25 to 28 mV of offset and threshold difference, more than the 1 % VREF budget.
     - serious
     - The VREF error d is held below 15 mV, with the upper threshold at most 2 mV and pairs sized for about 2 mV sigma.
     - ``window_vref`` at 5 mismatch samples of each corner prints each draw's OTA offset and comparator trip beside ``change_pct``.
   * - R9
     - A short start pulse falls between slow ring edges and is lost, and a missing VREF stops the ring.
     - serious
     - ``start`` is a level request held at least 10 µs, the 4095-edge guard covers a comparator that never trips, and the host times out on ``done``.
     - ``logic/tb_request.sv`` covers a held request. ``benches/logic_tb.sv`` (logic bench) runs R9's sequence at 0.25 MHz, the slowest ring with the coefficient restored: a 50 ns start, ``done`` read 1 µs after a request, ``sel`` changed and ``rst_n`` asserted in a conversion. ``make vref-zero`` converts at ss_cold with VREF at 0 V (runs/vref_zero.rst), and the datasheet gives the host time-out.
   * - R10
     - res_xhigh_po has no temperature coefficient in ngspice, so bias points at the range ends are off by 10 to 20 mV.
     - serious
     - Command benches that feed the model scale each resistor length by R(T)/R(25 °C).
     - ``tests/test_tempco.py`` in ``make test``: the kit holds the body flat in ngspice, a scaled resistor follows the coefficient over temperature, and schematic, extracted and sign-off netlists are scaled. Every command bench of the sign-off that simulates the analog blocks scales its netlist (``oneslope/tempco.py``, through ``benches/scaled.py`` or its own script); what the restored coefficient moved is in runs/tempco.rst.
   * - R11
     - About 65 flip-flops on the ring clock take four times the logic's share, and a 1.25 MHz ring is 5/4 of the 1 MHz ripple.
     - minor
     - Ring at 0.7 MHz at tt, logic share 1.3 µA, design target 8 µA.
     - ``current`` prints the analog and logic shares, each from its own supply source.
   * - R12
     - ``code_error`` compares the code with edges counted between the same release and trip, so a ramp that starts high or trips early passes.
     - serious
     - The conversion post step also checks every ramp: start within 5 mV of ground, trip within 15 mV of VREF, and each later ramp released within 50 ns of the previous trip.
     - Own rows ``ramp_start``, ``ramp_trip`` and ``ramp_gap`` (with typical twins) in ``signoff/oneslope.toml``.
   * - R13
     - The discharge was budgeted for a whole ramp, but a reset pulse can restart a conversion after four ring cycles (1.85 µs at the fastest ring, at ff_hot and 125 °C, ``runs/conversions.rst``), which leaves a capacitor half charged.
     - serious
     - The discharge must settle to 0.1 mV within four ring periods at the same corner, temperature and supply (R16). The switches are 0.42/1 µm in series.
     - Own row ``discharge_settle`` on ``window_tb`` at every corner, -40 and 125 °C, 1.62 and 1.98 V.
   * - R14
     - A host that holds ``start`` until ``done`` starts an unrequested conversion, and its next short request is lost.
     - serious
     - A request is accepted only if the synchronised ``start`` has been low since the previous acceptance.
     - ``logic/tb_request.sv`` in ``make test``.
   * - R15
     - On a clean clone on 8 cores the supply bench at ff_hot and 125 °C did not finish within its 15 minutes, and the whole sign-off took 26 minutes and 120 CPU-minutes.
     - serious
     - Each supply point is a separate single-threaded ngspice run that stops at its comparator's trip, the sign-off runs on every core, the two current shares run side by side, and every bench's ``minutes`` is at least three times its slowest run measured with all benches running at once.
     - ``runs/cpu.rst``, measured on a clean clone with an empty HOME.
   * - R16
     - The figures at -40 and 125 °C came from flat resistors, and ``discharge_settle`` was held to four cycles of the flat-resistor ring.
     - serious
     - ``oneslope/tempco.py`` scales every res_xhigh_po body length in a bench's copy of the netlist, and every bench runs through it. The discharge is counted in periods of the ring at the same corner, temperature and supply.
     - ``tests/test_tempco.py`` (one resistor at -40, 27 and 125 °C within 0.1 % of the kit's formula) and own row ``discharge_settle`` (``window_tb.settle_cycles`` at most 4).
   * - R17
     - The comparator pair leaves triode at each ramp start and draws a fixed charge, which lengthens the ramp by a share that falls with VREF, so ``vref_ramp_change`` is missed at ff_hot.
     - serious
     - The comparator pair is a quarter of its former area (6/4 µm), so it draws about a quarter of the charge (runs/attempts.rst, attempt 3).
     - ``window_vref`` at five seeds of every corner (0.70 % at worst), and own row ``vref_ramp_change_low_supply`` at ff, 125 °C and 1.62 V.
   * - R18
     - Both resistors used w = 1, which the kit neither draws nor characterises, and the ramp capacitors were single 49 µm MIMs, which its generator refuses.
     - serious
     - R_b and R_w use the same 1.41 µm unit of l = 71.7 µm, which keeps the 106 kΩ of the old unit, and each ramp capacitor is four 24.5 µm units in a 2 x 4 array, a and b alternating.
     - LVS of the drawn window core, and every row rerun after the resize.
   * - R19
     - The ring rail is VREF plus a source-gate voltage, so the code follows VREF through the ring (about 0.2 °C a millivolt at 27 °C) although the window does not.
     - minor
     - The model measures the code's VREF and supply sensitivities on the nominal die of each corner, and the datasheet states them.
     - The model bench prints ``vref_c_per_mv`` and ``supply_c_per_v`` at 25 °C (-0.35 °C a millivolt at tt).
   * - R20
     - The supply bench converts a ratio change to degrees as if the ratio were proportional to absolute temperature, which is about 1.3 times pessimistic at 27 °C.
     - minor
     - The bench is kept as it is, because it errs safe. The model converts with the ratio's slope at each corner, and the datasheet gives both figures.
     - The model bench prints ``slope_per_k`` at each corner and sample.
   * - R21
     - The ideal ``rw_kelvin`` resistor inside the window block and the ``@m`` device probes of ``window_tb`` and ``window_loop`` do not survive extraction.
     - serious
     - The resistor top and the OTA sense input are separate ports of ``window_osc_core``, tied by the ``window_osc`` wrapper, and the loop bench opens the loop there. Benches take their figures from node voltages and source currents. The device probes moved to ``benches/window_headroom.spice``, which runs on the schematic only.
     - ``window_loop`` and ``window_tb`` on the extracted core.
   * - R22
     - A scaling tested only on the schematic's resistor would skip the ``res_xhigh_po_1p41`` that Magic extracts, and the corner coefficients differ with rs.
     - serious
     - The resize came first. The scaling reads both forms, takes rs from the corner's include and fails when it finds fewer resistors than the listed cells hold.
     - ``tests/test_tempco.py`` on the extracted form and on a netlist written by ``signoff extract``.
   * - R23
     - pfet followers ahead of the pfet comparator pair leave its tail about 1.91 V to find at ss_cold, 1.62 V and -40 °C.
     - serious
     - No followers were added, because the smaller pair met the VREF row alone.
     - ``cmp_tb`` prints the tail margin at ss_cold, 1.62 V and -40 °C (0.34 V with the smaller pair).
   * - R24
     - 180 CPU-minutes for this work would leave too little of 260 for the model, agreement and faults that follow.
     - serious
     - The sign-off was held to 150 CPU-minutes and 30 minutes of wall time on 8 cores before the model (132 and 22.3 measured). With the model, agreement, flow and faults three clean-clone runs took 236, 256 and 290 CPU-minutes and 34.8, 39.0 and 46.3 minutes, and with the model fault built the latest took 214 CPU-minutes and 41.2 minutes with one core taken by another run, so the 260 CPU-minutes held but the 40 minutes of wall time were missed by 1.2 minutes. The model run takes 3.8 to 5.9 CPU-minutes there, not 2, and the model fault's check added two model runs in series (about 9.5 minutes of wall time). With that check cut to the ring and window runs, one worker a temperature, a clean-clone run with nothing else running took 124 CPU-minutes and 18.1 minutes, its faults check 65 s, on a day when the same commands ran about twice as fast as in the runs before; closed. With the ring redesign's 20-period settled readings the runs grew to 208 CPU-minutes and 34.0 minutes; with the drawn blocks' sign-offs and the longest benches' independent runs side by side, the latest clean-clone run took 147 CPU-minutes and 22.4 minutes, on a day when single runs went 7 % slower to 37 % faster than in the run before (runs/cpu.rst).
     - ``runs/cpu.rst`` from a clean clone, after each of the two steps.
   * - R25
     - With the coefficient restored, the ss_cold ramp at -40 °C is about 79 µs, past the slots of ``window_vref`` and the stop of ``window_tb``, and the slowest ring is near 0.28 MHz.
     - serious
     - Every slot is 110 µs, 1.3 times the longest ramp (84 µs at ss, -40 °C, res and cap high, with the coefficient and the extracted core), and the conversion ceiling is 330 µs.
     - ``window_vref`` and ``window_tb`` at ss_cold and -40 °C on the scaled netlist, and the crossing runs in ``runs/crossings.rst``.
   * - R26
     - With its own best term each nominal die of the first model sign-off still erred by 1.43 (tt), 3.61 (ss_cold) and 1.15 °C (ff_hot), and tt sample 5 read 1.64 °C from inside a ±1.8e-4 /K band of wanted terms, so a band on the wanted term alone does not hold the 2.0 °C row. Averaging 16 trim conversions only halves flicker noise.
     - serious
     - The inaccuracy budget is split into the wanted term within ±1.1e-4 /K, each die's own-term error within 0.5 °C, spline and tolerance 0.25 °C and trim noise 0.35 °C. Candidates are judged by each die's error at the fixed term.
     - The model bench prints ``curvature_fit``, ``error_fixed_term_c`` and ``error_own_term_c`` for every die, in its curve runs too. ``runs/attempts.rst`` records them for each ring attempt at the three corners with five samples.
   * - R27
     - The rail bows 1.1 to 1.5 % below its chord at 55 °C, so a period proportional to it wants 3.6e-4 to 5.8e-4 /K by corner, a spread of 1.7e-4 /K before the ring adds anything.
     - serious
     - The rail is part of the redesign and its curvature spread gets its own share (±0.4e-4 /K).
     - The model's ring runs print ``rail_mv`` at each model temperature. ``runs/attempts.rst`` records the rail's bow at every corner.
   * - R28
     - The noise runs held the bias and a typed-in copy of the ring's input diode, so the ring's own nfet diode, larger than the bias core's largest source at 10 Hz, was missing from the estimate.
     - serious
     - The noise runs hold the bias, the rail, the ring's own bias network and one ring stage, and read the stage's timing current in its pull-up and pull-down halves, each weighted by its share of the period.
     - The model bench prints ``stage_pull_up_na``, ``stage_pull_down_na`` and the largest sources as ``noise_share_*``, which name the ring's diodes and feed.
   * - R29
     - The model's ring runs read ten periods after a fixed 12 µs and checked nothing. A trial ring read a 62 ns period, and another's charge per period jumped 2.5 % between temperatures.
     - serious
     - Each ring run reads its last 20 periods from the waveform and fails unless the halves agree within 1e-4 and every period lies within 1 % of the mean. A run that misses is repeated twice, each time 1.5 times longer at half the step limit (1/340, 1/680 and 1/1360 of the expected period), because a ring's periods can scatter with the step as well as drift. The runs use a relative tolerance of 1e-4, because at the default tolerance the halves of a settled ring differed by more than 1e-4 (doc/failures.rst, 8.6). Each ring run prints its settling time.
     - ``tests/test_periods.py``: a ring whose period drifts by 1.5e-3 and a ring with one stray period fail, a settled ring gives its period.
   * - R30
     - The resolution row has no samples, so the ff_hot nominal die gates it, whose ratio slopes 0.118 a kelvin above 85 °C. A steeper ratio gains at most 1.1 times there.
     - serious
     - The bias noise itself is cut at the ff_hot nominal die.
     - The model bench at ff_hot prints ``resolution_c``.
   * - R31
     - ``meas tran ... when ... td=`` returned a crossing before its delay in two of 24 ring runs, which read periods 3.6 and 7.3 % long and made the 22.05 °C of ff_hot sample 1.
     - serious
     - Every period and ramp of the model comes from the waveform's crossings through ``oneslope/periods.py``. The plain decks and the current bench that keep a ``td`` measure fail when its crossing lies before the delay. The recorded attempts' figures were recomputed.
     - The tests of R29, the ring runs' printed settling, and ``runs/attempts.rst``.
   * - R42
     - One ramp at one ripple phase missed the worst phase, which shifted a whole conversion at M = 2 by 0.394 °C.
     - serious
     - Phase sweep; 3 pF on each comparator's tail.
     - ``make ripple-sweep`` (runs/ripple.rst); CI runs its worst delay.
