===========================
Attempts on missed rows
===========================

Each attempt below names the design state (commit subject), the command that was run and the figure that it printed. All figures are from the schematic with estimated wire loads.

1. ripple_shift
===============

The limit is 0.3 °C at tt under a 100 mV peak-to-peak, 1 MHz square ripple with 2 ns edges. Attempts 1 to 3 were judged by the earlier ripple bench, one ramp at a single phase of the ripple, with ``signoff sim signoff/oneslope.toml ripple --corner tt``. Attempt 4 is judged by the phase sweep of whole conversions at M = 2, with the resistor coefficient restored and the window core and comparators extracted, ``make ripple-sweep`` (runs/ripple.rst), which read 0.394 °C at its worst delay on the design before attempt 4.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design state
     - shift_c
     - Reading
   * - 1
     - Cascoded bias copies and rail start-up, comparator pair wells at vdd
     - 5.76 °C
     - The ring period moved 0.02 %. Comparator a tripped 1 µs early and again at the true trip, because the supply steps couple into the ramp through the pair's gate-to-well capacitance.
   * - 2
     - Comparator pair wells on the tail
     - 1.93 °C
     - The ring period moves 0.03 % (0.09 °C). The ramp ends 0.32 µs early (0.61 %), which is about 3 mV of early trip at the ramp slope.

   * - 3
     - Comparator bias gate decoupled to vdd by 0.8 pF
     - 0.021 °C
     - The comparator's bias gate lagged each supply edge, so its tail and second-stage currents jumped near the trip. Met at that one phase.
   * - 4
     - Hold each comparator's tail to ground by 3 pF, so that the ripple row holds at every phase
     - 0.166 °C at the worst of 32 delays
     - An edge shortly before a trip kicked the bare tail, and the pair passed the kick to stage1 ahead of its load mirror. The comparator bench's ripple run moves the trip by 11 to 17 ns, against 45 to 67 ns before. The capacitor moves only the window ramp part of the ratio, and the worst inaccuracy goes from 3.69 to 3.51 °C (runs/ripple.rst). Met at every delay swept.

The row is met from attempt 4 on.

2. vref_ramp_change
===================

The limit is 1 % from 0.45 to 0.55 V, with 5 mismatch samples at each corner. The run is ``signoff sim signoff/oneslope.toml window_vref --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design state
     - change_pct
     - Reading
   * - 1
     - Comparator pair wells at vdd
     - at most 0.20 % over 15 samples, 0.39 % after the window power-up change
     - Met at every corner, but the same comparator moved the ramp 0.4 to 0.8 % over the supply at 125 °C.
   * - 2
     - Comparator pair wells on the tail
     - tt 0.19 to 0.53 %, ff_hot 0.98 to 1.33 %
     - The pair enters triode while the ramp is below about 0.2 V, so it draws a fixed charge at the start of every ramp (up to 306 fF equivalent at ff_hot and 125 °C). That charge lengthens the ramp by a share inversely proportional to VREF.
   * - 3
     - Comparator pair of a quarter of the area (pfet_01v8_lvt 6/4 µm from 12/8 µm), resistor coefficient restored, window core extracted
     - tt 0.07 to 0.63 %, ss_cold 0.00 to 0.57 %, ff_hot 0.00 to 0.70 %
     - The pair still leaves triode at each ramp start, but the charge that it gives up falls with its area. The input capacitance that ``cmp_tb`` reads at ff_hot fell from 322 to 85 fF (about 145 to 38 fC a ramp). Met at every corner and sample.

After the bias-gate capacitor of ripple attempt 3 the design of attempt 2 gives 0.88 to 1.39 % at ff_hot. Four changes to keep the pair saturated at the ramp start were tried in the comparator bench and not kept (doc/failures.rst, 4.10), so they are not counted as attempts on this row. For attempt 3 a 3/8 µm pair (0.13 to 0.69 % at ff_hot, tail margin 0.27 V, hysteresis up to 4.7 mV) and a 6/4 µm pair with 8/8 µm loads (up to 0.63 %) were also run and not kept. The run is ``signoff sim signoff/oneslope.toml window_vref --corner CORNER`` with its five samples. The same pair gives 0.24 % at the crossing ff, 125 °C, 1.62 V (``runs/crossings.rst``), which is now an own row.

