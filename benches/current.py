# =============================================================================
# current.py           supply current of a running conversion
# =============================================================================
"""Mean supply current of the analog blocks and of the gate-level logic.

The analog share is the mean over the first whole ramp of a conversion, with
the control RTL in Icarus; the same run measures the ring period. The logic
share is the mean over 10 counting cycles of the synthesised kit-cell
netlist, clocked at 1.4 us through a kit buffer, scaled to the ring period
(its switching current goes with the clock rate). Each part has its own
supply source, and the figure is their sum.

In transistor-level runs the kit flip-flops of this netlist were seen to
change state with their clock steady, in runs clocked by the ring block and
in most runs clocked from a pulse source (doc/failures.rst, 5.10). This deck
follows the RTL's sequence, and the bench fails unless the capacitor is
released at the seventh clock edge after the start, as in the RTL.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import scaled  # noqa: E402

BITS = [f"c{bit}" for bit in range(15, -1, -1)]
CLOCK_NS = 1400.0

# -----------------------------------------------------------------------------
# Analog share
# -----------------------------------------------------------------------------

ANALOG = """* current: analog blocks over one ramp
.include {header}
.include {netlist}
.include {kit}
.include {root}/circuits/window_osc.spice
.include {root}/circuits/oneslope_afe.spice

vsupply supply  0 pwl(0 0 1u 0 11u {vdd})
rsupply supply  meter 1
vanalog meter   vdd 0
vlogic  vdd_logic 0 {vdd}
vsource vref_in 0 {vref}
rref    vref_in vref 10k
xafe vdd 0 vref rst_a rst_b clk cmp_a cmp_b oneslope_afe

vrst_n host_rst_n 0 pwl(0 0 20u 0 20.002u {vdd})
vstart host_start 0 pwl(0 0 25u 0 25.002u {vdd})
xdrv_rst_n host_rst_n 0 0 vdd_logic vdd_logic rst_n sky130_fd_sc_hd__buf_1
xdrv_start host_start 0 0 vdd_logic vdd_logic start sky130_fd_sc_hd__buf_1

xin_clk   clk   0 0 vdd_logic vdd_logic lclk   sky130_fd_sc_hd__buf_1
xin_rst_n rst_n 0 0 vdd_logic vdd_logic lrst_n sky130_fd_sc_hd__buf_1
xin_start start 0 0 vdd_logic vdd_logic lstart sky130_fd_sc_hd__buf_1
xin_cmp_a cmp_a 0 0 vdd_logic vdd_logic lcmp_a sky130_fd_sc_hd__buf_1
xin_cmp_b cmp_b 0 0 vdd_logic vdd_logic lcmp_b sky130_fd_sc_hd__buf_1
abridge_in [lclk lrst_n lstart lcmp_a lcmp_b] [dclk drst_n dstart dcmp_a dcmp_b] logic_in
actrl [dclk drst_n dstart zero zero dcmp_a dcmp_b] [drst_a drst_b {digital_bits} ddone] oneslope_ctrl
abridge_out [drst_a drst_b] [lrst_a lrst_b] logic_out
xout_rst_a lrst_a 0 0 vdd_logic vdd_logic rst_a sky130_fd_sc_hd__buf_1
xout_rst_b lrst_b 0 0 vdd_logic vdd_logic rst_b sky130_fd_sc_hd__buf_1
azero zero digital_zero
.model digital_zero d_pulldown
.model oneslope_ctrl d_cosim simulation="ivlng" sim_args=["oneslope_ctrl.vvp"]
.model logic_in  adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.control
set num_threads=1
save v(clk) v(rst_a) v(cmp_a) i(vanalog)
tran 20n 130u
meas tran release when v(rst_a)={half} fall=1
meas tran trip when v(cmp_a)={half} rise=1 td=$&release
meas tran idd avg i(vanalog) from=$&release to=$&trip
meas tran clk_first when v(clk)={half} rise=2 td=$&release
meas tran clk_last when v(clk)={half} rise=22 td=$&release
* ngspice can answer a td measure with a crossing before td
if trip < release
  echo "error: trip at $&trip s, before its release at $&release s"
