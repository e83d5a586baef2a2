# =============================================================================
# ripple.py            conversion ratio under square supply ripple
# =============================================================================
"""Whole-circuit conversions at M = 2 with and without supply ripple.

The ripple is a 100 mV peak-to-peak, 1 MHz square wave with 2 ns edges in
series with vdd, its rising edges at d + k us. Its phase against the trips
sets the shift, so a run is made at each delay d and the worst is the
row's figure. The ratio is the time from the release of capacitor a to the
trip of capacitor b over the mean ring period in between, from the run's
own waveforms. Its shift is converted to degrees as T * dr / r, which is
stricter than the ratio's own slope, because the ratio rises faster than
absolute temperature.

    ripple.py           the clean run and the worst delay in WORST
    ripple.py sweep     the clean run, SWEEP_COUNT delays over the period,
                        a finer set around the steepest and the worst, and
                        the worst again at half the step (make ripple-sweep)
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from oneslope.periods import WaveformError, crossings, read_wrdata, ring_window_ratio  # noqa: E402

import scaled  # noqa: E402

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

RIPPLE = 0.1
PERIOD_NS = 1000.0

# The step limit of every run. Halving it moved the worst phase's shift by
# less than 0.01 C in the sweep (runs/ripple.rst).
STEP_NS = 5.0

# The worst delay of the latest sweep (runs/ripple.rst), run in CI. Every
# delay is a whole number of ns.
WORST = (330.0,)

SWEEP_COUNT = 20
FINE_STEP_NS = 10.0

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
# The run starts from the operating point with one ring stage input held at
# ground, so the ring starts at once. rst_n is released at 2 us and the
# request comes at 10 us, which releases capacitor a near 19 us, once the
# ring has settled. The code outputs stay inside the logic, because only the
# ramps and the ring are read.

DECK = """* ripple: conversion at M = 2 under supply ripple
.include {header}
.include {netlist}
.include {kit}
.include {root}/circuits/window_osc.spice
.include {root}/circuits/oneslope_afe.spice

vsupply supply     0          {vdd}
{ripple_line}
rsupply ripple_top vdd        1
vsource vref_in    0          {vref}
rref    vref_in    vref       10k
xafe vdd 0 vref rst_a rst_b clk cmp_a cmp_b oneslope_afe

* host drive
vrst_n host_rst_n 0 pwl(0 0 2u 0 2.002u {vdd})
vstart host_start 0 pwl(0 0 10u 0 10.002u {vdd})
vsel   host_sel   0 0
rrst_n host_rst_n drv_rst_n 1k
rstart host_start drv_start 1k
rsel   host_sel   drv_sel   1k
xdrv_rst_n drv_rst_n 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xdrv_start drv_start 0 0 vdd vdd start sky130_fd_sc_hd__buf_1
xdrv_sel   drv_sel   0 0 vdd vdd sel   sky130_fd_sc_hd__buf_1

* control logic
xin_clk   clk   0 0 vdd vdd lclk   sky130_fd_sc_hd__buf_1
xin_rst_n rst_n 0 0 vdd vdd lrst_n sky130_fd_sc_hd__buf_1
xin_start start 0 0 vdd vdd lstart sky130_fd_sc_hd__buf_1
xin_sel   sel   0 0 vdd vdd lsel   sky130_fd_sc_hd__buf_1
xin_cmp_a cmp_a 0 0 vdd vdd lcmp_a sky130_fd_sc_hd__buf_1
xin_cmp_b cmp_b 0 0 vdd vdd lcmp_b sky130_fd_sc_hd__buf_1

abridge_in [lclk lrst_n lstart lsel lsel lcmp_a lcmp_b]
+          [dclk drst_n dstart dsel1 dsel0 dcmp_a dcmp_b] logic_in
actrl [dclk drst_n dstart dsel1 dsel0 dcmp_a dcmp_b]
+     [drst_a drst_b dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone]
+     oneslope_ctrl
abridge_out [drst_a drst_b ddone] [lrst_a lrst_b ldone] logic_out
xout_rst_a lrst_a 0 0 vdd vdd rst_a sky130_fd_sc_hd__buf_1
xout_rst_b lrst_b 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_1
xout_done  ldone  0 0 vdd vdd done  sky130_fd_sc_hd__buf_1

.model oneslope_ctrl d_cosim simulation="ivlng" sim_args=["{root}/build/logic/oneslope_ctrl.vvp"]
.model logic_in  adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.ic v(xafe.xring.n1)=0
.options method=trap reltol=1e-4