The row is met from attempt 3 on. The smaller pair keeps the tail margin (0.34 V at ss_cold, 1.62 V, -40 °C), shortens the delay at ss_cold to 114 and 139 ns at 1.62 and 1.98 V, and leaves the upper threshold 1.0 to 1.2 mV below VREF. Its trip sigma over 10 seeds at tt is 2.9 mV, which the nfet load sets more than the pair.

3. supply_error
===============

The limit is 1.5 °C over 1.62 to 1.98 V at every corner, at -40 and 125 °C. The run is ``signoff sim signoff/oneslope.toml supply --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design state
     - error_c
     - Reading
   * - 1
     - First whole circuit
     - tt: 14.8 °C at -40 °C, 2.3 °C at 125 °C
     - The ring and window had not settled when the ramp was released 30 µs after power-up.
   * - 2
     - Rail start-up, window power-up aid, cascoded bias copies
     - tt: 0.23 °C at -40 °C, 2.5 °C at 125 °C
     - The comparator's input capacitance followed the supply at 125 °C.
   * - 3
     - Comparator pair wells on the tail
     - tt 0.30 and 0.18 °C, ss_cold 0.26 and 0.14 °C, ff_hot 0.28 and 0.13 °C (at -40 and 125 °C)
     - Met at every corner, also against the 0.5 °C stretch row.

4. inaccuracy
=============

