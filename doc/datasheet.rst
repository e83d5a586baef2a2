=========================================
oneslope temperature-to-digital converter
=========================================

1. Description
==============

oneslope is a ratiometric temperature-to-digital converter IP for SKY130, intended for the thermal monitor of a motor driver or power-management chip. A five-stage ring oscillator, starved by a PTAT current and supplied from a rail derived from VREF, is counted over 2, 8, 32 or 128 window ramps. Each ramp charges a MIM capacitor with a mirrored copy of VREF/R_w and ends when a comparator sees the ramp reach VREF, so the ramp lasts a fixed multiple of R_w·C and VREF drops out of it. R_w and the bias resistor R_b are built from the same res_xhigh_po unit, so their spread and temperature coefficient cancel in the code. Two ramp capacitors take turns, and the trip of one releases the other without waiting for a ring edge, so the fraction of a ring period left at each trip carries into the next ramp.

The code is the number of ring cycles over the M ramps plus a latency of L = 2 cycles. It rises with absolute temperature and is converted to degrees by a trim at 25 and 85 °C with a fixed second-order term (Section 6).

Every figure in this datasheet is taken with the kit's res_xhigh_po temperature coefficient restored in the simulated netlist. The window core and the comparator are simulated from their extracted layouts, and the bias, rail and ring from their schematics with estimated wire loads. Model figures come from ring and window block simulations at each corner (``benches/model.py``). The source of each figure is given with it.

2. Pins
=======

The IP has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - shared with switching logic
   * - vss
     - ground
     - 0 V
     -
   * - vref
     - input
     - 0.45 to 0.55 V
     - reference, gates only
   * - rst_n
     - input
     - vdd logic
     - asynchronous assert, synchronous release
   * - start
     - input
     - vdd logic
     - level request, at least 10 µs high
   * - sel[1:0]
     - input
     - vdd logic
     - 00, 01, 10, 11 select M = 2, 8, 32, 128
   * - code[15:0]
     - output
     - vdd logic
     - registered result
   * - done
     - output
     - vdd logic
     - high while code holds the last result

3. Operating conditions
=======================

The figures hold over the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - VREF
     - 0.45 to 0.55 V, fed through 10 kΩ in every testbench
   * - Junction temperature
     - -40 to 125 °C
   * - Process corners signed off
     - tt (1.8 V, 27 °C), ss_cold (ss, res and cap high, 1.62 V, -40 °C, VREF 0.55 V), ff_hot (ff, res and cap low, 1.98 V, 125 °C, VREF 0.45 V), each also at -40 and 125 °C where a row asks
   * - Ripple on vdd
     - 100 mV peak-to-peak, 1 MHz, 2 ns edges (ripple row)

4. Operation
============

4.1 Conversion
--------------

``start`` is a level request. The logic synchronises it to the ring clock and takes it only when idle and when ``start`` has been low since the previous request, so a host may hold ``start`` high until ``done`` rises. On acceptance ``done`` falls and ``sel`` is latched, and ``sel`` must then stay steady until ``done`` rises. Up to three ring cycles pass between the rise of ``start`` and the fall of ``done``, and during that time ``done`` and ``code`` still show the last result.

The code is registered when the M-th ramp trips, and ``done`` rises at the same ring edge. A window that counts 4,095 ring edges without a trip ends the conversion with the code at 16'hFFFF.

4.2 Longest conversion
----------------------

A host must time out on ``done``, because a stopped ring gives no edge at all. The table below gives the longest conversion that the model found, from the accepted request to ``done``, at ss_cold and -40 °C over the nominal die and five mismatch samples, and a time-out 25 % above it (model bench in the clean-clone sign-off of commit "Hold each comparator's tail to ground by 3 pF, so that the ripple row holds at every phase", runs/cpu.rst, whose four longest conversions are all at sample 1).

.. list-table::
   :header-rows: 1

   * - M
     - Longest conversion
     - Suggested time-out
   * - 2
     - 219 µs
     - 280 µs
   * - 8
     - 742 µs
     - 930 µs
   * - 32
     - 2.84 ms
     - 3.6 ms
   * - 128
     - 11.2 ms
     - 14 ms

Whole-circuit transistor conversions at M = 128 on the present ring rail (runs/conversions.rst) took 10.83 ms from the release to ``done`` at ss_cold and -40 °C on the nominal die, against 10.75 ms from the model at the same point, so the time-out of 14 ms holds 29 % above it; at tt and 27 °C they took 7.12 ms and at ff_hot and 125 °C 4.36 ms, each with its code equal to the ring edges counted in its own waveforms.

With VREF at 0 V at ss_cold and -40 °C the ring stops, no request is taken, ``done`` stays low and both capacitors stay discharged. At 125 °C the ring keeps running and the conversion ends at once with code 2 (runs/vref_zero.rst).

4.3 Power-up
------------

