# oneslope

oneslope is a ratiometric temperature-to-digital converter IP for the SKY130 process. A five-stage ring oscillator, starved by a PTAT current and supplied from a rail that a flipped voltage follower derives from VREF, is counted over M window ramps. Each ramp charges a MIM capacitor from ground with a mirrored copy of VREF/R and is stopped by a comparator at the same VREF, so the ramp lasts a fixed multiple of R·C and VREF drops out. The bias and window resistors are built from the same res_xhigh_po unit, so their spread and temperature coefficient cancel in the count, and the code is proportional to absolute temperature.

Two ramp capacitors take turns. The trip of one releases the other at once, without waiting for a ring edge, so the fraction of a ring period left at each trip carries into the next ramp and one count is one LSB of the whole conversion.

```
 vref --+---------------------------+-----------------------------+
        |                           |                             |
 +------v------+ rail +---------+  +v-----------------+ vcap_a  +-v------------+
 | ring_rail   |----->| ring_osc|  | window_osc       |-------->| window_cmp   | cmp_a
 +------^------+      +---^--+--+  | OTA, R, mirror,  | vcap_b  |   a and b    | cmp_b
        |                 |  | clk | 2 caps, switches |-------->|              |
 +------+-----------------+--+--+  +--^---------^-----+         +--^------+----+
 | ptat_bias                    |-----+         | rst_a, rst_b     |      |
 +------------------------------+---------------|------------------+      |
                                                |                         v
 start, sel[1:0], rst_n -->  oneslope_ctrl  ----+------------------> code[15:0], done
```

## 1. Ports

The IP has the following ports.

| Port       | Direction | Level          | Function                                  |
|------------|-----------|----------------|-------------------------------------------|
| vdd        | supply    | 1.62 to 1.98 V | shared with switching logic               |
| vss        | ground    | 0 V            |                                           |
| vref       | input     | 0.45 to 0.55 V | reference, gates only                     |
| rst_n      | input     | vdd logic      | asynchronous assert, synchronous release  |
| start      | input     | vdd logic      | level request, at least 10 µs high        |
| sel[1:0]   | input     | vdd logic      | 00, 01, 10, 11 select M = 2, 8, 32, 128   |
| code[15:0] | output    | vdd logic      | registered result                         |
| done       | output    | vdd logic      | high while code holds the last result     |

The code is the number of ring cycles over the M ramps plus the synchroniser latency L = 2 (logic/README.md). A request is accepted only when the logic is idle and `start` has been low since the previous acceptance, so a host may hold `start` high until `done` without starting a second conversion.

## 2. Repository

The blocks are in the following files.

| Path                              | Contents                                                    |
|-----------------------------------|-------------------------------------------------------------|
| circuits/ptat_bias.spice          | subthreshold beta-multiplier bias with start-up             |
| circuits/ring_rail.spice          | folded flipped voltage follower ring rail                   |
| circuits/ring_osc.spice           | current-starved ring, level shifter and clock buffer        |
| circuits/window_osc_core.spice    | drawn window core: OTA, follower, resistor, mirror, ramp capacitors |
| circuits/window_osc.spice         | window block, the core with its sense wire tied             |
| circuits/window_cmp.spice         | two-stage window comparator with hysteresis (drawn)         |
| circuits/oneslope_afe.spice       | analog top                                                  |
| logic/oneslope_ctrl.sv            | conversion control                                          |
| layout/window_core.py             | klayout.db script that draws the window core and comparator |
| flow/                             | stock OpenROAD flow settings and constraints of the logic   |
| benches/                          | ngspice decks and command benches                           |
| oneslope/periods.py               | period and ratio extraction                                 |
| oneslope/tempco.py                | res_xhigh_po temperature coefficient for bench netlists     |
| oneslope/model.py                 | code, trim, quantization and noise model                    |
| signoff/                          | sign-off configurations, locked limits, open items          |
| tests/                            | pytest tests, their cases and the planted faults            |
| doc/                              | datasheet, design review, design failures, plots            |
| runs/                             | recorded results of long runs, crossings and attempts       |

