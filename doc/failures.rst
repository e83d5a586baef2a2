========================
oneslope design failures
========================

Each entry gives what failed, its cause and its fix. Open entries are marked as such.

The figures in each section come from the testbench of that block, run through ``signoff sim`` at the corner and temperature that the entry names: ``bias_tb`` and ``bias_startup`` for the bias, ``ring_tb`` and ``rail_loop`` for the ring, ``window_tb``, ``window_loop`` and ``window_vref`` for the window, and ``cmp_tb`` for the comparator. ``bias_tb``, ``ring_tb`` and ``cmp_tb`` are not rows of the configuration and were run from a working copy of it that lists them. Section 5 names its own runs.

1. PTAT bias
============

1.1 Supply sensitivity
   The first bias moved 10.7 %/V over the supply, because a few mV of drain-induced barrier lowering on the pair act on only 70 mV across R_b. The pair and the mirror were cascoded, which brought it to 0.74 %/V at tt and 27 °C.

1.2 Cascode diode at ss
   An nfet_01v8 of w = 0.42 and l = 20 failed the model's output-resistance parameter check at ss. The cascode diode is now l = 8.

1.3 Start-up with uic
   A start-up run with uic at ss left the core in its zero-current state. The start-up bench now ramps the supply from ground without uic.

1.4 Supply sensitivity at -40 °C
   The ring's bias copy still moved 0.98 %/V at tt and -40 °C. The half copy that sets the pfet cascode gate had no cascode of its own, the short cascodes passed the supply on by drain-induced barrier lowering, and the pair sat on its weak-inversion knee. Cascoding that copy, lengthening the cascodes and raising the cascode gate brought it to 0.31 %/V.

2. Ring rail and ring oscillator
================================

2.1 Inline comments
   A draft used ``*`` for comments after device lines. ngspice reads it as part of the line, so the comment words became nodes and a missing subcircuit. Comments after a device use ``$``.

2.2 Reference leg
   The uncascoded reference leg changed its current by 6 %/V, so the rail moved 16 mV/V. A cascode on that leg brought it to 2 to 3 mV/V.

2.3 Mirror ratios by width
   lvt pfet copies of w = 1 against a w = 2 diode gave a ratio of 0.62 instead of 0.5. Ratios are now made of repeated identical units.

2.4 Cascode gate at ss_cold
   A diode-stacked cascode gate near 1.3 V left the reference cascode no Vsd and the sink cascode 50 mV. The gate now comes from a long moderate-inversion diode and the cascode runs in weak inversion.

2.5 Floating bias diode
   The first ring netlist named its bias diode node apart from the ``ibias`` port, so the ring ran on leakage. The node was renamed.

2.6 Rail loop margin
   Widening the pass device for headroom at ss_cold brought the phase margin down to 51° at 125 °C. The fold capacitor went from 40 x 40 to 50 x 50 µm, giving 55.5° at worst.

2.7 Ring frequency range (open)
   The bias is steeper than proportional to temperature (68, 93 and 133 nA at -40, 27 and 125 °C) and the rail falls by 0.65 mV/K, so the ring spans 512 to 964 kHz at tt against the planned 540 to 930 kHz, and 322 kHz at ss_cold against a floor of 350 kHz. No capacitor value meets both corner ends.

2.8 Power-up
   The 5 pF fold capacitor to vdd held the pass device off after the supply ramp, and the net sink current needed 50 to 90 µs to pull it down, so the ring started 90 µs after power-up at ss_cold. A replica of the pass device now pulls the fold node down until the pass carries about half its running current, and a replica of the input device gates a rail charger. The ring now settles within 10 to 22 µs.

2.9 Supply slope read from noise
   At the default tolerance and a 20 ns step the ring period wandered by 0.1 % between runs, as much as the supply slope being read. The ring bench runs at reltol 1e-5, and the supply benches at 1e-4.

2.10 Rail rejection at 1 MHz (open)
   The rail rejects 24 to 41 dB of supply at 1 MHz with the ring at its DC operating point, against a 40 dB target. The ripple bench gives the figure that counts.

3. Window oscillator
====================

