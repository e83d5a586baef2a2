# =============================================================================
# model.py             model figures from ring and window block runs
# =============================================================================
"""Ring period and window ramp against temperature, then the model's figures.

At each temperature the netlist's res_xhigh_po bodies are scaled to that
temperature, and two short runs start from their operating point: the
ring alone (bias, rail, ring and its load) for ten settled periods, and the
window alone (bias, window block, both comparators and their loads) for
one ramp of capacitor a. The nominal die also runs both at 25 C against
supply and VREF. Three .noise runs at the model temperature nearest the
corner's give the relative noise of the ring's bias current, of its rail
and of the window current, to which the thermal noise of R_b and R_w is
added by hand, because ngspice's res_xhigh_po body is silent. The noise
figure is an estimate, because ngspice has no periodic noise analysis.

    model.py              prints inaccuracy_c, resolution_c and the figures beside them

With ONESLOPE_MODEL_RUNS=curve in its environment, the bench makes the ring
and window runs alone, one worker a temperature, and prints the
curvature_fit that they give. These are the trim term check's runs
(benches/curvature_check.py). They start each temperature from the slowest
ring and longest ramp rather than from the temperature before, so they can
run at once.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from oneslope import model, tempco  # noqa: E402
from oneslope.periods import WaveformError  # noqa: E402

import scaled  # noqa: E402

KIT_CELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TEMPS = (-40.0, -5.0, 25.0, 55.0, 85.0, 125.0)
SUPPLIES = (1.62, 1.98)
REFERENCES = (0.45, 0.55)

# The ring period is within 1e-3 of its final value 12 us after the kick at
# every corner (supply bench: within 1e-4 by 19 us).
SETTLE = 12e-6
RELEASE = 3e-6

# Each run stops a quarter past its expected end, taken from the run before
# at the next temperature, and is repeated with twice the time if the ring
# or ramp has not ended. The first guesses are the slowest ring, 4.5 us,
# and the longest ramp, 88 us, both at ss_cold and -40 C.
FIRST_RING = 4.5e-6
FIRST_RAMP = 88e-6

PARK = """
xpark_{name} {node} {node} vdd_park vdd_park sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode in place of the absent block's input"""

COMMON = """.include {header}
.include {netlist}
.include {kit}
.include {root}/circuits/window_osc.spice

vsupply supply    0        {supply}
rsupply supply    vdd      1
vbias   bias_top  0        {supply}
rbias   bias_top  vdd_bias 1
vpark   vdd_park  0        {supply}
vsource vref_in   0        {vref}
rref    vref_in   vref     10k
xbias vdd_bias 0 ibias_ring ibias_rail ibias_ota ibias_cmp_a ibias_cmp_b ptat_bias
"""

RING_BLOCKS = """xrail vdd 0 vref ibias_rail rail ring_rail
xring vdd 0 rail ibias_ring clk ring_osc
xload clk 0 0 vdd vdd lclk sky130_fd_sc_hd__buf_1
"""

WINDOW_BLOCKS = """xwindow vdd 0 vref ibias_ota rst_a rst_b vcap_a vcap_b window_osc
xcmp_a  vdd 0 vref vcap_a ibias_cmp_a out_a window_cmp
xcmp_b  vdd 0 vref vcap_b ibias_cmp_b out_b window_cmp
xload_a out_a 0 0 vdd vdd trip_a sky130_fd_sc_hd__buf_1
xload_b out_b 0 0 vdd vdd trip_b sky130_fd_sc_hd__buf_1
vrst_a rst_a_in 0 {reset_a}
vrst_b rst_b_in 0 {supply}
xbuf_a rst_a_in 0 0 vdd vdd rst_a sky130_fd_sc_hd__buf_1
xbuf_b rst_b_in 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_1
"""

# The output noise alone is used, so the input of a .noise run is a source of
# its own.
NOISE_INPUT = """vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k
"""

RING = """* model: ring period
{common}
""" + RING_BLOCKS + """{parks}

* The operating point holds the ring at its balanced point; one stage input
* held at ground there starts it at once.
.ic v(xring.n1)=0
{homotopy}

.control
set num_threads=1
save v(lclk) i(vsupply) i(vbias)
tran 10n {stop}
meas tran first when v(lclk)={half} rise=1 td={settle}
meas tran last  when v(lclk)={half} rise=11 td={settle}
meas tran i_ring avg i(vsupply) from=$&first to=$&last
meas tran i_bias avg i(vbias) from=$&first to=$&last
let ring_ns = (last - first) / 10 * 1e9
let ring_ua = -i_ring * 1e6
let bias_ua = -i_bias * 1e6
print ring_ns ring_ua bias_ua
.endc
.end
"""