After vdd reaches its level, the window current at ss_cold, -40 °C and 1.62 V took more than 40 µs to settle: a ramp released 40 µs after power-up was 3 % short (doc/failures.rst, 5.12). The conversion testbench releases ``rst_n`` at 20 µs and requests at 25 µs, and its first ramp starts about 45 µs after power-up at ss_cold, where its code error was 0. A host should not request a conversion within 60 µs of power-up. The time to the first accurate conversion is not held by a row.

5. Characteristics
==================

The specification's rows are listed below with their limits and figures, all from ``make test`` in the clean-clone sign-off of commit "Hold each comparator's tail to ground by 3 pF, so that the ripple row holds at every phase" (runs/cpu.rst). Margin is the distance to the limit, negative where the row is missed. "Transistors" means the extracted window core and comparator with the bias, rail and ring schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Margin
     - Worst at
     - Source
   * - Supply error, 1.62 to 1.98 V
     - 1.5 °C
     - 0.43 °C
     - 1.07 °C
     - ff_hot, -40 °C
     - transistors
   * - Ripple shift, 100 mV at 1 MHz
     - 0.3 °C
     - 0.166 °C
     - 0.134 °C
     - tt, at the worst of 32 ripple delays (runs/ripple.rst)
     - transistors
   * - Ramp change, VREF 0.45 to 0.55 V
     - 1 %
     - 0.69 %
     - 0.31 %
     - ff_hot, sample 1
     - transistors, 5 samples a corner
   * - Inaccuracy after trim, -40 to 125 °C
     - ±2.0 °C
     - 3.51 °C
     - -1.51 °C (missed)
     - ff_hot, sample 1
     - model, 5 samples a corner
   * - Resolution at M = 128
     - 0.1 °C rms
     - 0.213 °C rms
     - -0.113 °C (missed)
     - ff_hot, 125 °C
     - model, noise estimate
   * - Supply current, 1.8 V, 27 °C
     - 15 µA
     - 4.06 µA
     - 10.9 µA
     - tt
     - transistors, gate-level logic
   * - Model ratio against a conversion
     - 0.5 %
     - 0.436 %
     - 0.064 %
     - ss_cold
     - model against transistors
   * - Code error of a conversion, typical
     - ±1 count
     - 0
     - 1 count
     - tt
     - transistors, RTL logic
   * - Code error at every corner, -40 and 125 °C
     - ±1 count
     - 0
     - 1 count
     - every corner
     - transistors, RTL logic
   * - Window loop phase margin
     - 45°
     - 71.8°
     - 26.8°
     - ff_hot, 125 °C
     - transistors
   * - Ring rail loop phase margin
     - 45°
     - 63.2°
     - 18.2°
     - tt, -40 °C
     - schematic
   * - Bias start-up to 1 %
     - 100 µs
     - 2.35 µs
     - 97.7 µs
     - ss_cold, -40 °C
     - schematic
   * - Logic testbench failures
     - 0
     - 0
     - met
     - one run
     - RTL
   * - Unknown outputs after reset
     - 0
     - 0
     - met
     - one run
     - RTL and synthesised netlist
   * - Setup slack, slow and fast, 5 % derate
     - 0 ns
     - 7.7 ns
     - 7.7 ns
     - slow
     - routed logic
   * - Hold slack, slow and fast, 5 % derate
     - 0 ns
     - 0.15 ns
     - 0.15 ns
     - fast
     - routed logic
   * - Routing violations
     - 0
     - 0
     - met
     - one run
     - routed logic

The stretch rows are supply error within 0.5 °C, met at 0.43 °C, and inaccuracy within ±1.0 °C, missed. The project's own rows (ramp start within 5 mV of ground, trip within 15 mV of VREF, gap within 50 ns, discharge within four ring cycles, and the VREF row at ff, 125 °C and 1.62 V) are all met (README, Section 4).

The inaccuracy and resolution rows are missed, each after three recorded attempts on the redesigned ring (runs/attempts.rst, Sections 6 and 7), and both stand in ``signoff/pending``. The nominal dies want curvature terms within 0.8e-4 /K of each other, but the ring's own mismatch spreads the samples' terms from -5.5e-4 to -1.13e-3 /K, because the pull-up and pull-down currents differ and the two edges' trip points do not cancel. The flicker noise of the bias core's diode and of the ring's own weak-inversion copies dominates the resolution. Trials that gave these devices more gate area reached 0.068 °C at ff_hot, but they moved the ring's curvature by more than the inaccuracy budget and were not adopted.

6. Trim
=======

A die is converted at 25 and 85 °C at M = 128. With x = (code − 2)/128 read at the middle of its step, the line through the two trim points gives T_lin, and the temperature is

    T = T_lin + k (T_lin − 25)(T_lin − 85),  k = -8.844e-4 /K

