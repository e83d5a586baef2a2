==========================
Conversions at VREF of 0 V
==========================

A host that loses VREF must still see a defined result. The whole circuit was converted at ss_cold (1.62 V) with VREF at 0 V through its 10 kΩ source, at the corner's three runs of the conversion bench, with ``make vref-zero`` (``signoff sim signoff/oneslope.toml conversion --corner ss_cold --at vref=0``, then ``benches/vref_zero.py``). The bench releases ``rst_n`` at 20 µs and raises ``start`` at 25 µs, and the run ends at 330 µs or when ``done`` rises. The conversion bench's own post step failed on each run, because no ramp was measured.

The table below gives the state that ``benches/vref_zero.py`` read from the waveforms of the working tree that added the model bench.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Ring edges after the request
     - End of the run
     - done
     - code
     - Capacitor resets
   * - -40 °C (two runs)
     - 0
     - 330 µs
     - 0
     - 0
     - both held
   * - 125 °C
     - 9
     - 31.3 µs, when done rose
     - 1
     - 2
     - a held, b rising

At -40 °C the ring gave two edges during power-up and then stopped with its rail, so the logic never took the request. ``done`` stays low, the code stays at its reset value and both capacitors stay discharged, and the host must time out on ``done`` (datasheet, Section 4). At 125 °C the ring kept running. Both comparators read high at once, because every ramp starts at its trip level, so each ramp ended at its first synchronised trip and the conversion registered code 2, the latency L alone, far below any code of the temperature range. The run stops when ``done`` rises, and capacitor b's reset, set at the same ring edge, was still rising (0.55 V) in the last sample.