3.1 OTA headroom
   With the follower body at ground, no pfet_01v8 pair size closed both the ss_cold tail and the ff_hot output swing. The follower now sits in its own p-well tied to its source, which removes about 0.1 V of body effect. Its layout needs a deep n-well.

3.2 Input cascode in triode
   A cascode bias from a separate weak diode left the input cascode 16 mV at 125 °C. The cascodes now take the mirror gate, so each mirror Vsd tracks over the corners.

3.3 Switch injection
   Stacked 1/2 µm switches injected charge that started the ramp 5.1 mV below ground. Switches of 0.42/1 µm start it within 1.1 mV and have 28 kΩ at ff_hot.

3.4 Cascode junction leakage
   A w = 10 output cascode leaked 79 pA into the ramp at ff_hot and 125 °C. A w = 4 cascode in two fingers on one small drain leaks 5.9 pA.

3.5 VREF steps with reset
   A new operating point for each VREF value let gmin stepping drive the res_xhigh_po expressions out of range in one run of five. The VREF bench steps VREF inside one transient.

3.6 Power-up
   The first ramp after power-up was 50 % long at tt and -40 °C, because the OTA tail, its compensation capacitor and the mirror gate were all charged from quarter-bias currents. A tail boost that switches off at half the window current, a four-unit level-shift sink and 0.25 pF of compensation bring the settling to 17 µs at tt and -40 °C and 24 µs at ss_cold.

3.7 Ramp against supply (open)
   With the comparator attached, the ramp moved 0.43 to 0.78 % over 1.62 to 1.98 V at 125 °C, while the window current moved 0.05 %. The gate-to-well capacitance of the comparator pair, with its wells at vdd, loads the ramp and changes with the supply.

3.8 Ramp under supply ripple (open)
   With the comparators replaced by fixed loads, the ramp still moves 0.09 % at tt under a 100 mV, 1 MHz square ripple. The level-shift device's source capacitance to ground holds the mirror gate back on each supply edge, and the follower drain kicks the VREF node by 4.5 mV through the OTA. A body tie of the level-shift device to the mirror gate and 1 pF on the resistor top bring it to 0.046 % in a trial copy. That change is not taken yet, because its figures at ss_cold and ff_hot were not rerun.

4. Window comparator
====================

4.1 Slow first stage
   The first draft took 570 ns at tt, because its first stage rose to the tail below the trip and had to recover. A clamp diode from the first stage to the second holds it near its trip level, and the delay is 115 to 169 ns.

4.2 Early trip at ff_hot
   With the pair wells on the tail, the lvt pair tripped 2.9 mV below VREF at ff_hot and 125 °C. The wells now go to vdd.

4.3 Offset
   A 24 µm² pfet_01v8_lvt pair gave 3.7 mV sigma over 12 seeds, and the pair went to 12/8 µm, 2.6 mV sigma, with about 0.17 pF of input capacitance. That pair's charge at the ramp start later missed the VREF row (4.7), and the pair is back at 24 µm² (6/4 µm). With the present loads its trip sigma is 2.9 mV over 10 seeds at tt, set mostly by the nfet_01v8_lvt load pair.

4.4 Delay at 1.98 V
   The larger pair pushed the ss_cold delay at 1.98 V to 269 ns through the Miller charge of the second stage. A narrower second-stage device and a third tail unit brought it to 169 ns.

4.5 Bench step limit
   A 50 ns step limit read the delay up to 15 ns wrong. The delay runs use 5 ns.

4.6 Input load against supply
   With the pair wells at vdd, the gate-to-well charge that the comparator draws from the ramp changed by 17 fC over 1.62 to 1.98 V, which moved the trip by 290 ns at tt and 125 °C. The pair wells now sit on the tail, and the first-stage load and the second-stage device are nfet_01v8_lvt, so the pair keeps 0.30 V of Vsd at ff_hot. The trip now moves 15 to 25 ns.