The limit is ±2.0 °C from -40 to 125 °C after a trim at 25 and 85 °C with one fixed second-order term, at every corner and each of five mismatch samples. The model bench (``benches/model.py``) takes the ring period and the window ramp at -40, -5, 25, 55, 85 and 125 °C with the resistor coefficient restored, forms the code at M = 128 and applies the trim with the term from the typical corner's nominal die (7.264e-4 /K, ``make curvature``). The run is ``signoff sim signoff/oneslope.toml model`` (all corners and samples, ``-j 6``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design state
     - inaccuracy_c
     - Reading
   * - 1
     - Design of commit "Find the VREF bench's operating point by source stepping, and add the logic testbench, reset test, routed flow and logic fault", with the model bench added
     - tt 1.18 to 1.77 °C, ss_cold 4.22 to 5.42 °C, ff_hot 4.00 to 22.1 °C (nominal dies 1.45, 5.27 and 7.32 °C), from ``make test`` on a clean clone of commit "Name OpenROAD runs as runs, and list matplotlib among the Python packages". The first run on the model's commit read 1.05 to 1.56, 4.34 to 5.42 and 4.08 to 21.8 °C; its decks differed only in line order, so single samples move by up to 0.3 °C with the model's default tolerance.
     - The ratio's curvature differs by corner: the term that each nominal die would want is 7.3e-4 /K at tt, 3.5e-4 /K at ss_cold and 1.47e-3 /K at ff_hot, so the typical term leaves several degrees at the other corners. Even with its own term the ss_cold curve keeps 2.7 °C of third-order error, because the ratio over absolute temperature rises by 24 % from -40 to 125 °C there (12 % at tt). At ff_hot the ratio flattens above 85 °C (0.06 a kelvin against 0.12 below), most in sample 1, whose ring is 14 % slower than the nominal die's at both ends. Every mismatch sample's ring is slower than its nominal die's (6 to 26 % at tt and 25 °C), while the ramps scatter within 4 % on both sides, which points at the ring's starving devices for the next attempt. The ring's rail is VREF plus a pfet source-gate voltage, which falls with temperature at a rate that differs by corner, and the model measured the ring's frequency to fall by 1.3 % for each 10 mV of rail at tt (``ring_rail_sensitivity_per_v``), so the rail's drift alone bends the ratio by an amount that depends on the corner. A rail held flat over temperature is the next circuit to try. Missed.
   * - 2
     - Trial on a copy, not adopted: the ring stage's switches ``xup`` and ``xdown`` at l = 1 instead of 0.5 (w = 0.42), for less off-state leakage at the timing nodes
     - tt 1.20 to 2.57 °C, ss_cold 3.16 to 5.70 °C, ff_hot 1.50 to 4.11 °C (nominal ff_hot 3.92 °C), worst 5.70 °C at ss_cold sample 2, with the present term (``signoff sim signoff/oneslope.toml model -j 3`` on the copy)
     - Before this attempt, ring-only sweeps on copies (the model bench's ring, bias-copy and rail decks at its six temperatures, with the nominal dies' ramps) showed that attempt 1's suspect is not the cause: the rail stays within 35 mV over -40 to 125 °C at every corner. What moves is the charge that the ring's bias current delivers in one period (period times current): from -40 to 125 °C it rises by 9 % at tt, 3 % at ss_cold and 19 % at ff_hot, so the ring's delay is not the plain C·V/I that a PTAT ratio needs. Its rise, and so the ratio's curvature, is largest where the off switches leak most (ff, 125 °C). Longer switches leak less: the term that the ff_hot nominal die wants fell from 1.47e-3 to 1.05e-3 /K, and its sample 1 from 22.1 to 3.9 °C. The worst die is now at ss_cold, whose samples want terms from -7e-5 to 3.5e-4 /K, against 5.8e-4 to 7.1e-4 /K at tt. In the ring-only sweep of this copy at tt the charge per period moved by up to 2.5 % from one temperature to the next, where the committed ring's moves smoothly, so its period read over ten periods after 12 µs is less settled. Missed.
   * - 3
     - Trial on a copy, not adopted: attempt 2's switches, the five timing capacitors at twice the area (MIM 3.07 × 3.07 µm), so that the switches' gate and junction charge is a smaller share of each node, and the bias and rail changes of resolution attempt 3; the fixed term taken again from this copy's tt nominal die (3.843e-4 /K)
     - tt 1.98 to 3.06 °C on four samples, and 147.7 °C on sample 1; ss_cold 4.34 to 5.28 °C; ff_hot 3.87 to 5.33 °C (``signoff sim signoff/oneslope.toml model -j 4`` on the copy). Resolution on the nominal dies: tt 0.094, ss_cold 0.069, ff_hot 0.128 °C
     - The terms that the dies want now span -2e-4 to 8e-4 /K (2e-4 to 1.5e-3 /K before), but the tt nominal die keeps 3.07 °C even with its own term, so its curve has a larger third-order part than the committed ring's; this ring is also slower (403 kHz at tt and 25 °C, against 720 kHz). At tt sample 1 and 25 °C the model read a 62 ns period, which is not a five-stage ring's; that run was not examined further. The rail loop's phase margin fell to 13.8 ° at tt and 125 °C (``rail_loop`` on the copy, limit 45 °); which of the changes caused it was not isolated. The change was not adopted, because it misses the row by more than attempt 2 at the worst die, leaves a ring start that the bench does not always meet, and breaks the rail loop. Missed.

After three attempts the row stays missed and pending. The committed design's figure is 22.1 °C (attempt 1); the best trial, attempt 2, reached 5.70 °C.

The three attempts above were judged with ring periods from a delayed ``meas``, which can misread (doc/failures.rst, 8.5 and 8.6). Attempts 1 and 2 were run again with the model bench's curve runs, which take every period from the waveform with the settling check, at every corner with five samples (``ONESLOPE_MODEL_RUNS=curve signoff sim signoff/oneslope.toml model -j 1``, on the committed design and on a copy with attempt 2's switches), and read at the same fixed term of 7.264e-4 /K with ``benches/common_term.py``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Recorded
     - Recomputed
     - What moved
   * - 1
     - tt 1.18 to 1.77 °C, ss_cold 4.22 to 5.42 °C, ff_hot 4.00 to 22.1 °C
     - tt 0.82 to 2.02 °C, ss_cold 4.14 to 5.02 °C, ff_hot 4.36 to 8.94 °C (sample 3 printed no figure, because its ring at 85 °C missed the settling check, 1.05e-4 between halves, before the finer retries were added)
     - ff_hot sample 1 fell from 22.1 to 8.18 °C, so its figure was the misreading. The worst die is now ff_hot sample 2 at 8.94 °C. The tt nominal die rose from 1.45 to 1.85 °C, because its ratio at 55 °C had read 0.09 % low.
   * - 2
     - tt 1.20 to 2.57 °C, ss_cold 3.16 to 5.70 °C, ff_hot 1.50 to 4.11 °C
     - tt 1.52 to 2.65 °C, ss_cold 3.00 to 5.81 °C, ff_hot 1.86 to 4.24 °C
     - ff_hot sample 1 reads 3.74 °C. Its fall from 22.1 °C was mostly the misreading, and from the recomputed 8.18 °C of attempt 1 the longer switches gain 4.4 °C there. The worst die stays ss_cold sample 2.