end
if clk_first < release
  echo "error: ring crossing at $&clk_first s, before its release at $&release s"
end
let idd_analog_ua = idd * 1e6
let ring_period_ns = (clk_last - clk_first) / 20 * 1e9
print idd_analog_ua
print ring_period_ns
.endc
.end
"""

# -----------------------------------------------------------------------------
# Logic share
# -----------------------------------------------------------------------------

LOGIC = """* current: gate-level logic over 10 counting cycles
.include {header}
.include {kit}
.include {root}/build/logic/oneslope_ctrl_gl.spice
vlogic vdd_logic 0 {vdd}
vdd vdd 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 1u 1n 1n 0.7u 1.4u)
xb clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
vrst_n host_rst_n 0 pwl(0 0 2u 0 2.002u {vdd})
vstart host_start 0 pwl(0 0 4u 0 4.002u {vdd})
xdrv_rst_n host_rst_n 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xdrv_start host_start 0 0 vdd vdd start sky130_fd_sc_hd__buf_1
xlogic vdd_logic 0 clk rst_n start 0 0 0 0 rst_a rst_b {analog_bits} done oneslope_ctrl_gl
.control
set num_threads=1
save v(clk) v(rst_a) i(vlogic) i(vdd)
tran 20n 30u
meas tran release when v(rst_a)={half} fall=1
meas tran first when v(clk)={half} rise=1 td=$&release
meas tran last when v(clk)={half} rise=11 td=$&release
if first < release
  echo "error: clock crossing at $&first s, before its release at $&release s"
end
meas tran idd_core avg i(vlogic) from=$&first to=$&last
meas tran idd_clock avg i(vdd) from=$&first to=$&last
let idd_logic_ua = -(idd_core + idd_clock) * 1e6
let release_cycles = (release - 4.002e-6) / 1.4e-6
print idd_logic_ua
print release_cycles
.endc
.end
"""


def start(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(folder, name, process, *figures):
    output, _ = process.communicate()
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise RuntimeError(f"{name}: {errors[0].strip()}, see {folder / (name + '.log')}")
    found = {}
    for line in output.splitlines():
        key, _, value = line.partition("=")
        if key.strip() in figures:
            found[key.strip()] = float(value)
    missing = [figure for figure in figures if figure not in found]
    if missing:
        raise RuntimeError(f"{name}: ngspice printed no {', '.join(missing)} (exit {process.returncode}), "
                           f"see {folder / (name + '.log')}")
    return [found[figure] for figure in figures]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist, _, _ = scaled.scaled_netlist(folder)

    values = dict(header=os.environ["SIGNOFF_HEADER"], netlist=netlist,
                  kit=scaled.kit.cell_spice(), root=ROOT, vdd=vdd, vref=float(os.environ["SIGNOFF_VREF"]),
                  half=vdd / 2, digital_bits=" ".join("d" + bit for bit in BITS),
                  analog_bits=" ".join(f"code_{bit}" for bit in range(16)))
    shutil.copy(ROOT / "build/logic/oneslope_ctrl.vvp", folder / "oneslope_ctrl.vvp")

    # The two shares are separate single-threaded runs, side by side.
    runs = {name: start(folder, name, deck.format(**values))
            for name, deck in (("analog", ANALOG), ("logic", LOGIC))}
    analog, period = finish(folder, "analog", runs["analog"], "idd_analog_ua", "ring_period_ns")
    logic_at_clock, cycles = finish(folder, "logic", runs["logic"], "idd_logic_ua", "release_cycles")
    # Start is sampled at the first edge after it rises, 0.8 of a cycle later.
    if not 6.5 <= cycles <= 7.5:
        raise RuntimeError(f"logic: the capacitor was released {cycles:.2f} cycles after the start, "
                           "not at the seventh edge as in the RTL")
    logic = logic_at_clock * CLOCK_NS / period
    print(f"ring_period_ns = {period:.2f}")
    print(f"idd_analog_ua = {analog:.3f}")
    print(f"idd_logic_ua = {logic:.3f}")
    print(f"idd_ua = {analog + logic:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, scaled.tempco.TempcoError) as error:
        print(f"current: {error}", file=sys.stderr)
        sys.exit(1)
