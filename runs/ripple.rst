===============================
Supply ripple at every phase
===============================

The ripple row asks that a 100 mV peak-to-peak, 1 MHz square ripple with 2 ns edges on the supply shift the ratio by at most 0.3 °C at tt. The ripple comes from logic that shares the supply, so its phase against a conversion is arbitrary, and the row holds only if it holds at every phase.

``make ripple-sweep`` runs ``benches/ripple.py sweep`` through ``runs/ripple.toml`` at tt, 27 °C, 1.8 V, with VREF at 0.5 V through 10 kΩ. Each run is a whole-circuit conversion at M = 2 (``sel`` at 00): the bias, rail and ring schematics with their wire loads, the extracted window core and both extracted comparators, the resistor coefficient restored, and oneslope_ctrl (``d_cosim``) driving the pins through kit buffers. The run starts from the operating point with one ring stage input held at ground, ``rst_n`` rises at 2 µs and the request at 10 µs. The ripple is a ``pulse`` source in series with vdd, its rising edges at d + k µs. Every run uses trapezoidal integration, a relative tolerance of 1e-4 and a step limit of 5 ns, one ngspice process a run and eight runs at once.

The ratio is the time from the release of capacitor a to the trip of capacitor b over the mean ring period in between, each read from the run's own waveforms, and the shift is T·Δr/r against the run without ripple at the same step limit (``shift_c``). The sweep runs 20 delays 50 ns apart, then delays 10 ns apart on both sides of the worst of them and across the steepest interval between two of them, and then the worst delay and the clean run again at a step limit of 2.5 ns. Its rows in ``runs/ripple.toml`` are the worst shift (0.3 °C, as the ripple row) and the change of that shift with the halved step (0.01 °C). The ripple bench of ``signoff/oneslope.toml`` runs the clean run and the worst delay of the latest sweep below in CI, as ``WORST`` in ``benches/ripple.py``.

In every run with ripple the ring's edge near 10 µs comes later than in the clean run, so the request is taken one ring period sooner and capacitor a is released at 18.14 µs instead of 19.46 µs. The clean ring's period between its edges at 18.11 and 19.46 µs is 1351.49 ns, against a mean of 1351.48 ns from its release to its last trip, so the ring has settled before either release.

Sweep on the circuits of commit "Hold each comparator's tail to ground by 3 pF, so that the ripple row holds at every phase"
================================================================================================================================

``make ripple-sweep`` ran beside the sweep of the next section. Each run at 5 ns took 11 to 14 minutes of wall time with eight at once, except the first eight (20 to 21 minutes), which began while the other sweep shared the machine at the same priority; the other sweep then ran at the lowest priority. Each run at 2.5 ns took 16 to 17 minutes.

The clean ratio is 81.9623, with ramps of 55.137 µs (a) and 55.632 µs (b). The table gives each delay's shift and how much longer each ramp was than in the clean run.

.. list-table::
   :header-rows: 1

   * - Delay d (ns)
     - shift_c (°C)
     - Ramp a longer (ns)
     - Ramp b longer (ns)
   * - 0
     - +0.0255
     - +31.3
     - +37.0
   * - 50
     - +0.0634
     - +37.7
     - +46.7
   * - 100
     - +0.0979
     - +43.9
     - +53.9
   * - 150
     - +0.1270
     - +49.3
     - +59.1
   * - 200
     - +0.1317
     - +48.4
     - +63.3
   * - 250
     - +0.1309
     - +46.8
     - +67.2
   * - 300
     - +0.1423
     - +45.7
     - +73.4
   * - 310
     - +0.1481
     - +46.0
     - +75.3
   * - 320
     - +0.1567
     - +46.7
     - +77.8
   * - 330
     - +0.1661
     - +48.4
     - +79.7
   * - 340
     - +0.1644
     - +48.7
     - +78.6
   * - 350
     - +0.1619
     - +49.0
     - +77.4
   * - 360
     - +0.1602
     - +49.3
     - +76.3
   * - 370
     - +0.1590
     - +49.6
     - +75.1
   * - 380
     - +0.1567
     - +49.8
     - +73.9
   * - 390
     - +0.1547
     - +50.0
     - +72.7
   * - 400
     - +0.1528
     - +50.0
     - +71.4
   * - 450
     - +0.1381
     - +49.3
     - +64.1
   * - 500
     - +0.1284
     - +44.9
     - +51.8
   * - 510
     - +0.1089
     - +43.5
     - +45.8
   * - 520
     - +0.0962
     - +41.9
     - +42.3
   * - 530
     - +0.0837
     - +40.3
     - +39.0
   * - 540
     - +0.0732
     - +38.8
     - +36.1
   * - 550
     - +0.0612
     - +37.2
     - +33.3
   * - 600
     - +0.0144
     - +30.6
     - +22.5
   * - 650
     - -0.0266
     - +23.3
     - +15.6
   * - 700
     - -0.0326
     - +25.4
     - +12.4
   * - 750
     - -0.0402
     - +27.6
     - +7.7
   * - 800
     - -0.0793
     - +24.7
     - -3.0
   * - 850
     - -0.0628
     - +24.9
     - +4.4
   * - 900
     - -0.0425
     - +26.0
     - +12.5
   * - 950
     - -0.0142
     - +27.3
     - +24.0

The worst shift is +0.166 °C at d = 330 ns, where ramp b is longest, 80 ns longer than clean, and ramp a 48 ns longer. Over the period the shift runs from -0.079 to +0.166 °C, and it changes by at most 0.020 °C between delays 10 ns apart. At 2.5 ns the clean ratio is 81.9673 and the shift at 330 ns 0.1662 °C, a change of 0.0001 °C. Ramp a comes out 23 to 50 ns longer at every delay and ramp b -3 to 80 ns, and the ring's mean period from the release to the last trip is 1352.1 to 1352.3 ns at d = 800 and 330 ns against 1351.48 ns in the clean run, about 0.05 % slow, so the two partly cancel in the ratio.

