=============================
Conversions in 2 °C steps
=============================

A conversion whose ramps all started at the same ring phase would count the same whole number of periods in every ramp, and its code would stay flat over several degrees (design review, R1). Six whole-circuit conversions at M = 8 were run at tt, 1.8 V, from 27 to 37 °C in 2 °C steps, with ``make steps`` (``signoff sim runs/steps.toml steps -j 6``, the conversion bench's deck with ``sel`` at 01, the resistor coefficient restored and the window core and comparator extracted), on the commit that added the datasheet. Each run took about 25 minutes on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Temperature
     - code
     - code_error
     - Ratio from the waveforms
     - Ring
     - Mean ramp
   * - 27 °C
     - 322
     - 0
     - 39.942
     - 720.0 kHz
     - 55.474 µs
   * - 29 °C
     - 325
     - 0
     - 40.248
     - 729.0 kHz
     - 55.208 µs
   * - 31 °C
     - 327
     - 0
     - 40.556
     - 738.2 kHz
     - 54.940 µs
   * - 33 °C
     - 329
     - 0
     - 40.855
     - 747.3 kHz
     - 54.670 µs
   * - 35 °C
     - 332
     - 0
     - 41.155
     - 756.4 kHz
     - 54.407 µs
   * - 37 °C
     - 334
     - 0
     - 41.453
     - 765.7 kHz
     - 54.140 µs

The code rises by 2 or 3 at every step, 12 counts over 10 °C, as eight times the ratio's rise of 1.51 predicts, and each code is floor(8 × ratio) + 1 + L with L = 2, the counting rule of ``oneslope/model.py``, at five of the six steps. At 29 °C eight times the ratio is 321.98 and the code is one count higher, within the one count that the rule allows for the ratio being a mean over the run. The ramps started within 0.64 mV of ground and tripped within 1.7 mV of VREF, and each later ramp started within 4.9 ns of the trip before it.
