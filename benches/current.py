# =============================================================================
# current.py           supply current of a running conversion
# =============================================================================
"""Mean supply current of the analog blocks and of the gate-level logic.

The analog share is the mean over the first whole ramp of a conversion, with
the control RTL in Icarus. The logic share is the mean over 20 counting
cycles of the synthesised kit-cell netlist, clocked by the ring block. Each
part has its own supply source, and the figure is their sum.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import scaled  # noqa: E402

KIT_CELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BITS = [f"c{bit}" for bit in range(15, -1, -1)]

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
save v(rst_a) v(cmp_a) i(vanalog)
tran 20n 130u
meas tran release when v(rst_a)={half} fall=1
meas tran trip when v(cmp_a)={half} rise=1 td=$&release
meas tran idd avg i(vanalog) from=$&release to=$&trip
let idd_analog_ua = idd * 1e6
print idd_analog_ua
.endc
.end
"""

# -----------------------------------------------------------------------------
# Logic share
# -----------------------------------------------------------------------------

LOGIC = """* current: gate-level logic over 20 counting cycles
.include {header}
.include {netlist}
.include {kit}
.include {root}/build/logic/oneslope_ctrl_gl.spice

vsupply supply  0 pwl(0 0 1u 0 3u {vdd})
rsupply supply  vdd 1
vlogic  vdd_logic 0 {vdd}
vsource vref_in 0 {vref}
rref    vref_in vref 10k

xbias vdd 0 ibias_ring ibias_rail ibias_ota ibias_cmp_a ibias_cmp_b ptat_bias
xrail vdd 0 vref ibias_rail rail ring_rail
xring vdd 0 rail ibias_ring clk ring_osc
xdummy_ota   ibias_ota   ibias_ota   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_cmp_a ibias_cmp_a ibias_cmp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_cmp_b ibias_cmp_b ibias_cmp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The gate-level logic leaves reset 30 us after power-up. Taken out of reset
* at 10 us, it released no capacitor within 65 us, and at 30 us it releases
* at 40 us. The cause is open (doc/failures.rst, 5.10).
vrst_n host_rst_n 0 pwl(0 0 30u 0 30.002u {vdd})
vstart host_start 0 pwl(0 0 32u 0 32.002u {vdd})
xdrv_rst_n host_rst_n 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xdrv_start host_start 0 0 vdd vdd start sky130_fd_sc_hd__buf_1

xlogic vdd_logic 0 clk rst_n start 0 0 0 0 rst_a rst_b {analog_bits} done oneslope_ctrl_gl

.control
set num_threads=1
save v(clk) v(rst_a) i(vlogic)
tran 20n 90u
meas tran release when v(rst_a)={half} fall=1
meas tran first when v(clk)={half} rise=1 td=$&release
meas tran last when v(clk)={half} rise=21 td=$&release
meas tran idd avg i(vlogic) from=$&first to=$&last
let idd_logic_ua = -idd * 1e6
print idd_logic_ua
.endc
.end
"""


def start(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(folder, name, process):
    output, _ = process.communicate()
    (folder / f"{name}.log").write_text(output)
    figure = f"idd_{name}_ua"
    for line in output.splitlines():
        if line.strip().startswith(figure):
            return float(line.split("=")[1])
    raise RuntimeError(f"{name}: ngspice printed no {figure} (exit {process.returncode}), "
                       f"see {folder / (name + '.log')}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist, _, _ = scaled.scaled_netlist(folder)

    values = dict(header=os.environ["SIGNOFF_HEADER"], netlist=netlist,
                  kit=KIT_CELLS, root=ROOT, vdd=vdd, vref=float(os.environ["SIGNOFF_VREF"]),
                  half=vdd / 2, digital_bits=" ".join("d" + bit for bit in BITS),
                  analog_bits=" ".join(f"code_{bit}" for bit in range(16)))
    shutil.copy(ROOT / "build/logic/oneslope_ctrl.vvp", folder / "oneslope_ctrl.vvp")

    # The two shares are separate single-threaded runs, side by side.
    runs = {name: start(folder, name, deck.format(**values))
            for name, deck in (("analog", ANALOG), ("logic", LOGIC))}
    analog = finish(folder, "analog", runs["analog"])
    logic = finish(folder, "logic", runs["logic"])
    print(f"idd_analog_ua = {analog:.3f}")
    print(f"idd_logic_ua = {logic:.3f}")
    print(f"idd_ua = {analog + logic:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, scaled.tempco.TempcoError) as error:
        print(f"current: {error}", file=sys.stderr)
        sys.exit(1)
