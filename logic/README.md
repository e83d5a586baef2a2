# oneslope_ctrl

The conversion control counts ring clock edges over M window ramps and registers the count as the code. It runs on the ring clock alone, so it has no other clock and no timer.

## 1. Sequence

`start` is a level request. It is synchronised by two flip-flops and accepted only when the logic is idle and the synchronised `start` has been low since the previous acceptance. On acceptance `done` falls, `sel` is latched and both capacitors stay in reset for four more cycles. Capacitor a is then released on a ring edge and the counter starts.

When `cmp_a` rises, capacitor b is released at once through an asynchronous path, and two ring edges later the synchronised trip puts capacitor a back into reset. A capacitor is released only after at least four ring cycles of reset, and only while another ramp is due. After the M-th synchronised trip both capacitors are held, the code is registered and `done` rises. It stays high until the next accepted request.

A window that counts 4095 ring edges without a trip ends the conversion with the code at 16'hFFFF. A stopped ring gives no edge at all, so the host must time out on `done`.

## 2. Code

The code follows the equation below, where T_i is the i-th ramp from release to trip and T_ring is the ring period.

    code = (T_1 + T_2 + ... + T_M) / T_ring + L,  within one count

The synchroniser latency is L = 2 ring cycles. The Icarus test `tb_counting.sv` drives behavioural trips from 60.00 to 61.00 ring periods in steps of 0.05 at M = 128 and checks that (code − L)/M follows the ramp within 0.02. `tb_request.sv` holds `start` high past `done` and checks that no second conversion starts, then checks that a following 10 µs request is taken.

The sign-off testbench `benches/logic_tb.sv` checks the RTL against the counting rule above. Its window model gives every ramp its own length with a random fraction of a ring period, so the trips fall at every ring phase, and the reference code is the sum of the ramps that the testbench itself timed, over the ring period, plus L. It runs random ring periods from 555 to 4,000 ns and ramps of 17 to 90 periods at every M, and checks each code within one count, the number of ramps on each capacitor, at least four ring cycles of reset before each release, the first release on a ring edge and `code` steady while `done` is high. Its sequences are a `start` held past `done`, `sel` changed during a conversion, a reset in the middle of a conversion, a comparator that never trips (16'hFFFF), and at a 0.25 MHz ring a 50 ns `start` between edges (ignored), `done` and `code` read 1 µs after a request (the last result) and a reset during a conversion. `benches/logic_reset_tb.sv` asserts `rst_n` with the clock stopped and then running, releases it, and counts outputs that are unknown or not at their reset value, on the RTL and on the synthesised netlist with the kit's Verilog models. `benches/logic.py` runs both for the sign-off.

## 3. Ports

The module has the following ports.

| Port       | Direction | Function                                           |
|------------|-----------|----------------------------------------------------|
| clk        | input     | ring clock                                         |
| rst_n      | input     | asynchronous reset, released through a synchroniser |
| start      | input     | level request                                      |
| sel[1:0]   | input     | M = 2, 8, 32, 128                                  |
| cmp_a      | input     | comparator a, asynchronous                         |
| cmp_b      | input     | comparator b, asynchronous                         |
| rst_a      | output    | capacitor a reset, high to discharge               |
| rst_b      | output    | capacitor b reset, high to discharge               |
| code[15:0] | output    | registered result                                  |
| done       | output    | result valid                                       |

## 4. Builds

`make test` runs both Icarus tests. `make cosim` compiles the RTL for ngspice's d_cosim, and `make netlist` synthesises it with Yosys to sky130_fd_sc_hd cells and writes a SPICE subcircuit (`gl_to_spice.py`) for the supply current bench. Both outputs go to build/logic and are not committed.

The stock OpenROAD flow places and routes the RTL on sky130hd (`flow/config.mk`, `flow/constraint.sdc`), repairing the slow (ss, -40 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) corners. `benches/flow.py` runs it and times each corner in its own OpenROAD run (`flow/report.tcl`) with a 5 % derate. The ring clock is constrained at 400 ns, against 462 ns for the fastest ring, at ff_hot and 125 °C (`runs/conversions.rst`). `start`, `sel` and `rst_n` have no timed path, and the path from each comparator through the release gate to the other capacitor's reset has a 10 ns limit.
