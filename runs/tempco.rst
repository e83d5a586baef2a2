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

Supply start
============

The supply and ripple benches first powered the analog top up from ground and released capacitor a at 60 µs. They now start from the operating point at their supply, with one ring stage input held at ground in that operating point so that the ring starts at once, and release at 20 µs. The runs below each took one point of the supply bench at its corner, the deck of the clean-clone run of commit "Run the supply points in turn within each run, run the drawn blocks' configurations first, and take the gate-level logic out of reset after the ring has settled" against the same deck started from the operating point (ratio of the ramp to the mean ring period, as ``benches/supply.py`` computes it).

.. list-table::
   :header-rows: 1

   * - Point
     - Powered up, release at 60 µs
     - Operating point, release at 15 µs
     - Relative change
   * - ss_cold, -40 °C, 1.62 V
     - 23.030229
     - 23.030200
     - -1.3e-6
   * - tt, -40 °C, 1.80 V
     - 28.750902
     - 28.753332
     - +8.5e-5
   * - ff_hot, 125 °C, 1.98 V
     - 58.031315
     - 58.023223
     - -1.4e-4

From the kick, the ring period was within 1e-4 of its final value by 9 µs at ff_hot and 125 °C and at ss_cold and -40 °C, and by 19 µs at tt and -40 °C, so the bench releases at 20 µs. The largest change, 1.4e-4, is 0.06 °C at 398 K, of the size of the scatter of single ring periods at ff_hot (about 1e-3 in these runs) over the ramp's 58 periods, about 1.3e-4. The same change to the tolerance would not do: at the default ``reltol`` the tt, -40 °C point moved by 3.1e-4, and Gear integration moved it by -2.9e-3, so both benches keep ``reltol`` 1e-4 and trapezoidal integration.

A release 40 µs after a power-up from ground was also tried at ss_cold, -40 °C and 1.62 V: its ramp was 2.6 µs shorter and its ratio 3 % low, so a start from ground needs more than 40 µs (doc/failures.rst, 5.12).

With the operating-point start, one supply run of three points at ff_hot and 125 °C took 7.6 minutes on a machine running five other simulations, and gave error_c 0.160 °C; the ripple bench at tt took 3.9 minutes and gave shift_c 0.175 °C (``signoff sim`` of the working tree of this change).