WINDOW = """* model: window ramp
{common}
""" + WINDOW_BLOCKS + """{parks}

{homotopy}

.control
set num_threads=1
save v(trip_a) v(rst_a) i(vsupply)
tran 20n {stop}
meas tran release when v(rst_a)={half} fall=1
meas tran trip    when v(trip_a)={half} rise=1 td=$&release
meas tran i_window avg i(vsupply) from=$&release to=$&trip
let ramp_us = (trip - release) * 1e6
let window_ua = -i_window * 1e6
print ramp_us window_ua
.endc
.end
"""

# The ring's bias current feeds a copy of the ring's input diode on a quiet
# supply, so that the test current's input-referred noise is that of the
# current alone. The rail's noise moves the ring through its rail
# sensitivity and is taken from the rail and ring themselves.
RING_NOISE = """* model: ring bias current noise
{common}
vsense ibias_ring copy_in 0
itest  0 copy_in dc 0 ac 1
xcopy  copy_in copy_in vdd_park vdd_park sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4 ad=0.348 as=0.348 pd=3.18 ps=3.18  $ size of the ring's input diode
{parks}
{homotopy}

.control
set num_threads=1
op
let bias_na = abs(i(vsense)) * 1e9
let rb_mv = v(xbias.src) * 1e3
print bias_na rb_mv
noise v(copy_in) itest dec 10 1 10meg
setplot noise1
wrdata ring_noise.txt inoise_spectrum
.endc
.end
"""

RAIL_NOISE = """* model: ring rail noise
{common}
""" + RING_BLOCKS + """{parks}

""" + NOISE_INPUT + """{homotopy}

.control
set num_threads=1
op
let rail_mv = v(rail) * 1e3
print rail_mv
noise v(rail) vnoise dec 10 1 10meg
setplot noise1
wrdata rail_noise.txt onoise_spectrum
.endc
.end
"""

WINDOW_NOISE = """* model: window current noise
{common}
""" + WINDOW_BLOCKS + """{parks}
{homotopy}

""" + NOISE_INPUT + """
.control
set num_threads=1
op
let rw_mv = v(xwindow.rw_top) * 1e3
print rw_mv
noise v(xwindow.rw_top) vnoise dec 10 1 10meg
setplot noise1
wrdata window_noise.txt onoise_spectrum
.endc
.end
"""


class ModelBenchError(RuntimeError):
    pass


class ShortRun(ModelBenchError):
    """A run that ended before its measures."""


class SteppingRange(ModelBenchError):
    """An operating point search that drove a resistor expression out of range."""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# Gmin stepping and source stepping can each drive a res_xhigh_po body
# expression out of range on the way to the operating point (doc/failures.rst,
# 5.7 and 5.13), an error that voids the run although the stepping recovers.
# A run that meets it is repeated with the other stepping.
STEPPING = {"gmin": "", "source": ".option gminsteps=0"}


def deck(template, folder, temp, supply, vref, parks, stop=0.0, stepping="gmin"):
    common = COMMON.format(header=folder / f"header_{temp:+.0f}.spice", netlist=folder / f"cells_{temp:+.0f}.spice",
                           kit=KIT_CELLS, root=ROOT, supply=supply, vref=vref)
    park_lines = "".join(PARK.format(name=node, node=node) for node in parks)
    return template.format(common=common, parks=park_lines, supply=supply, half=supply / 2,
                           stop=f"{stop * 1e6:.2f}u", settle=SETTLE, release=RELEASE,
                           release_end=RELEASE + 2e-9, homotopy=STEPPING[stepping],
                           reset_a=f"pwl(0 {supply} {RELEASE} {supply} {RELEASE + 2e-9} 0)"
                           if template is WINDOW else supply)