4.7 Input charge at the ramp start
   With its wells on the tail, the pair is in triode while the ramp is below about 0.2 to 0.3 V and draws a fixed charge from every ramp start, up to 306 fF equivalent at ff_hot and 125 °C. That charge lengthens the ramp by a share that falls with VREF, so the VREF row was missed at ff_hot (1.39 %) and at the crossing ff, 125 °C, 1.62 V (1.02 %). A pair of a quarter of the area (6/4 µm) draws about a quarter of the charge (85 fF equivalent at ff_hot), and the row is met with 0.70 % at worst.

4.8 False bias state in the comparator bench
   After a change of the ramp resistor, the operating point of the comparator bench fell into a false bias state with the resistor node at -0.7 V. A nodeset on that node and a check of the bias gate in every run keep it out.

4.9 Trip under supply ripple
   The comparator tripped up to 136 ns early or late under a 100 mV, 1 MHz square ripple, because its bias gate behind a slow diode lagged each supply edge and the tail and second-stage currents jumped. A 0.8 pF capacitor from the bias gate to vdd brings the worst shift to 25 ns.

4.10 Pair saturation at the ramp start
   Four ways to keep the pair saturated while the ramp is near 0 V were tried and not kept: a standard-threshold pair has no tail headroom at ss_cold, a 4/20 pair with a wider second stage still draws 186 fF and takes 314 ns, a follower from the first stage to the second varies by 0.25 V over the corners, and a clamp with its gate on the input sits in triode. The smaller pair of 4.7 was taken instead, because it leaves the charge small enough without a new stage.

4.11 Trip under supply ripple at the worst phase
   Swept over the ripple's phase on a whole conversion at M = 2 (5.15), the ripple row read 0.394 °C at its worst delay (runs/ripple.rst). A supply edge shortly before a trip moved the trip. Each edge put about 0.5 fC on the comparator's tail through the tail units' drains and the tail's wiring (6.4), and on the bare tail node the pair passed that kick on to stage1 faster than its load mirror could cancel it: the ripple run of the comparator bench moved the extracted comparator's trip by 45 to 67 ns over tt, ss_cold and ff_hot. Two 1.5 pF MIM units from the tail to ground turn the kick into a slow common-mode step. The comparator bench's trip now moves 11 to 17 ns, and the row reads 0.166 °C at its worst delay. The comparator's delay at ss_cold rose from 235 to 254 ns and its area from 4,174 to 6,495 µm².

   Under the ripple both ramps still come out up to 80 ns long, and the ring runs about 0.05 % slow, which partly cancels them in the ratio.

5. Benches
==========

5.1 Current through a resistor
   ngspice cannot save the current of a resistor, so the first current bench printed nothing. Supply currents are read through a 0 V source.

5.2 Comparison in a let
   ``>`` in a ``let`` line of a control block is taken as output redirection. Comparisons use ``gt``.

5.3 Step limit of the gate-level run
   ngspice takes the print step as its largest time step, so ``tran 2n`` held the gate-level logic to 2 ns steps and one current run passed 30 minutes. The whole-circuit runs use a 20 ns print step and let the step control refine the edges.

5.4 Buffers under ripple at power-up
   With supply ripple on a rising supply, the kit buffers toggled during power-up and the supply bench took a glitch for the release. Only edges after the supply has settled are taken.

5.5 Stop on a power-up glitch
   The first analog current run stopped the transient when comparator a's output first rose, and a glitch of that output during power-up stopped it at once. The run now goes to a fixed end and takes the first trip after the release.

5.6 Compiled logic name
   d_cosim found no compiled logic when it was given the name without its ``.vvp`` ending, and ran with no inputs or outputs after a warning. The benches give the whole file name.

5.7 Resistor expression out of range after the resize
   After both resistors moved to w = 1.41 µm, the first operating point of ``window_tb`` at tt, 125 °C and 1.62 V drove a res_xhigh_po body expression out of range ("out of range for ^") before gmin stepping recovered it, and any ngspice error voids a run. Every run now starts its operating point with gmin stepping (option ``noopiter``).

5.8 Code read on a rising done
   With the resistor coefficient restored, the conversion at tt and 27 °C stopped with ``done`` at 0.88 V, when the code outputs were still below half the supply, and read code 0. The run now stops once ``done`` passes 1.55 V, near the lowest supply, so the outputs have risen too.