Attempt 3 was not run again, because its copy was not kept. Its 147.7 °C at tt sample 1 came from a 62 ns period, which looks like the false operating point of doc/failures.rst, 8.7.
 What would meet the row is a ring whose delay per stage is set by a linear capacitor and a threshold that does not move with temperature, rather than by the switching points of its own transistors; that is a new ring, not a size change.

5. resolution
=============

The limit is 0.1 °C rms at M = 128. The model bench adds the quantization of one count (1/√12 over the code's slope) to a noise estimate from ``.noise`` at the corner's temperature: the relative noise of the ring's bias current (input-referred at a copy of the ring's input diode) and of its rail (times the ring's measured rail sensitivity), and of the window current (noise across R_w over its voltage), with 4kT/R of R_b and R_w added by hand, each averaged over the conversion's 128 ramps from 1 Hz up. It is an estimate, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design state
     - resolution_c
     - Reading
   * - 1
     - As attempt 1 of inaccuracy
     - Row, nominal dies: tt 0.187 °C, ss_cold 0.120 °C, ff_hot 0.335 °C (both runs). Mismatch samples, printed beside, in the clean-clone run: tt 0.14 to 0.17 °C, ss_cold 0.10 to 0.32 °C, ff_hot 0.28 to 17.5 °C
     - The flicker noise of the PTAT bias current dominates: at 25 °C on the tt nominal die its relative density is 2.9e-4 at 1 Hz and 1.7e-5 at 1 kHz, 7.0e-4 rms over a 7 ms conversion, against 1.8e-4 from the rail and 3e-5 from the window current. Its largest sources are the flicker noise of the bias core's diode ``xmn1`` and of the ring's output copy ``xmo1``; the rail's own noise comes mostly from its sink diode. The quantization is 0.015 °C. At ff_hot the ratio's slope at 125 °C falls to 0.004 a kelvin in sample 1, which turns any noise into degrees. Missed.
   * - 2
     - Trial on a copy, not adopted: the fifteen nfet mirror units of the PTAT bias core and its copies (``xmn1``, ``xmn2a`` to ``xmn2h``, ``xmo1`` to ``xmo5``, ``xmsb``) at w = 8, l = 4 instead of w = 4, l = 2, and the half copy ``xmnp`` at w = 4, l = 4, so each keeps its W/L with four times the gate area
     - Row, nominal dies: tt 0.113 °C, ss_cold 0.072 °C, ff_hot 0.201 °C (``signoff sim signoff/oneslope.toml model --samples 0`` on the copy)
     - The bias core's flicker halves as expected and the figure falls by 40 % at every corner, but tt and ff_hot still miss, where the rail's noise and, at ff_hot, the lower slope remain. The ring runs 2 % faster at tt and the ratio's curvature moves, so the fixed trim term would have to be taken again (inaccuracy at tt read 2.93 °C with the present term). The change was not adopted, because it leaves the row missed and moves every other figure. Missed.
   * - 3
     - Trial on a copy, not adopted: attempt 2's nfet units, the pfet mirror pair ``xmp1`` and ``xmp2`` at w = 4, l = 16 (from w = 2, l = 8), with ``xmp3`` and ``xmsa`` scaled alike, and the ring rail's sink diode and sinks (``xdiode``, ``xsink_a`` to ``xsink_c``) at w = 4, l = 8 (from w = 2, l = 4), each at its W/L with four times the gate area
     - Row, nominal dies: tt 0.106 °C, ss_cold 0.070 °C, ff_hot 0.173 °C (``signoff sim signoff/oneslope.toml model --corner CORNER --samples 0`` on the copy)
     - The pfet mirror and the rail's sinks were the next flicker sources after attempt 2. The figure falls by a further 6 % at tt and 14 % at ff_hot, and tt misses by 6 %. With the ring of inaccuracy attempt 3 on top, the same copy read tt 0.094, ss_cold 0.069 and ff_hot 0.128 °C, so only ff_hot missed, where the ratio's slope at 125 °C is lowest; but that copy's rail loop kept only 13.8 ° of phase margin at tt and 125 °C, and its inaccuracy was worse than attempt 2's. Not adopted, for the rail loop and because the row stays missed at ff_hot. Missed.

After three attempts the row stays missed and pending with the committed design's 0.335 °C at ff_hot; the best trial reached 0.128 °C.

These resolution figures came from the earlier noise estimate, which held a typed-in copy of the ring's input diode and none of the ring's own devices. The estimate now holds the ring's bias network and one stage (design review, R28), and at tt it read 0.239 °C for the committed design, against 0.187 °C before.

6. inaccuracy, ring redesign
============================

The attempts below count from 1 again, for the redesign of the ring, its rail and its bias. Every figure is from the model bench's curve runs, which take periods from the waveforms with the settling check (``ONESLOPE_MODEL_RUNS=curve signoff sim signoff/oneslope.toml model --corner CORNER``), read with ``benches/common_term.py`` at the term named. The ring's own currents, measured first, are in ``runs/ring.rst``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design state
     - Figures
     - Reading
   * - 1
     - Trial on a copy, not adopted: a new ring whose stages steer strong-inversion copies (pfet l = 16, nfet l = 15) between a 29.6 fF MIM timing node and a dump, with two-inverter trip detectors on a supply limited to eight bias units, on the bias and rail of the committed design
     - Nominal dies want -3.1e-4 /K (tt) and -5.1e-4 /K (ff_hot), with own-term errors of 1.75 and 2.18 °C and 6.5 and 7.9 °C at the term of 7.264e-4 /K. Its periods missed the settling check at tt and 85 °C (halves 1.23e-4 apart) and at ff_hot and -5 °C (1.05e-4), and on the resistor-fed rail still by 2.7e-4 to 3.6e-4 after the retries at 2 and 1 ns. ss_cold and the samples were not run.
     - The steering removed the off-switch leakage and the channel-charge dump, and the gate and junction share of each node fell to 7 %. The pull-up and pull-down currents still differed (181 and 209 nA at tt and 25 °C), so the trip points did not cancel, and the detectors' current-limited supply made the period wander. Its 1.7 µA of steered current cut the rail loop's gain to 24 dB at tt and 125 °C, and no operating point was found at ss_cold (doc/failures.rst, 8.8). Missed.
   * - 2
     - Trial on a copy: the committed ring on a ring rail whose input device carries (rail − Vgs)/R from a 12-segment res_xhigh_po string into a weak-inversion diode, instead of a copy of the PTAT current
     - At a common term of -8.844e-4 /K: tt 1.76 to 3.03 °C, ss_cold 2.14 to 2.79 °C, ff_hot 0.65 to 3.69 °C, worst ff_hot sample 1, on 13 of the 18 dies (tt samples 3 and 5, ss_cold sample 5 and ff_hot samples 4 and 5 were stopped unfinished to free the machine). The nominal dies want -8.76e-4, -8.84e-4 and -8.19e-4 /K
     - The rail's departure from its 25 to 85 °C line at -40 °C fell from 1.19 to 1.54 % to 0.38 to 0.51 % over every corner and sample measured, which brought the nominal dies' wanted terms within ±0.3e-4 /K of each other. What remains is the ring's own: the samples want -5.4e-4 to -1.13e-3 /K, and ss_cold keeps 2.3 °C with its own term. Missed.
   * - 3
     - Trial on a copy, not adopted: attempt 2 with a regular-threshold pull-up switch (pfet_01v8, w = 0.42, l = 0.5) in every stage, which leaks 9 pA at ff and 125 °C where the lvt one leaks 60 nA, and the low-noise bias of resolution attempt 1
     - Nominal dies want -2.03e-3, -1.75e-3 and -2.15e-3 /K (tt, ss_cold, ff_hot), with own-term errors of 1.93, 4.52 and 0.61 °C. Without that bias, the same ring read own-term errors of 0.91 °C at tt and 1.64 °C at ff_hot, and its ss_cold run met a false operating point of the rail (doc/failures.rst, 8.7).
     - The switch removes the leak but moves the pull-up trip point with the regular pfet's threshold, which bends the curve at ss_cold. Missed.

The design of attempt 2 is adopted, with the bias of the committed design (resolution attempt 2 was not adopted). In the latest clean-clone sign-off of runs/cpu.rst, on all 18 dies at the term of -8.844e-4 /K, it read tt 1.36 to 3.03 °C, ss_cold 2.07 to 2.79 °C and ff_hot 0.62 to 3.69 °C, worst at ff_hot sample 1, against 8.94 °C for the design before it. The row stays missed and pending. The three attempts point at the same cause: the charge that the ring's stage delivers in one period depends on its own devices' thresholds, by a different amount at each mismatch sample, because the pull-up and pull-down currents differ by 30 to 50 % and the trip points do not cancel. A ring whose two edges see equal currents from strong-inversion copies and a common trip point, without the steered ring's current cost and detector supply, is the next design to try.

7. resolution, ring redesign
============================

The estimate holds the ring's bias network and one stage. The runs are ``signoff sim signoff/oneslope.toml model --corner CORNER --samples 0``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design state
     - resolution_c
     - Reading
   * - 1
     - Trial on a copy, not adopted: the bias outputs copy a strong-inversion diode fed from the pfet mirror, and the core pair units are w = 32, l = 4
     - tt 0.060, ss_cold 0.037, ff_hot 0.084 °C, with the earlier estimate that held none of the ring's devices
     - The relative noise of the ring's current over a conversion fell 6.4 times at tt and 7.4 times at ff and 125 °C. The outputs lost the drain-voltage deficit that the ring's curve was taken with and bent by about 2 % at the hot end, so the inaccuracy errors at each die's own term rose to 6 to 11 °C (doc/failures.rst, 8.9). Missed for inaccuracy.
   * - 2
     - Trial on a copy, not adopted: the bias core pair, its diode and the output copies at w = 16, l = 2 (four times the gate area at the same length, so their drain voltages and their deficit stay), the cascode bias's half copy at three quarters of the core current to cancel the tilt of the deeper weak inversion, and junction areas of fingered devices, with the rail of inaccuracy attempt 2
     - ff_hot 0.163 °C (noise estimate 0.163, quantization 0.008); the curve runs moved the wanted terms by 0.15e-4 to 0.23e-4 /K and the own-term errors by at most 0.04 °C
     - The ring's own devices now carry about 57 % of the noise power at 10 Hz (``xring_bias_xndiode`` 0.38, ``xstage_xbot`` 0.16, the pfet diode and feed 0.02), the bias core's diode 0.28 and its output copy 0.12. With a silent bias the estimate would stay near 0.12 °C at ff_hot, so the ring's own diode and current sources need the gate area next. With this bias the model's ring run at tt and -5 °C took about 11 CPU-minutes for 60 µs, against under one minute at the other temperatures, with no warning in its log (doc/failures.rst, 8.10). The cause was not found, and a model bench that slow at one point cannot be carried by CI, so the bias was not adopted. Missed.
   * - 3
     - Trial on a copy, not adopted: the bias of attempt 2, and the ring's nfet diode ``xndiode`` and stage sinks ``xbot`` at w = 1.68, l = 16 and w = 4, l = 16 (sixteen times the gate area at the same W/L)
     - ff_hot 0.089 °C (noise estimate 0.089, quantization 0.004). Curve runs at the term of -8.844e-4 /K: tt wants -7.29e-4 /K (errors 4.46 °C at the fixed term, 3.29 °C at its own), ss_cold -2.2e-6 /K (12.2 and 4.32 °C), ff_hot -1.07e-3 /K (2.22 and 1.29 °C)
     - The ring's own devices fell to about 11 % of the noise power at 10 Hz, and the bias core's diode and output copy carry 0.58 and 0.25. The longer sinks lost most of the drain-voltage dependence that the ring had: the pull-down current at ff and 125 °C rose from 132 to 203 nA against 176 nA for the pull-up, the ring ran 1.8 times faster at ff_hot and 2.2 times at ss_cold, and its rail sensitivity fell from -2.06 to -0.27 a volt at ff_hot. With that, the nominal dies' wanted terms spread over 1.07e-3 /K, so the change would lose the inaccuracy row by a wider margin than it gains on resolution. Not adopted. Met for resolution at ff_hot, missed for inaccuracy.

The row stays missed and pending after three attempts on the redesign, with the committed bias. In the clean-clone sign-off of runs/cpu.rst, on the rail of inaccuracy attempt 2, it read 0.183 °C at tt, 0.152 °C at ss_cold and 0.213 °C at ff_hot, where the steeper ratio of that rail (0.293 a kelvin at 125 °C, against 0.116) lowers the noise in degrees. The bias core's diode and output copy carry 0.49 and 0.20 of the noise power at 10 Hz at ff_hot, and the ring's nfet diode and current source 0.19 and 0.08.

Three further trials on copies, after attempt 3, asked whether less length or more width would keep the curve. Each was run with ``ONESLOPE_MODEL_RUNS=curve`` at the nominal dies, and the last two also with the full bench at ff_hot.

.. list-table::
   :header-rows: 1

   * - Trial
     - Design state
     - Figures
   * - Shorter sinks
     - The committed bias, with ``xndiode`` at w = 0.84, l = 8 and ``xbot`` at w = 2, l = 8 (four times the gate area)
     - Wanted terms -1.50e-3 (tt), -1.13e-3 (ss_cold) and -1.50e-3 /K (ff_hot), own-term errors 1.29, 1.91 and 0.88 °C. Resolution not run
   * - Parallel ring
     - The bias units at w = 64, l = 2 (sixteen times the committed gate area), and each ring stage, the ring's feed and its nfet diode at four times the width with a MIM capacitor of four times the area, meant as four committed stages in parallel
     - Resolution 0.068 °C at ff_hot. Wanted terms -1.23e-3 (ss_cold) and -1.53e-3 /K (ff_hot), own-term errors 6.31 and 3.63 °C. tt not run
   * - Parallel ring, attempt 2's bias
     - The bias of attempt 2 (units at w = 16, l = 2), with the parallel ring above
     - Resolution 0.104 °C at ff_hot (the ring's own devices 0.23 of the noise power at 10 Hz, the bias core's diode and copy 0.51 and 0.22). Wanted terms -9.18e-4 (tt), -7.1e-4 (ss_cold) and -1.15e-3 /K (ff_hot), own-term errors 1.88, 2.43 and 1.19 °C. The ss_cold term is taken from the rounded figures that the sign-off printed, because its run folder was emptied by the next run

A fourth trial, with attempt 3's sinks and the pfet diode, feed and stage sources also at l = 16, stopped at ss_cold and 125 °C, where the last 20 periods still drifted by 2.1e-4 after three tries, and was not run further.

Every means of quietening the ring's copies that was tried also moved the ring's curvature by more than the inaccuracy budget. The period depends on the drain-voltage dependence of the weak-inversion copies (the committed ring's period moves by -2.06 a volt of rail at ff_hot), and a longer copy removes most of it, while a wider bias unit at the same current sits deeper in weak inversion and changes the output current's shape. The parallel ring ran 19 % faster than the committed one at ss_cold and -40 °C, where four committed stages in parallel would run at the same speed, so it was not the copy that it was meant to be. A MIM capacitor of four times the area has only twice the perimeter, and the wire loads stayed, which may account for it; this was not checked. The resolution row therefore waits on a ring whose period does not depend on its copies' drain voltages, the same change that section 6 names for inaccuracy, after which the copies can be given gate area without moving the curve.