## 3. Use

Two commands do the whole set-up on a fresh machine, with `PDK_ROOT` pointing at the folder that holds the sky130A kit.

```
make convert    # one whole-circuit conversion at tt and 27 °C: code, ratio, conversion time
make test       # pytest, the logic tests and the sign-off of every configuration
```

`make convert` builds the Python environment, the control logic and the drawn window core, then runs the conversion bench, whose figures include `code`, `ratio` (mean ramp over mean ring period, from the waveforms) and `conversion_us`. `make test` also extracts the drawn blocks (`make extract`). CI runs the two in this order on a clean clone.

Every script, deck and test reaches the kit through `PDK_ROOT` alone, and the Makefile, `.ci/run` and the Python code stop with a message when it is unset or holds no sky130A. The plain decks in benches/ include `build/kit.spice`, which `make kit` writes from `PDK_ROOT`.

ngspice holds the kit's res_xhigh_po flat over temperature. Every bench therefore runs through `benches/scaled.py` or its own script, which copy the sign-off netlist with each resistor body length scaled to the kit's coefficients at the run's corner and temperature (`oneslope/tempco.py`). The block testbenches (`bias_tb`, `ring_tb`, `cmp_tb`, `window_headroom`) are plain ngspice decks, which also run on their own from benches/ with `ngspice -b` after `make kit`. Run so, their resistors are flat, which moves their figures only at the ends of the temperature range. `window_headroom` reads device probes and runs on the schematic alone.

`make crossings` runs each block's shortest bench at the crossings of the corners (runs/crossings.toml, outside CI), and `make pictures` redraws the layout pictures in doc/. Five more runs stay outside CI and are recorded under runs/: `make vref-zero` (conversions with VREF at 0 V), `make steps` (conversions at M = 8 from 27 to 37 °C), `make conversions` (conversions at M = 128 at each corner, hours each), `make ripple-sweep` (conversions at M = 2 under supply ripple at 32 delays, whose worst delay the ripple bench runs in CI) and `make curvature` (the model's ring and window runs on the nominal dies of the three corners, and the fixed trim term of `oneslope/model.py` that makes their largest error smallest, with every die's errors at it, from `benches/common_term.py`). `make curvature-check` runs the model's ring and window runs at tt, one worker a temperature (about four minutes by hand on the commit that moved it to the present rail, on a loaded machine), and fails when that term is more than 5 % from what the circuit now gives; the sign-off runs it for the planted circuit fault that bends the ratio's curve. `make plots` draws the datasheet's curves from the run folders of the last `make test`.

The datasheet is doc/datasheet.rst.

The project needs the `signoff` command, the project's sign-off tool, which is installed on the build machine and not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each specification row, bench and part that is not met or not built yet, with its reason. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, the stock OpenROAD flow (in `$FLOW_HOME`, /opt/orfs/flow by default), Magic, Netgen, KLayout with its Python module (in `$PYTHON_EXE`, /opt/eda/bin/python3 by default), and the sky130A kit under `$PDK_ROOT`. Python packages are numpy, scipy, pytest and matplotlib (for the datasheet plots), installed into `.venv` by the Makefile.

## 4. Results

Every figure below is taken with the resistor temperature coefficient restored. The window core and the comparator are simulated from their extracted layouts, and the bias, rail and ring from their schematics with estimated wire loads, so each transistor figure mixes the two. Each figure names the bench and corner that printed it. All are from `.ci/run` (`make convert`, then `make test`) on a clean clone of commit "Hold each comparator's tail to ground by 3 pF, so that the ripple row holds at every phase" (runs/cpu.rst, 85.2 minutes and 557 CPU-minutes on 8 cores, past the 30 minutes and 150 CPU-minutes set for it). Its last lines were SIGNOFF OPEN for oneslope, with only the items of `signoff/pending` open, and SIGNOFF PASS for the two drawn blocks.

