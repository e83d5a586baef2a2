===========================
Attempts on missed rows
===========================

Each attempt below names the design state (commit subject), the command that was run and the figure that it printed. All figures are from the schematic with estimated wire loads.

1. ripple_shift
===============

The limit is 0.3 °C at tt under a 100 mV peak-to-peak, 1 MHz square ripple with 2 ns edges. The run is ``signoff sim signoff/oneslope.toml ripple --corner tt``.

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
     - The comparator's bias gate lagged each supply edge, so its tail and second-stage currents jumped near the trip. Met.

The row is met from attempt 3 on.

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

After the bias-gate capacitor of ripple attempt 3 the same run gives 0.88 to 1.39 % at ff_hot. Four changes to keep the pair saturated at the ramp start were tried in the comparator bench and not kept (doc/failures.rst, 4.10), so they are not counted as attempts on this row.

The row stays open with 1.33 % at ff_hot as its best figure (1.39 % in the current design). The supply row gained more from attempt 2 than this row lost, so attempt 2 stands.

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
