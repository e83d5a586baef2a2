==========================================
Rows with the resistor coefficient restored
==========================================

ngspice holds the kit's res_xhigh_po flat over temperature, so the figures recorded before this change came from resistors at their 25 °C value. Every bench now runs on a copy of the netlist whose resistor bodies follow the kit's coefficients at the run's corner and temperature (``oneslope/tempco.py``). The resistors moved to the kit's 1.41 µm width at the same time, the ramp capacitors became MIM units, and the window core, then the comparator, were drawn and extracted. This record compares the rows before and after.

1. Runs
=======

The figures before are from the design of commit "Name the runs behind the failure notes, and add two bench failures", with flat resistors and schematics with estimated wire loads (README and runs/attempts.rst of that commit). The figures after are from ``make test`` on a clean clone of commit "Run the two current shares side by side on the scaled netlist, and check the layout tools in CI", with the coefficient restored, the window core extracted and the comparator still from its schematic, unless a row names another run. Each figure is the worst of its row's runs.

2. Operating points at the range ends
=====================================

The bias current and the ring moved as the coefficient predicts, while the ratio kept its first-order cancellation. The table below is from the conversion bench at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 °C before
     - -40 °C after
     - 125 °C before
     - 125 °C after
   * - PTAT current (``bias_startup``, ibias_na)
     - not recorded
     - 58.4 nA
     - not recorded
     - 177.7 nA
   * - Ring frequency
     - not recorded
     - 443 kHz
     - not recorded
     - 1230 kHz
   * - Ramp, release to trip
     - not recorded
     - 64.95 µs
     - not recorded
     - 43.59 µs
   * - Ratio, mean ramp over mean ring period
     - 27.10
     - 28.80
     - 53.58
     - 53.61

The ramps are about 5 % longer than the flat schematic's, because the extracted core carries about 250 fF of wiring and plate-edge capacitance on each ramp node. The slowest ring is 275 kHz at ss_cold and -40 °C (conversion bench), where the longest ramp is 83.9 µs. At ff_hot and 125 °C the ring runs at 1.71 MHz with 33.9 µs ramps.

3. Rows
=======

Each row's worst figure before and after is listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
     - Reading
   * - bias_startup
     - met
     - 2.35 µs (ss_cold, -40 °C)
     - The start-up stays fast with 15 % less current at -40 °C.
   * - rail_loop_stability
     - 55.5° worst
     - 53.4° (ff_hot, -40 °C)
     - Met.
   * - window_loop_stability
     - 72.1° at ff_hot
     - 71.8° (ff_hot, 125 °C), 72.2° in the window core's own configuration
     - Met.
   * - discharge_settle
     - 2.01 µs against 2.7 µs
     - 1.86 ring periods (ff_hot, 125 °C, 1.62 V) against 4
     - Now counted in periods of the ring at the same corner, temperature and supply.
   * - function_typical, function_corners
     - code_error 0
     - code_error 0 at every corner, -40 and 125 °C
     - Met. The ramp start, trip and gap rows are met with 1.96 mV, 1.48 mV and 4.63 ns at worst.
   * - supply_error
     - 0.30 °C
     - 0.30 °C (tt, -40 °C), 0.13 °C at ff_hot and 125 °C
     - Met. Four of the six runs of that clean clone did not finish within the bench's 15 minutes on a machine loaded by other runs, and the bench now stops each point at its trip.
   * - vref_ramp_change
     - 1.39 % (missed)
     - 0.70 % (ff_hot, sample 1)
     - Met with the smaller comparator pair (runs/attempts.rst, attempt 3).