| Figure                                     | Value                                                   | Bench, corner                   |
|--------------------------------------------|---------------------------------------------------------|---------------------------------|
| Code at M = 2, 27 °C                       | 84 (ratio 40.90, code_error 0)                          | conversion, tt                  |
| Conversion time from start at M = 2        | 123 µs at tt                                            | conversion, tt                  |
| Ring frequency                             | 739 kHz at 27 °C                                        | conversion, tt                  |
| Ramp, release to trip                      | 55.4 µs at 27 °C                                        | conversion, tt                  |
| code_error at every corner, -40 and 125 °C | 0 counts                                                | conversion                      |
| Supply error, 1.62 to 1.98 V               | 0.43 °C worst, at ff_hot and -40 °C (limit 1.5 °C)      | supply, every corner            |
| Ripple shift at the worst delay swept      | 0.166 °C at 330 ns (limit 0.3 °C)                       | ripple, tt; runs/ripple.rst     |
| Ramp change for VREF 0.45 to 0.55 V        | 0.69 % worst, ff_hot sample 1 (limit 1 %)               | window_vref, 5 samples a corner |
| Supply current at 1.8 V, 27 °C             | 4.06 µA                                                 | current, tt                     |
| Window loop phase margin                   | 71.8° worst (limit 45°)                                 | window_loop, every corner       |
| Ring rail loop phase margin                | 63.2° worst (limit 45°)                                 | rail_loop, every corner         |
| Comparator delay and rising threshold      | 254 ns at ss_cold, threshold 0.9 to 1.3 mV below VREF   | cmp_tb, window_cmp.toml         |
| Logic testbench and reset test             | 0 failures in 153 checks, 0 unknown outputs             | logic                           |
| Routed logic                               | setup slack 7.7 ns, hold slack 0.15 ns, 0 violations    | flow                            |
| Inaccuracy after trim, M = 128             | 3.51 °C worst, ff_hot sample 1; 1.44 to 3.03 °C at tt (limit 2.0 °C, missed) | model, 5 samples a corner |
| Resolution at M = 128                      | 0.213 °C rms at ff_hot, 0.183 at tt (limit 0.1 °C, missed, noise estimate) | model, every corner |
| Model ratio against a conversion           | 0.436 % worst, ss_cold (limit 0.5 %)                    | agreement, every corner         |

The drawn blocks are shown below. Each is signed off in its own configuration (signoff/window_osc_core.toml, signoff/window_cmp.toml), with zero DRC errors in the KLayout and Magic decks, a matched LVS and one row on the block alone. The window core is 35,106 µm² and the comparator 6,495 µm².

![window core](doc/window_osc_core.png)

![comparator](doc/window_cmp.png)

The crossings of the corners are recorded in runs/crossings.rst, and what the restored coefficient moved in runs/tempco.rst. `signoff/pending` lists what is not met or not built: the inaccuracy and resolution rows, which are missed after the attempts of the ring redesign (runs/attempts.rst, Sections 6 and 7). The 128-period transistor conversions on the present ring rail, one at each corner's own temperature, are recorded in runs/conversions.rst, all three with code_error 0. The ring's own currents are in runs/ring.rst, the transistor steps of finding R1 in runs/steps.rst and the conversions with VREF at 0 V in runs/vref_zero.rst. The design failures are in doc/failures.rst and the design review in doc/design_review.rst.

The ring rail's input device carries a current set by a resistor from the rail, which leaves the rail's departure from its 25 to 85 °C line within 0.38 to 0.51 % at -40 °C over every corner and sample measured, against 1.19 to 1.54 % with a copy of the PTAT current. It draws about 0.51 µA at tt and 25 °C, 73 nA more than before (a transient of the bias, rail and ring, outside the sign-off).