def simulate(folder, name, text, figures):
    run = folder / name
    run.mkdir(exist_ok=True)
    (run / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    # A measure past the end of the run fails first, and the lines that
    # use its value fail after it.
    if errors and "out of interval" in errors[0]:
        raise ShortRun(f"{name}: the run ended before its measures, see {run / 'run.log'}")
    if errors and "out of range for ^" in errors[0]:
        raise SteppingRange(f"{name}: {errors[0].strip()}, see {run / 'run.log'}")
    if result.returncode != 0 or errors:
        raise ModelBenchError(f"{name}: ngspice failed ({errors[:1] or result.returncode}), see {run / 'run.log'}")
    found = {}
    for line in result.stdout.splitlines():
        match = scaled.FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [figure for figure in figures if figure not in found]
    if missing:
        raise ModelBenchError(f"{name}: printed no {', '.join(missing)}, see {run / 'run.log'}")
    return run, [found[figure] for figure in figures]


def adaptive(folder, name, template, temp, supply, vref, parks, figures, stop, stepping):
    """A run that is repeated with twice the time while its measures fail."""
    for _ in range(3):
        try:
            return stepped(folder, name, template, temp, supply, vref, parks, figures, stop, stepping)[1]
        except ShortRun:
            stop *= 2
    raise ModelBenchError(f"{name}: no whole measure after three tries")


def stepped(folder, name, template, temp, supply, vref, parks, figures, stop=0.0, stepping="gmin"):
    """A run that is repeated with the other stepping if its own one fails."""
    try:
        return simulate(folder, name, deck(template, folder, temp, supply, vref, parks, stop, stepping), figures)
    except SteppingRange:
        other = "source" if stepping == "gmin" else "gmin"
        return simulate(folder, name, deck(template, folder, temp, supply, vref, parks, stop, other), figures)


def ring_run(folder, temp, supply, vref, expected, tag=""):
    stop = SETTLE + 1.25 * 11 * expected
    return adaptive(folder, f"ring_{temp:+.0f}{tag}", RING, temp, supply, vref,
                    ["ibias_ota", "ibias_cmp_a", "ibias_cmp_b"], ["ring_ns", "ring_ua", "bias_ua"], stop, "gmin")


def window_run(folder, temp, supply, vref, expected, tag=""):
    stop = RELEASE + 1.25 * expected
    return adaptive(folder, f"window_{temp:+.0f}{tag}", WINDOW, temp, supply, vref,
                    ["ibias_ring", "ibias_rail"], ["ramp_us", "window_ua"], stop, "source")


def ring_noise_run(folder, temp, supply, vref):
    """The bias copy's noise run, held to an operating point that the core can reach.

    The bias core's resistor carries a positive delta-Vbe of some tens of
    millivolts. Gmin stepping found a point with that node below ground and
    some 15 uA in the copy at ff_hot and 85 C (doc/failures.rst, 8.4); such
    a run is repeated with source stepping, which found the core's own point.
    """
    parks = ["ibias_rail", "ibias_ota", "ibias_cmp_a", "ibias_cmp_b"]
    figures = ["bias_na", "rb_mv"]
    for stepping in ("gmin", "source"):
        run, (bias_na, rb_mv) = stepped(folder, "ring_noise", RING_NOISE, temp, supply, vref, parks, figures,
                                        stepping=stepping)
        if 0.0 < rb_mv < supply * 1e3:
            return run, (bias_na, rb_mv)
    raise ModelBenchError(f"ring_noise: the bias core's resistor node is at {rb_mv:.1f} mV with either stepping")


def read_spectrum(path):
    try:
        rows = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise ModelBenchError(f"cannot read {path}: {error}") from error
    if rows.ndim != 2 or rows.shape[1] < 2 or rows.shape[0] < 10:
        raise ModelBenchError(f"{path}: no noise spectrum")
    return rows[:, 0], np.abs(rows[:, 1])


# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------

def resistance(cell, prefix, rs, temp):
    """Body resistance of a cell's res_xhigh_po string at temperature."""
    text = (ROOT / "circuits" / f"{cell}.spice").read_text()
    pattern = re.compile(rf"^{prefix}\d+\s.*sky130_fd_pr__res_xhigh_po\s+w=(\S+)\s+l=(\S+)", re.MULTILINE)
    units = pattern.findall(text)
    if not units:
        raise ModelBenchError(f"no {prefix} resistors in {cell}")
    body = sum(rs * (float(length) - tempco.LENGTH_OFFSET) / float(width) for width, length in units)
    return body * tempco.body_factor(temp, rs)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def label(temp):
    return f"{'m' if temp < 0 else 'p'}{abs(temp):.0f}"


def block_pair(folder, temp, supply, vref):
    """The ring and window runs at one temperature, from the first guesses."""
    ring_ns = ring_run(folder, temp, supply, vref, FIRST_RING)[0]
    ramp_us = window_run(folder, temp, supply, vref, FIRST_RAMP)[0]
    return ring_ns * 1e-9, ramp_us * 1e-6


def printed_curve(ring, ramp):
    """The ratio's curve from the ring periods and ramps by temperature, each printed."""
    temps = sorted(ring)
    for temp in temps:
        print(f"ring_ns_{label(temp)} = {ring[temp] * 1e9:.3f}")
        print(f"ramp_us_{label(temp)} = {ramp[temp] * 1e6:.4f}")
        print(f"ratio_{label(temp)} = {ramp[temp] / ring[temp]:.5f}")
    return model.ratio_curve(np.array(temps), [ring[temp] for temp in temps], [ramp[temp] for temp in temps])


def curve_sweep(folder, supply, vref):
    """The ratio's curve alone, one worker a temperature, and its fitted term."""
    with ThreadPoolExecutor(max_workers=min(len(TEMPS), os.cpu_count() or 1)) as pool:
        pairs = dict(zip(TEMPS, pool.map(lambda temp: block_pair(folder, temp, supply, vref), TEMPS)))
    curve = printed_curve({temp: pair[0] for temp, pair in pairs.items()},
                          {temp: pair[1] for temp, pair in pairs.items()})
    print(f"curvature_fit = {model.curvature_of(curve):.6e}")


def main():
    runs = os.environ.get("ONESLOPE_MODEL_RUNS", "all")
    if runs not in ("all", "curve"):
        raise ModelBenchError(f"ONESLOPE_MODEL_RUNS is {runs!r}, not all or curve")
    curve_only = runs == "curve"
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    supply = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    # Noise, time and energy are taken at the model temperature nearest the
    # corner's own (25 C for tt at 27 C).
    corner_temp = min(TEMPS, key=lambda temp: abs(temp - float(os.environ["SIGNOFF_TEMP"])))
    rs = tempco.sheet_resistance(header)
    nominal = not re.search(r"MC_MM_SWITCH\s*=\s*1", header)

    cells = [name for name in scaled.subcircuits(netlist) if (ROOT / "circuits" / f"{name}.spice").exists()]
    expected = scaled.cell_resistors(cells)
    # Each temperature gets its own header and scaled netlist.
    if len(tempco.TEMP.findall(header)) != 1:
        raise ModelBenchError("the header does not set one temperature")
    for temp in TEMPS:
        (folder / f"header_{temp:+.0f}.spice").write_text(tempco.TEMP.sub(f".temp {temp:g}", header))
        (folder / f"cells_{temp:+.0f}.spice").write_text(
            tempco.scale_netlist(netlist, rs, temp, expected=expected))

    if curve_only:
        curve_sweep(folder, supply, vref)
        return

    # Ring and window against temperature
    ring, ramp, ring_current, bias_current, window_current = {}, {}, {}, {}, {}
    ring_guess, ramp_guess = FIRST_RING, FIRST_RAMP
    for temp in TEMPS:
        ring_ns, ring_current[temp], bias_current[temp] = ring_run(folder, temp, supply, vref, ring_guess)
        ramp_us, window_current[temp] = window_run(folder, temp, supply, vref, ramp_guess)
        ring[temp], ramp[temp] = ring_ns * 1e-9, ramp_us * 1e-6
        ring_guess, ramp_guess = ring[temp], ramp[temp]
    curve = printed_curve(ring, ramp)

    # The ratio's slope converts ratio changes to degrees at this corner.
    print(f"slope_per_k = {model.slope(curve, corner_temp):.5f}")

    # Inaccuracy after trim
    error = model.trimmed_error(curve, periods=128)
    print(f"curvature_fit = {model.curvature_of(curve):.6e}")
    print(f"error_untrimmed_curvature_c = {np.max(np.abs(model.trimmed_error(curve, 128, 0.0))):.4f}")
    print(f"inaccuracy_c = {np.max(np.abs(error)):.4f}")

    # Noise at the corner's temperature
    run, (bias_na, rb_mv) = ring_noise_run(folder, corner_temp, supply, vref)
    freq, bias_density = read_spectrum(run / "ring_noise.txt")
    run, (rail_mv,) = stepped(folder, "rail_noise", RAIL_NOISE, corner_temp, supply, vref,
                              ["ibias_ota", "ibias_cmp_a", "ibias_cmp_b"], ["rail_mv"])
    rail_freq, rail_density = read_spectrum(run / "rail_noise.txt")
    run, (rw_mv,) = stepped(folder, "window_noise", WINDOW_NOISE, corner_temp, supply, vref,
                            ["ibias_ring", "ibias_rail"], ["rw_mv"], stepping="source")
    window_freq, window_density = read_spectrum(run / "window_noise.txt")
    if not (np.array_equal(freq, window_freq) and np.array_equal(freq, rail_freq)):
        raise ModelBenchError("the noise runs have different frequencies")

    # The rail follows VREF, so the ring's period against VREF gives its rail
    # sensitivity.
    low = ring_run(folder, corner_temp, supply, REFERENCES[0], ring[corner_temp], "_rail_low")[0]
    high = ring_run(folder, corner_temp, supply, REFERENCES[1], ring[corner_temp], "_rail_high")[0]
    rail_sensitivity = np.log(low / high) / (REFERENCES[1] - REFERENCES[0])
    print(f"ring_rail_sensitivity_per_v = {rail_sensitivity:.4f}")

    ring_relative = np.hypot(bias_density / (bias_na * 1e-9), rail_sensitivity * rail_density)
    window_relative = window_density / (rw_mv * 1e-3)
    r_b = resistance("ptat_bias", "xrb", rs, corner_temp)
    r_w = resistance("window_osc_core", "xrw", rs, corner_temp)
    # A noise voltage in series with R_b moves the PTAT current by v / V(R_b),
    # and one across R_w moves the window current by v / V(R_w).
    rb_relative = model.resistor_density(r_b, corner_temp) * r_b / (rb_mv * 1e-3)
    rw_relative = model.resistor_density(r_w, corner_temp) * r_w / (rw_mv * 1e-3)

    duration = 128 * ramp[corner_temp]
    silent = np.hypot(model.averaged(freq, ring_relative, duration),
                      model.averaged(freq, window_relative, duration))
    relative = np.hypot(model.averaged(freq, np.hypot(ring_relative, rb_relative), duration),
                        model.averaged(freq, np.hypot(window_relative, rw_relative), duration))
    if not relative > silent * (1 + 1e-6):
        raise ModelBenchError("the resistors' thermal noise did not move the noise estimate")
    print(f"noise_c_estimate_without_resistors = {model.noise_c(curve, corner_temp, silent):.5f}")
    print(f"noise_c_estimate = {model.noise_c(curve, corner_temp, relative):.5f}")
    print(f"quantization_c = {model.quantization_c(curve, corner_temp, 128):.5f}")
    print(f"resolution_c = {model.resolution_c(curve, corner_temp, 128, relative):.5f}")

    # Conversion time and energy at the corner's temperature
    current = bias_current[corner_temp] + ring_current[corner_temp] + window_current[corner_temp]
    print(f"analog_current_ua = {current:.3f}")
    for periods in model.PERIODS:
        time = model.conversion_time(ring[corner_temp], ramp[corner_temp], periods)
        print(f"conversion_us_m{periods} = {time * 1e6:.2f}")
        print(f"energy_nj_m{periods} = {time * current * 1e-6 * supply * 1e9:.3f}")

    # Supply and VREF at 25 C, nominal die only
    if nominal:
        ratios = {}
        for tag, point_supply, point_vref in (("_vdd_low", SUPPLIES[0], vref), ("_vdd_high", SUPPLIES[1], vref),
                                             ("_vref_low", supply, REFERENCES[0]),
                                             ("_vref_high", supply, REFERENCES[1])):
            ring_ns = ring_run(folder, 25.0, point_supply, point_vref, ring[25.0], tag)[0]
            ramp_us = window_run(folder, 25.0, point_supply, point_vref, ramp[25.0], tag)[0]
            ratios[tag] = ramp_us * 1e3 / ring_ns
        vdd_c = model.sensitivity_c(curve, 25.0, ratios["_vdd_low"], ratios["_vdd_high"],
                                    SUPPLIES[1] - SUPPLIES[0])
        vref_c = model.sensitivity_c(curve, 25.0, ratios["_vref_low"], ratios["_vref_high"],
                                     (REFERENCES[1] - REFERENCES[0]) * 1e3)
        print(f"supply_c_per_v = {vdd_c:.4f}")
        print(f"vref_c_per_mv = {vref_c:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, ModelBenchError, WaveformError, tempco.TempcoError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