5.9 Conversion without the compiled logic
   A conversion run before ``make logic`` found no Icarus image, ran to its 320 µs ceiling and printed no code. The post step refuses such a run, and ``make convert`` and ``make signoff`` build the logic first.

5.10 Gate-level logic of the current bench (cause open)
   After the resistor resize, the gate-level logic of the current bench, clocked by the ring block in one transistor-level run, released its capacitor late or not at all, and one trial read 14.6 µA for the logic share. Saving the synchroniser, state and counter flip-flops showed kit flip-flops changing state while their clock, reset and data inputs were steady: the reset synchroniser dropped to 0 and reset the rest, and at the start the state register lost its idle bit without taking the next state, a fraction of a nanosecond before the clock pin moved. It happened with trapezoidal and Gear integration, with KLU and the default solver, with ``chgtol`` at 1e-16, ``trtol`` at 1, a 2 ns step limit, and ``cshunt`` at 0.5 fF, and in four of five runs clocked from a pulse source through a kit buffer. The cause, in the kit cells' transistor netlist (no junction areas) or in the simulator, is not found. The one deck that followed the RTL to the cycle (clock of 1.4 µs through a buf_1 on the host supply, default solver) is now the logic share's run; the bench scales its current to the ring period that the analog share measures and fails unless the release comes at the seventh clock edge after the start, as in the RTL. The logic flow's netlist, with its clock tree, is to replace the synthesised one here.

5.11 Supply points past their time limit
   On a clean clone with every bench running at once, four of the six supply runs did not finish within 15 minutes, because each point ran a fixed 170 µs and the extracted core and the faster ring at 125 °C made each step dearer. Each point is now its own single-threaded process and stops at its comparator's trip. Powered up from ground and released at 60 µs, the points still made the sign-off take 40 minutes; they now start from the operating point at their supply and release at 20 µs (runs/tempco.rst, Supply start).

5.12 Slow window current after power-up
   Released 40 µs after a power-up from ground at ss_cold, -40 °C and 1.62 V, a ramp was 81.14 µs long against 83.78 µs when released at 60 µs, and the ratio was 3 % low; the ring period had settled by 30 µs. The window current therefore takes more than 40 µs after power-up to settle there, and comparator a also reads high from 22.8 to 26.6 µs with its capacitor held. No row holds the time from power-up to the first good conversion; the cause is not traced to one node yet, and the datasheet is to state the wait.

5.13 Gmin stepping out of range on the extracted core
   On a clean clone, ``window_vref`` at ss_cold, mismatch sample 1, failed because dynamic gmin stepping drove a res_xhigh_po body expression of the extracted core out of range ("out of range for ^"). True gmin stepping then found an operating point and the run printed its figures, but any ngspice error voids a run. The deck now finds its operating point by source stepping (``gminsteps=0``), which gave the same change at that sample (0.552 % against 0.545 %) and ran clean at all 16 runs.

5.14 Both steppings out of range in the model's window run
   In the model bench, the window run at ss_cold, mismatch sample 5 and 25 °C met the same res_xhigh_po range error with source stepping that ``window_vref`` met with gmin stepping. Each model run that meets it is now repeated with the other stepping, which found the operating point in every model run at every corner and sample.

5.15 Ripple at one phase
   The ripple bench read one ramp at the single phase that its ripple, starting at time 0, and its release at 20 µs gave, and it read 0.187 °C. Over a whole conversion the shift swings from -0.314 to +0.394 °C with the ripple's delay, because the trips of both ramps move with the phase of the last edges before them. The ripple bench (``benches/ripple.py``) now runs whole conversions at M = 2, and ``make ripple-sweep`` sweeps the delay over the period, with finer delays where the shift is largest and where it changes fastest, and runs the worst delay again at half the step limit. CI runs the worst delay that the sweep found.

6. Window core and comparator layout
====================================

6.1 Sizes clamped by the generators
   Magic's device generators clamp a size that they refuse (a 40 µm MIM side comes out as 30 µm) and still exit without error. The layout script checks every generated device against ``sky130::DEVICE_check`` and stops on any changed value.

6.2 Ramp plates across the array
   Top-plate lines that crossed the interleaved capacitor array coupled 65 fF between ``vcap_a`` and ``vcap_b``. Each plate is now reached from outside the array, which leaves 28 fF.

