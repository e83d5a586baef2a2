==========================
Ring currents and charge
==========================

The ring's own currents were measured before its redesign, on the ring of commit "Print the ratio's curve in one place for the model bench and its curve runs, and name the runs behind two figures" with the bias and rail of that commit. The deck was a copy of the model bench's ring run (same headers and temperature-scaled netlists, 2 ns step limit) with 0 V sources at the drains of stage 1's two switches, at its MIM capacitor and at the ibias pin. Each current is the mean while the timing node n1 ramps between 0.25 and 0.5 of the rail. The node capacitance is the charge taken over that ramp divided by the voltage, and its gate and junction share is what the MIM does not hold. The run at ss_cold and -40 °C was too short and gave no figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (°C)
     - ibias (nA)
     - Pull-up (nA)
     - Pull-down (nA)
     - Off pull-down while rising (nA)
     - Pull-up switch while falling (nA)
     - Node / MIM (fF)
     - Gate and junction share
     - Period × ibias (fC)
   * - tt
     - -40 / 25 / 125
     - 58 / 95 / 178
     - 52 / 84 / 154
     - 29 / 53 / 116
     - 1.7 / 3.5 / 10.8
     - 0.4 / 0.9 / 9.5
     - 15.1 to 15.4 / 10.8
     - 15 to 17 %
     - 131 / 133 / 143
   * - ss_cold
     - 25 / 125
     - 81 / 157
     - 70 / 136
     - 38 / 85
     - 2.9 / 9.4
     - 0.5 / 1.9
     - 17.4 to 17.6 / 13.0
     - 14 to 15 %
     - 178 / 184
   * - ff_hot
     - -40 / 25 / 125
     - 70 / 113 / 207
     - 65 / 103 / 179
     - 38 / 69 / 145
     - 2.4 / 4.8 / 19.5
     - 0.7 / 2.7 / 39.7
     - 13.2 to 13.4 / 8.8
     - 18 to 19 %
     - 100 / 105 / 119
   * - ff_hot sample 1
     - -40 / 25 / 125
     - 55 / 94 / 184
     - 61 / 98 / 176
     - 23 / 45 / 109
     - 3.6 / 7.4 / 26.6
     - 0.4 / 1.9 / 34.1
     - 13.1 to 13.4 / 8.8
     - 17 to 19 %
     - 96 / 99 / 116

Single devices at ff and 125 °C with Vgs = 0 and Vds = 1.1 V explain the off currents. The pfet_01v8_lvt switch of w = 0.42 leaks 60 nA at l = 0.5, 7.4 nA at l = 1, 2.6 nA at l = 2 and 3.0 nA as two l = 1 devices in series, against 9 pA for a pfet_01v8 of l = 0.5 and 24 to 29 pA for the nfet_01v8 switch.

The measurements confirm three of the hypotheses. The lvt pull-up switch leaks about 40 nA against a 145 nA pull-down at ff and 125 °C, so the charge per period rises there. The pull-down current is only 0.5 to 0.7 of the pull-up, so the two edges' trip points do not cancel. Gate and junction capacitance holds 15 to 19 % of each timing node, rising with temperature. The copies from the bias are in weak inversion, and every mismatch sample's ring is slower than its nominal die's.

The present ring's settling time, the time of the edge after which every period lies within 1e-3 of the settled mean, is printed by every ring run of the model bench as ``ring_settle_us``. It is counted from the start of the run, where the operating point holds the ring at its balanced point. In the curve runs that set the fixed trim term (``make curvature``, on the ring rail with a resistor-fed input current) it was 8.6 to 13.0 µs at tt, 11.0 to 16.0 µs at ss_cold and 7.2 to 12.8 µs at ff_hot over -40 to 125 °C. Each ring run lasts 12 µs plus 1.25 times 22 expected periods and reads its last 20 periods, and the settling check on those periods, not the printed time, decides whether the run counts.
