=========================
oneslope design review
=========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it, and a second reading of the plan and the specification added findings R12 to R14. Each finding below gives its failing case, its severity, the fix and the test or run that covers it. A run that is not built yet is stated as such, and its item stands in ``signoff/pending``.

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
     - ``logic/tb_counting.sv`` in ``make test`` (trips at 60.00 to 61.00 ring periods in 0.05 steps, M = 128, within 0.02). The transistor conversions at M = 8 from 27 to 37 °C are not run yet.
   * - R2
     - At ss_cold a diode-connected pfet_01v8 mirror input needs 1.0 to 1.1 V, so the window input branch has no room and the ramp follows VREF.
     - serious
     - The mirror input gate is driven from its drain through an nfet source follower, so its Vsd sits near 0.3 V, and the output legs are cascoded.
     - ``window_loop`` and ``window_tb`` print each mirror and cascode margin at every corner, and ``window_vref`` runs at ss_cold.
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
     - ``window_tb`` prints the ramp start at ff_hot with 1.62 and 1.98 V and the switch leakage at 125 °C.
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
     - ``logic/tb_request.sv`` covers a held request. The 0.35 MHz Icarus sequence and the run with VREF at 0 V are not built yet.
   * - R10
     - res_xhigh_po has no temperature coefficient in ngspice, so bias points at the range ends are off by 10 to 20 mV.
     - serious
     - Command benches that feed the model scale each resistor length by R(T)/R(25 °C).
     - Not built yet (pending item ``resistor_tc``).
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
     - The discharge was budgeted for a whole ramp, but a reset pulse can restart a conversion after four ring cycles (2.7 µs at the fastest ring), which leaves a capacitor half charged.
     - serious
     - The discharge must settle to 0.1 mV within 2.7 µs. The switches are 0.42/1 µm in series.
     - Own row ``discharge_settle`` on ``window_tb`` at every corner, -40 and 125 °C, 1.62 and 1.98 V.
   * - R14
     - A host that holds ``start`` until ``done`` starts an unrequested conversion, and its next short request is lost.
     - serious
     - A request is accepted only if the synchronised ``start`` has been low since the previous acceptance.
     - ``logic/tb_request.sv`` in ``make test``.