6.3 Comparator delay from stage coupling
   The first comparator layout took 642 ns at tt and 906 ns at ss_cold, because 7.9 fF between neighbouring stage1 and stage2 tracks fed the output back into the first stage. stage2 now keeps to its own channel two tracks from stage1, which leaves 0.3 fF and 170 ns at tt.

6.4 Comparator tail on the supply
   Extracted, the comparator moved its trip by up to 105 ns at tt under the 100 mV, 1 MHz supply ripple (31 ns on the schematic), and the ripple row read 0.41 °C. The tail track ran between the vdd and ibias tracks, which coupled 22 fF of supply edges onto the tail, and the tail's n-well capacitance to ground turned that into a differential kick. The tail now has its own channel away from the supply group (4.4 fF to vdd, 1.2 fF to ibias), the trip moves 60 ns and the row reads 0.229 °C.

7. Control logic flow
=====================

7.1 Pin spacing at 40 % utilisation
   A run of the stock flow with ``flow/config.mk`` at a core utilisation of 40 % left one met3 spacing violation between the ``cmp_b`` pin and a VSS shape, which 27 passes of the detailed router did not clear. At 30 % the logic routes with no violation (flow bench in the clean-clone sign-offs of runs/cpu.rst).

7.2 Comparator release path against the output delay
   The first constraints gave every output a delay of a fifth of the clock, so the 10 ns limit on the path from each comparator to the other capacitor's reset became a required time of -70 ns. The reset outputs now have no output delay, because their switches need nothing from the ring edge, and the path meets its limit with 7.7 ns to spare at the slow corner (flow bench, runs/cpu.rst).

8. Model rows
=============

8.1 Curvature that differs by corner (open)
   After the trim at 25 and 85 °C with the fixed term from the tt nominal die, the model bench read 22.1 °C at ff_hot sample 1, 5.4 °C at ss_cold and 1.77 °C at tt (clean-clone sign-off of runs/cpu.rst), against ±2.0 °C. The term that each nominal die would want is 7.3e-4, 3.5e-4 and 1.47e-3 /K at tt, ss_cold and ff_hot. The cause is the ring's delay, not its rail: the rail stays within 35 mV over temperature at every corner, while the charge that the bias current delivers in one ring period rises by 3 to 19 % from -40 to 125 °C, by a corner-dependent amount, most likely because each stage switches at points set by its own transistors' thresholds and its timing nodes leak through the off switches at 125 °C. Longer switches cut the worst die to 5.7 °C in a trial, and larger timing capacitors did not bring the corners together (runs/attempts.rst, inaccuracy, attempts 2 and 3). Neither is adopted; the row stays missed after three attempts. The fix is a ring whose delay a linear capacitor and a temperature-independent threshold set. Read from the waveforms (8.5), the figure was 8.94 °C at ff_hot sample 2, not 22.1 °C. Of the redesign's three attempts (runs/attempts.rst, 6), a ring rail whose input current comes from a resistor on the rail was adopted: it brought the nominal dies' wanted terms within ±0.3e-4 /K of each other, and the ring's own mismatch now sets the spread.

8.2 Flicker noise of the bias current (open)
   The model's noise estimate gave 0.335 °C rms at ff_hot and 0.187 °C at tt against 0.1 °C, from the flicker noise of the PTAT core's diode and output copy. Four times the gate area of the bias core's nfet units cut the figure by 40 % in a trial, and the same for its pfet mirror and the rail's sinks a further 6 to 14 %, to 0.106 °C at tt and 0.173 °C at ff_hot (runs/attempts.rst, resolution, attempts 2 and 3). Neither was adopted: the row still missed, and a copy with these changes lost the rail loop's phase margin at tt and 125 °C. The estimate now holds the ring's own devices (design review, R28), and with a low-noise bias they carry more than half of the noise (runs/attempts.rst, 7).