The sweep printed ``worst_delay_ns = 330.0``, ``shift_c = 0.1661``, ``shift_c_half_step = 0.1662`` and ``step_change_c = 0.0001``, and both rows of ``runs/ripple.toml`` were met.

The capacitor moves only the window ramp part of the ratio. The model bench was run on commit "Give the agreement bench's side run one worker, since it submits one task" with ``signoff sim signoff/oneslope.toml model --corner C`` at tt, ss_cold and ff_hot, each with its five samples, and compared with the model bench of the clean-clone sign-off of runs/cpu.rst on this section's commit. The ring periods are the same at every temperature on every die. At 25 °C the ramps change by -4.8e-6 to +1.9e-4 on the nominal dies and by -1.4e-2 to +8.6e-3 on the samples; why the samples move more was not traced (their mismatch draws may fall differently with two more devices in each comparator). On the nominal dies their bow after a trim at 25 and 85 °C, over the ratio's slope, changes by +0.11, -0.02 and +0.12 °C at -40 °C and by -0.22, +0.17 and -0.23 °C at 125 °C (tt, ss_cold, ff_hot). Each die's inaccuracy changes by -0.22 to +0.09 °C (largest rise tt sample 5, 1.36 to 1.44 °C; ss_cold nominal 2.39 to 2.44 °C), and the worst die, ff_hot sample 1, goes from 3.69 to 3.51 °C.

Sweep on the circuits of commit "Give the agreement bench's side run one worker, since it submits one task"
===========================================================================================================

This sweep ran the same bench on the circuits and layouts of that commit, before each comparator had its tail capacitor (doc/failures.rst, 4.11). It ran beside the sweep of the section above, first at the same priority and then at the lowest. Each run at 5 ns took 11 to 18 minutes of wall time, except the first eight, which ran mostly at the lowest priority (61 to 67 minutes). Each run at 2.5 ns took 16 to 17 minutes.

The clean ratio is 81.9453, with ramps of 55.126 µs (a) and 55.620 µs (b).

.. list-table::
   :header-rows: 1

   * - Delay d (ns)
     - shift_c (°C)
     - Ramp a longer (ns)
     - Ramp b longer (ns)
   * - 0
     - -0.2623
     - -80.5
     - +42.5
   * - 50
     - -0.1845
     - -57.8
     - +50.5
   * - 100
     - -0.0949
     - -32.9
     - +59.4
   * - 150
     - +0.0019
     - -8.4
     - +69.7
   * - 200
     - +0.0988
     - +11.0
     - +85.0
   * - 250
     - +0.1859
     - +28.9
     - +104.9
   * - 300
     - +0.2940
     - +42.5
     - +132.4
   * - 310
     - +0.3171
     - +44.2
     - +139.3
   * - 320
     - +0.3404
     - +44.5
     - +147.3
   * - 330
     - +0.3619
     - +44.5
     - +155.4
   * - 340
     - +0.3815
     - +44.4
     - +162.6
   * - 350
     - +0.3934
     - +44.2
     - +167.2
   * - 360
     - +0.3945
     - +43.8
     - +168.0
   * - 370
     - +0.3879
     - +43.2
     - +165.9
   * - 380
     - +0.3761
     - +42.5
     - +162.0
   * - 390
     - +0.3600
     - +41.5
     - +156.8
   * - 400
     - +0.3415
     - +40.5
     - +150.3
   * - 450
     - +0.2122
     - +37.0
     - +103.4
   * - 500
     - +0.2054
     - +43.3
     - +90.9
   * - 550
     - +0.1143
     - +63.8
     - +26.2
   * - 600
     - +0.1323
     - +101.5
     - -4.6
   * - 610
     - +0.1465
     - +109.9
     - -8.4
   * - 620
     - +0.1365
     - +116.0
     - -17.7
   * - 630
     - +0.0870
     - +116.9
     - -36.7
   * - 640
     - +0.0080
     - +112.7
     - -61.4
   * - 650
     - -0.0390
     - +111.0
     - -76.8
   * - 700
     - -0.1543
     - +90.5
     - -97.8
   * - 750
     - -0.1620
     - +62.7
     - -72.2
   * - 800
     - -0.1539
     - +44.0
     - -49.9
   * - 850
     - -0.2070
     - -29.8
     - +5.6
   * - 900
     - -0.3046
     - -85.3
     - +27.1
   * - 950
     - -0.3142
     - -94.7
     - +34.9

The worst shift is +0.394 °C at d = 360 ns, where ramp b is 168 ns longer than clean and ramp a 44 ns longer. Over the period the shift runs from -0.314 to +0.394 °C, and from d = 600 to 700 ns it falls by 0.29 °C, by up to 0.079 °C in 10 ns. The shift passes 0.3 °C in magnitude at 12 of the 32 delays, from 310 to 400 ns and at 900 and 950 ns. At 2.5 ns the clean ratio is 81.9504 and the shift at 360 ns 0.3943 °C, a change of 0.0002 °C. Ramp a comes out -95 to +117 ns longer and ramp b -98 to +168 ns. The two sweeps' circuits differ only in the comparators' tail capacitors, so the difference between their ramps is the comparators' trips.

The sweep printed ``worst_delay_ns = 360.0``, ``shift_c = 0.3945``, ``shift_c_half_step = 0.3943`` and ``step_change_c = 0.0002``, and the row ``ripple_shift_every_phase`` was missed.