* The ceiling is the release near 19 us and two ramps of 56 us at tt, with
* room. done rises two ring cycles after the last trip.
.control
set num_threads=1
set wr_vecnames
save v(lclk) v(rst_a) v(rst_b) v(cmp_a) v(cmp_b) v(done)
stop when v(done) > {done_level}
tran {step}n 200u 0 {step}n
wrdata wave.txt v(lclk) v(rst_a) v(rst_b) v(cmp_a) v(cmp_b) v(done)
.endc
.end
"""


class RippleError(RuntimeError):
    pass


def ripple_line(delay_ns):
    if delay_ns is None:
        return "vripple supply     ripple_top 0"
    return (f"vripple supply     ripple_top pulse({-RIPPLE / 2:g} {RIPPLE / 2:g} {delay_ns:g}n 2n 2n "
            f"{PERIOD_NS / 2 - 2:g}n {PERIOD_NS:g}n)")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def first_after(times, moment, what):
    later = times[times > moment]
    if later.size == 0:
        raise WaveformError(f"no {what} after {moment:.4g} s")
    return float(later[0])


def conversion_ratio(path, supply):
    """Release of a to trip of b, over the mean ring period in between."""
    waves = read_wrdata(path)
    half = supply / 2
    if crossings(*waves["v(done)"], half).size != 1:
        raise WaveformError(f"{path.parent.name}: the conversion did not end with done")
    releases_a = crossings(*waves["v(rst_a)"], half, "fall")
    if releases_a.size != 1:
        raise WaveformError(f"{path.parent.name}: {releases_a.size} releases of capacitor a, expected one")
    release = float(releases_a[0])
    trip_a = first_after(crossings(*waves["v(cmp_a)"], half), release, "trip of a")
    release_b = first_after(crossings(*waves["v(rst_b)"], half, "fall"), trip_a - 1e-6, "release of b")
    trip_b = first_after(crossings(*waves["v(cmp_b)"], half), release_b, "trip of b")
    ratio = ring_window_ratio(*waves["v(lclk)"], half, [release], [trip_b])
    return ratio, trip_a - release, trip_b - release_b


def simulate(folder, name, delay_ns, step_ns, text):
    run = folder / name
    run.mkdir(exist_ok=True)
    (run / "run.sp").write_text(text.format(ripple_line=ripple_line(delay_ns), step=f"{step_ns:g}"))
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RippleError(f"{name}: ngspice exited with {result.returncode}, see {name}/run.log")
    return run / "wave.txt"


class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.supply = float(os.environ["SIGNOFF_VDD"])
        self.kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        netlist, _, _ = scaled.scaled_netlist(self.folder)
        # Braces of the template stay for the per-run fields.
        self.text = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, kit=scaled.kit.cell_spice(),
                                root=ROOT, vdd=self.supply, vref=float(os.environ["SIGNOFF_VREF"]),
                                half=self.supply / 2, done_level=0.86 * self.supply,
                                ripple_line="{ripple_line}", step="{step}")

    def runs(self, points):
        """Ratios of the (name, delay_ns, step_ns) points, run side by side."""
        workers = min(len(points), os.cpu_count() or 1)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            waves = {name: pool.submit(simulate, self.folder, name, delay, step, self.text)
                     for name, delay, step in points}
            return {name: conversion_ratio(future.result(), self.supply) for name, future in waves.items()}

    def shift_c(self, ratio, clean):
        return self.kelvin * (ratio - clean) / clean


def name_of(delay_ns, step_ns=STEP_NS):
    suffix = "" if step_ns == STEP_NS else "_half_step"
    return f"d{delay_ns:04.0f}{suffix}"


def report(bench, results, clean, delays):
    """Each delay's shift, and how much longer each ramp was than clean."""
    shifts = {}
    for delay in delays:
        name = name_of(delay)
        ratio, ramp_a, ramp_b = results[name]
        shifts[delay] = bench.shift_c(ratio, clean[0])
        print(f"shift_c_{name} = {shifts[delay]:.4f}")
        print(f"ramp_a_ns_{name} = {1e9 * (ramp_a - clean[1]):.2f}")
        print(f"ramp_b_ns_{name} = {1e9 * (ramp_b - clean[2]):.2f}")
    return shifts


def worst_of(shifts):
    return max(shifts, key=lambda delay: abs(shifts[delay]))


def fine_delays(coarse):
    """Delays FINE_STEP_NS apart on both sides of the worst coarse delay and
    across the steepest coarse interval."""
    delays = sorted(coarse)
    spacing = PERIOD_NS / len(delays)
    steps = int(round(spacing / FINE_STEP_NS))
    worst = worst_of(coarse)
    steepest = max(delays, key=lambda delay: abs(coarse[(delay + spacing) % PERIOD_NS] - coarse[delay]))
    starts = {(worst - spacing) % PERIOD_NS, worst, steepest}
    fine = {round((start + FINE_STEP_NS * index) % PERIOD_NS, 3) for start in starts for index in range(1, steps)}
    return sorted(fine - set(delays))


def main(mode):
    bench = Bench()
    if mode == "check":
        delays = list(WORST)
        results = bench.runs([("clean", None, STEP_NS)] + [(name_of(delay), delay, STEP_NS) for delay in delays])
    elif mode == "sweep":
        delays = [index * PERIOD_NS / SWEEP_COUNT for index in range(SWEEP_COUNT)]
        results = bench.runs([("clean", None, STEP_NS)] + [(name_of(delay), delay, STEP_NS) for delay in delays])
        fine = fine_delays({delay: bench.shift_c(results[name_of(delay)][0], results["clean"][0])
                            for delay in delays})
        results.update(bench.runs([(name_of(delay), delay, STEP_NS) for delay in fine]))
        delays = sorted(delays + fine)
    else:
        raise ValueError(f"unknown mode {mode!r}")

    clean = results["clean"]
    print(f"ratio_clean = {clean[0]:.5f}")
    shifts = report(bench, results, clean, delays)
    worst = worst_of(shifts)
    print(f"worst_delay_ns = {worst:.1f}")
    print(f"shift_c = {abs(shifts[worst]):.4f}")

    if mode == "sweep":
        # The worst delay and the clean run again at half the step
        half = STEP_NS / 2
        again = bench.runs([("clean_half", None, half), (name_of(worst, half), worst, half)])
        shift_half = bench.shift_c(again[name_of(worst, half)][0], again["clean_half"][0])
        print(f"shift_c_half_step = {abs(shift_half):.4f}")
        print(f"step_change_c = {abs(abs(shift_half) - abs(shifts[worst])):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "check")
    except (KeyError, OSError, RuntimeError, ValueError, scaled.tempco.TempcoError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