where k is the same for every die. It is the term that gives the nominal dies of tt, ss_cold and ff_hot together the smallest largest error, printed as ``common_term`` by ``make curvature`` (-8.844e-4 /K, on commit "Take the ring rail's input current from a resistor on the rail, set the fixed trim term from the three nominal dies, and move the rail's planted fault onto the new input device"). It lies within 1.1 % of the tt nominal die's own term (-8.754e-4 /K), and ``make curvature-check``, which fails when the tt die's own term moves more than 5 % from k, read -8.754e-4 /K on that commit. Each model run takes its ring periods from the waveforms with a settling check and a relative tolerance of 1e-4 (Section 11).

7. Current, time and energy
===========================

The table below gives the model's conversion time from the accepted request to ``done`` at 25 °C (tt), -40 °C (ss_cold) and 125 °C (ff_hot), and the energy of the analog blocks over it. The analog current is the sum of the bias, the rail and ring, and the window and comparators in the model's own block runs. The gate-level logic adds 0.83 µA at tt and 27 °C (current bench), which the energy below leaves out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Analog current
     - M = 2
     - M = 8
     - M = 32
     - M = 128
   * - tt, 25 °C
     - 3.18 µA
     - 124 µs, 0.71 nJ
     - 456 µs, 2.61 nJ
     - 1.78 ms, 10.2 nJ
     - 7.10 ms, 40.6 nJ
   * - ss_cold, -40 °C
     - 1.85 µA
     - 205 µs, 0.61 nJ
     - 708 µs, 2.12 nJ
     - 2.72 ms, 8.13 nJ
     - 10.8 ms, 32.2 nJ
   * - ff_hot, 125 °C
     - 6.83 µA
     - 72 µs, 0.98 nJ
     - 275 µs, 3.72 nJ
     - 1.08 ms, 14.7 nJ
     - 4.32 ms, 58.5 nJ

The resolution figure of merit, the energy of a conversion times the square of its rms resolution, is 40.6 nJ × (0.183 °C)² = 1.36 nJ·K² at tt, M = 128, from the noise estimate.

8. Sensitivities
================

The model's ring and window runs at 25 °C on the nominal die give the code's sensitivity to VREF and to the supply, in degrees of the trimmed reading. VREF moves the ring through its rail, although the window itself is ratiometric.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF, 0.45 to 0.55 V
     - Supply, 1.62 to 1.98 V
     - Ratio slope
   * - tt
     - -0.33 °C/mV
     - 0.64 °C/V
     - 0.201 /K at 25 °C
   * - ss_cold
     - -0.28 °C/mV
     - 0.67 °C/V
     - 0.152 /K at -40 °C
   * - ff_hot
     - -0.35 °C/mV
     - 0.92 °C/V
     - 0.293 /K at 125 °C

A VREF that drifts by 1 mV between the trim and a reading therefore moves the reading by about 0.33 °C. The inaccuracy figure of Section 5 assumes a VREF that holds its value over -40 to 125 °C. A VREF that moves linearly with temperature is taken out by the trim, but its departure from the line through its values at 25 and 85 °C adds about 0.35 °C a millivolt, so a VREF whose bow stays within ±1 mV of that line over the range is needed to keep the error within 0.35 °C of the figures above. The supply bench reads its error as if the ratio were proportional to absolute temperature; with the slopes above its figure is about 1.3 times pessimistic at 27 °C.

9. Curves
=========

The ratio of ramp to ring period against temperature, at each corner, on the nominal dies (thick) and the mismatch samples (thin):

.. image:: ratio_temperature.png

The error after trim at M = 128 at each corner and sample, with the ±2 °C band:

.. image:: trim_error.png

The ratio change against supply, as temperature, at each corner and temperature end of the supply bench:

.. image:: supply_error.png

The three plots are drawn by ``doc/plots.py`` (``make plots``) from the model and supply runs of the sign-off named in Section 5.

10. Layout
==========

The window core (35,106 µm²) and the comparator (6,495 µm², two are used) are drawn by ``layout/window_core.py`` and signed off with zero DRC errors, a matched LVS and one row on each block alone. The control logic routes on sky130hd with the stock OpenROAD flow.

.. image:: window_osc_core.png

.. image:: window_cmp.png

11. Simulation notes
====================

ngspice holds res_xhigh_po flat over temperature, so every testbench scales the resistor lengths to the kit's coefficient at its corner and temperature (``oneslope/tempco.py``). The plain decks in benches/ run alone without that scaling, which moves their figures only at the ends of the temperature range. ngspice gives the res_xhigh_po body no thermal noise, so the model adds 4kT/R of R_b and R_w by hand. ngspice has no periodic noise analysis, so the resolution is an estimate from ``.noise`` at the operating point, averaged over the conversion from 1 Hz up.

The model's ring runs take each period from the first timing node's crossings over the last 20 periods of the run, with a relative tolerance of 1e-4 and a step limit of 1/340 of the expected period (4 ns at tt and 25 °C), and a run counts only when the two halves of those periods agree within 1e-4 and every period lies within 1 % of their mean. The noise estimate holds the bias, the rail, the ring's own bias network and one ring stage, whose pull-up and pull-down currents are each weighted by half of the period and added as correlated, which overstates the stage's own devices.