8.3 Model precision
   Two sign-offs whose model decks differed only in line order moved single mismatch samples of the inaccuracy figure by up to 0.3 °C, because the model's runs use ngspice's default tolerance. The datasheet states this precision. A tighter tolerance was not taken then, because the model bench already cost twice its planned CPU time. The ring and window runs now use a relative tolerance of 1e-4, which the settling check needs (8.6).


8.4 A false operating point of the bias-copy noise deck
   In ring-only sweeps on the committed circuits at ff_hot, the operating point of the model's bias-copy noise deck (``RING_NOISE`` in benches/model.py) at 85 °C converged, for mismatch samples 1 and 5, to a solution with the bias core's resistor node at -0.83 V and 14.8 µA in the copy, which the circuit cannot reach from its supply; gmin stepping found it. The model bench runs that deck only at the corner's own temperature (125 °C at ff_hot, 25 °C at tt, -40 °C at ss_cold), where it was not seen, so no printed figure came from it. Fix: the bench holds the bias core's resistor node between ground and the supply, where its positive delta-Vbe lies, and repeats a run outside that range with source stepping (``ring_noise_run`` in benches/model.py then, ``stage_noise_run`` now). Rerun on the run folders of the clean-clone sign-off of ``runs/cpu.rst`` (ff_hot samples 1 and 5, 85 °C, with the sign-off's ngspice settings), gmin stepping gave -828 and -827 mV at the node and 14.9 and 14.6 µA in the copy, and the repeated runs 79.4 and 77.6 mV and 159 and 149 nA. The model bench at tt printed the same figures as before the fix.


8.5 Ring periods from a delayed measure
   The model's ring runs took their period from ``meas tran ... when v(lclk)=... rise=1 td=12u`` and the eleventh rise. ngspice returned a first crossing before the delay in two of 24 runs (11.78 µs for ff_hot sample 1 at 125 °C and 11.17 µs for the ff_hot nominal die at -10 °C), so those periods read 3.6 and 7.3 % long, and the first of them made the 22.1 °C of the inaccuracy row. Fix: every period and ramp of the model is taken from the waveform's crossings by ``oneslope/periods.py``. The plain decks and the current bench that keep a delayed measure print an error, which fails their bench, when its crossing lies before the delay. In the first clean-clone sign-off after that, the discharge bench's ring period deck at tt, 125 °C and 1.62 V read its eleventh crossing after 25 µs at 32.02 µs and its first at 33.60 µs, a negative period, which its own check caught. That deck now saves its clock, and ``benches/discharge.py`` takes the ten periods after 25 µs from it; the same point then read 0.70 µs and 2.16 ring cycles.

8.6 Clock edges between time points
   With the waveform read directly, the periods of the buffered clock ``lclk`` at tt and 55 °C scattered by up to 10 ns from one period to the next: at the ring runs' 10 ns time step ngspice stepped over each clock edge in a single step, so an interpolated crossing could lie anywhere in it. Read on the first timing node, whose ramps are slow, the scatter fell to 2.5 ns, still 0.2 % of the period, and the halves of 20 periods differed by 6e-4. At the default relative tolerance the period itself moved by 7e-4 between step limits of 2 and 1 ns. Fix: the ring runs read the first timing node, with a relative tolerance of 1e-4 and a step limit of 4 ns, where the halves agreed within 4e-5 and the period within 1e-5 of a 1 ns run. The step limit was later made 1/340 of the expected period, the same 4 ns at tt and 25 °C, so that slow rings are not run at a needlessly fine step and fast ones are read to the same relative accuracy. The old reading also moved the typical die's inaccuracy, from 1.45 to 1.85 °C, because its ratio at 55 °C had read 0.09 % low.

8.7 A false operating point in the ring and window runs
   The false point of 8.4 is not limited to the noise deck. In a copy of the model's ring deck on the committed circuits at ff and 35 °C, and in plain operating points at several other temperatures, gmin stepping landed on a point with the bias core's resistor node and mirror gate near -0.8 V and about 60 µA in the core. With a bias core of wider pair units it gave a 74 ns ring period at ff_hot and -5 °C, and the 62 ns period of tt sample 1 in the third inaccuracy attempt (runs/attempts.rst) looks like the same point; that run was not repeated. A trial with a resistor-fed ring rail and a regular-threshold pull-up switch in the ring met a third such point at tt sample 2 and -5 °C, with the rail at -1.92 V and an 8 ns period. Fix: every ring and window run of the model saves the core's resistor node, and every ring run its rail, and is repeated with the other stepping when either leaves the range from ground to the supply. It fails when both steppings leave it.

8.8 A steered ring with a current-limited detector supply
   A ring whose stages steer strong-inversion copies of the bias current between a 29.6 fF MIM timing node and a dump, with two-inverter trip detectors on a supply limited to eight bias units, removed the leaking switch and the channel-charge dump and cut the gate and junction share of each node to 7 %. Its nominal dies still wanted -3.1e-4 /K (tt) and -5.1e-4 /K (ff_hot) with own-term errors of 1.75 and 2.18 °C, because its pull-up and pull-down currents differed (181 and 209 nA at tt and 25 °C). Its periods failed the settling check at tt and 85 °C by 1.2e-4 to 3.6e-4 between halves, also at 1 ns steps, and its 1.7 µA of steered current weakened the rail loop to 24 dB of gain at tt and 125 °C, with no operating point found at ss_cold. Not adopted (runs/attempts.rst, ring redesign, attempt 1). Earlier candidates of the same work, with series switches on long current sources, dumped those sources' channel charge into the node at every edge.

8.9 A low-noise bias that changed the current's shape
   A bias whose five outputs copy a strong-inversion diode instead of the core's weak-inversion diode, with the core pair at w = 32, l = 4, cut the relative noise of the ring's current over a conversion 6.4 times at tt and 7.4 times at ff and 125 °C. It also removed the drain-voltage deficit of the old output copies (0.909, 0.949 and 0.988 of the core current at -40, 25 and 125 °C at tt), which the ring's curve had been taken with, and its wide pair units bent the current by about 2 % at the hot end through their junction leakage. With the present ring the errors of the nominal dies at their own terms rose to 6 to 11 °C. Not adopted (runs/attempts.rst, ring redesign, resolution attempt 1).

8.10 A slow ring run with a wider bias pair
   With the bias core pair, its diode and the output copies at w = 16, l = 2 and fingered junction areas, the model's ring run at tt and -5 °C took about 11 CPU-minutes, where the runs at the other temperatures took under one. Cause: under the kit's HSPICE-compatible mode, which the sign-off sets, gmin stepping at that point ends on a false operating point with the bias core's resistor node at -0.89 V. The transient then steps in about 0.2 ns, and the range check of the bench rejected the run only after its end and repeated it with source stepping, which found the core's own point. Fix: every ring and window run stops at its first time point when the core node or the rail is below ground (``stop when``), and the bench repeats it with the other stepping at once. The same change serves the committed bias, whose runs could meet the same point.

8.11 Quieter ring copies that moved the ring's curve
   With the ring's nfet diode and stage sinks at sixteen times their gate area (l = 16 instead of 4, at the same W/L), the noise estimate at ff_hot fell to 0.089 °C, but the ring ran about twice as fast and the three nominal dies wanted curvature terms from -2.2e-6 to -1.07e-3 /K, against -8.1e-4 to -8.8e-4 before. Cause: the committed sinks at l = 4 lose current to their low drain voltage, and that loss, which depends on the rail and on temperature, is part of the ring's curve. A longer sink removes it, and so do other lengths (l = 8) by other amounts. Not adopted. The copies can be given area once the period no longer depends on their drain voltages (runs/attempts.rst, ring redesign, resolution attempt 3).

9. Recorded runs
================

9.1 The CPU time of a conversion ended by its stop condition
   The 128-period conversions at tt, ss_cold and ff_hot simulated to ``done``, but the bench command failed after each, because ``benches/steps.py`` read the CPU time from a "Total analysis time" line that the run's log does not hold: a transient that its ``stop when`` condition ends reports "tran simulation interrupted", and a short test deck whose transient in a ``.control`` section ran to its stop time printed no such line either. The line had been added for these runs, and they were its first whole runs. Fix: ``steps.py`` takes the user and system time of its ngspice child from the operating system. The figures of the three runs were taken by running the post step on their finished run folders (runs/conversions.rst).
