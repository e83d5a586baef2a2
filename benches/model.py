# =============================================================================
# model.py             model figures from ring and window block runs
# =============================================================================
"""Ring period and window ramp against temperature, then the model's figures.

At each temperature the netlist's res_xhigh_po bodies are scaled to that
temperature, and two short runs start from their operating point: the
ring alone (bias, rail, ring and its load) until its last 20 periods have
settled, and the window alone (bias, window block, both comparators and
their loads) for one ramp of capacitor a. Every period and ramp is taken
from the waveform's crossings (oneslope/periods.py), never from a `meas`
with a delay, which ngspice can answer with a crossing before the delay.
The nominal die also runs both at 25 C against supply and VREF.

The noise runs at the model temperature nearest the corner's hold the
bias, the rail, the ring's own bias network and one ring stage, whose
timing current is read through a held output node, once with the stage
charging its node (pull-up half) and once discharging it (pull-down
half). The rail's noise moves the ring through its measured rail
sensitivity, and the window current's noise is read across R_w. The
thermal noise of R_b and R_w is added by hand, because ngspice's
res_xhigh_po body is silent. The noise figure is an estimate, because
ngspice has no periodic noise analysis.

    model.py              prints inaccuracy_c, resolution_c and the figures beside them

With ONESLOPE_MODEL_RUNS=curve in its environment, the bench makes the ring
and window runs alone, one worker a temperature, and prints the
curvature_fit that they give with the die's error at the fixed term and at
its own term. These are the trim term check's runs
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

from oneslope import kit, model, periods, tempco  # noqa: E402
from oneslope.periods import WaveformError  # noqa: E402

import scaled  # noqa: E402

TEMPS = (-40.0, -5.0, 25.0, 55.0, 85.0, 125.0)
SUPPLIES = (1.62, 1.98)
REFERENCES = (0.45, 0.55)

# The nominal die's ring runs at the two VREF values, for the rail
# sensitivity at the corner's temperature, and its ring and window runs at
# 25 C for the supply and VREF sensitivities. None stands for the corner's
# own supply or VREF.
RAIL_POINTS = (("_rail_low", REFERENCES[0]), ("_rail_high", REFERENCES[1]))
SENSITIVITY_POINTS = (("_vdd_low", SUPPLIES[0], None), ("_vdd_high", SUPPLIES[1], None),
                      ("_vref_low", None, REFERENCES[0]), ("_vref_high", None, REFERENCES[1]))

# Each ring run reads its last 20 periods, which must have settled: the
# means of their halves within 1e-4 and every period within 1 % of the mean.
# A run that has not settled is repeated with twice the time.
SETTLE = 12e-6
RELEASE = 3e-6
RING_PERIODS = 20
RING_HALVES = 1e-4
RING_SPREAD = 0.01

# A ring has settled, for the printed settling time, from the edge after
# which every period lies within 1e-3 of the settled mean.
SETTLED_WITHIN = 1e-3

# Each run stops a quarter past its expected end and is repeated with twice
# the time if the ring or ramp has not ended. The first guesses are the
# slowest ring, 4.5 us, and the longest ramp, 88 us, both at ss_cold and
# -40 C. A ring run with no period to start from is preceded by a short
# coarse run that finds one.
FIRST_RING = 4.5e-6
FIRST_RAMP = 88e-6
SCOUT_PERIODS = 3

# Time step limits of the ring runs, in steps a period, so that every ring
# is read to the same relative accuracy. At tt and 25 C, 340 steps a period
# (4 ns) read the period 6e-5 above a run at 1 ns, and 171 steps (8 ns) 3e-4
# above; runs at 185 steps a period left the halves of 20 periods 1.2e-4
# apart at tt and 55 C. A ring whose halves still differ is run again for
# longer at half the step, because its periods can scatter with the step as
# well as drift.
FINE_STEPS_PER_PERIOD = (340, 680, 1360)
COARSE_STEP = 20e-9

# Share of the ring period spent in pull-up and in pull-down ramps. Both
# halves charge the same MIM node through equal copies of the bias current,
# over about half the rail each.
PULL_UP_SHARE = 0.5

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

* The period is read on the first timing node, whose slow ramps interpolate
* well between time points; the clock's edges fall between them.
.option reltol=1e-4
.control
set num_threads=1
save v(xring.n1) i(vsupply) i(vbias) v(rail) v(xbias.src)
stop when v(xbias.src) < 0
stop when v(rail) < 0
tran 10n {stop} 0 {tmax}
wrdata ring.txt v(xring.n1) i(vsupply) i(vbias) v(rail) v(xbias.src)
.endc
.end
"""

WINDOW = """* model: window ramp
{common}
""" + WINDOW_BLOCKS + """{parks}

{homotopy}

.option reltol=1e-4
.control
set num_threads=1
save v(trip_a) v(rst_a) i(vsupply) v(xbias.src)
stop when v(xbias.src) < 0
tran 20n {stop}
wrdata window.txt v(trip_a) v(rst_a) i(vsupply) v(xbias.src)
.endc
.end
"""

# One ring stage on the ring's own bias network, with its input held at one
# side and its output held at mid-rail, so that the timing current of one
# half of the period flows through the sense source. Its noise is read as a
# voltage of 1 V/A.
STAGE_NOISE = """* model: ring stage current noise, {half_name} half
{common}
xrail      vdd 0 vref ibias_rail rail ring_rail
xring_bias rail 0 ibias_ring nbias ring_bias
xstage     rail 0 ibias_ring nbias stage_in stage_out ring_stage
vinput     stage_in {input_side} 0
vhold      stage_out 0 dc {hold}
hsense     sense 0 vhold 1
cw_sense   sense 0 1f
{parks}
""" + NOISE_INPUT + """{homotopy}

.control
set num_threads=1
op
let stage_na = abs(i(vhold)) * 1e9
let rb_mv = v(xbias.src) * 1e3
print stage_na rb_mv
noise v(sense) vnoise dec 10 1 10meg 1
setplot noise1
set wr_vecnames
wrdata stage_noise.txt all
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
    """A run whose waveform ended before a whole ramp or a settled ring."""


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



def deck(template, folder, temp, supply, vref, parks, stop=0.0, stepping="gmin", **fields):
    common = COMMON.format(header=folder / f"header_{temp:+.0f}.spice", netlist=folder / f"cells_{temp:+.0f}.spice",
                           kit=kit.cell_spice(), root=ROOT, supply=supply, vref=vref)
    park_lines = "".join(PARK.format(name=node, node=node) for node in parks)
    return template.format(common=common, parks=park_lines, supply=supply, half=supply / 2,
                           stop=f"{stop * 1e6:.2f}u", homotopy=STEPPING[stepping],
                           reset_a=f"pwl(0 {supply} {RELEASE} {supply} {RELEASE + 2e-9} 0)"
                           if template is WINDOW else supply, **fields)


def simulate(folder, name, text, figures):
    run = folder / name
    run.mkdir(exist_ok=True)
    for old in run.glob("*.txt"):
        old.unlink()
    (run / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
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


def stepped(folder, name, template, temp, supply, vref, parks, figures, stop=0.0, stepping="gmin", **fields):
    """A run that is repeated with the other stepping if its own one fails."""
    try:
        return simulate(folder, name, deck(template, folder, temp, supply, vref, parks, stop, stepping, **fields),
                        figures)
    except SteppingRange:
        other = "source" if stepping == "gmin" else "gmin"
        return simulate(folder, name, deck(template, folder, temp, supply, vref, parks, stop, other, **fields),
                        figures)


def core_run(folder, name, template, temp, supply, vref, parks, stop, stepping, file, names, **fields):
    """A transient run whose bias core and rail hold their own operating point, and its waveforms.

    The bias core's resistor carries a positive delta-Vbe of some tens of
    millivolts. Gmin stepping can land on a point with that node and the
    mirror gate near -0.8 V and some 60 uA in the core, or with the ring's
    rail below ground (doc/failures.rst, 8.4 and 8.7), so a run whose core
    node or rail leaves the range from ground to the supply is repeated
    with the other stepping.
    """
    bounded = ["core"] + [wave for wave in names if wave == "rail"]
    for choice in (stepping, "source" if stepping == "gmin" else "gmin"):
        run, _ = stepped(folder, name, template, temp, supply, vref, parks, [], stop, choice, **fields)
        # A false operating point steps the transient in fractions of a
        # nanosecond (doc/failures.rst, 8.10), so the decks stop it at its
        # first time point and it is repeated here with the other stepping.
        if "condition met: stop" in (run / "run.log").read_text():
            outside = ["core or rail"]
            continue
        waves = periods.read_wrdata(run / file, names=names + ["core"])
        outside = [wave for wave in bounded if not 0.0 < waves[wave][1].min() <= waves[wave][1].max() < supply]
        if not outside:
            return waves
    raise ModelBenchError(f"{name}: the {' and '.join(outside)} node leaves the range from ground to the supply "
                          f"with either stepping, see {run / 'run.log'}")


def adaptive(name, stop, attempt, growth=2.0):
    """A run that is repeated with more time while its waveform falls short, three tries in all."""
    for trial in range(3):
        try:
            return attempt(stop, trial)
        except ShortRun as error:
            reason = error
            stop *= growth
    raise ModelBenchError(f"{name}: {reason}, after three tries")


def settling_time(time, value, level, period):
    """Time of the edge after which every period lies within SETTLED_WITHIN of `period`."""
    edges = periods.crossings(time, value, level)
    off = np.flatnonzero(np.abs(np.diff(edges) - period) > SETTLED_WITHIN * period)
    return float(edges[off[-1] + 1] if off.size else edges[0])


def ring_run(folder, temp, supply, vref, expected=None, tag=""):
    """Settled ring period, supply and bias currents, rail and settling time."""
    name = f"ring_{temp:+.0f}{tag}"
    parks = ["ibias_ota", "ibias_cmp_a", "ibias_cmp_b"]

    def node_wave(stop, step):
        waves = core_run(folder, name, RING, temp, supply, vref, parks, stop, "gmin", "ring.txt",
                         ["node", "supply", "bias", "rail"], tmax=step)
        time, node = waves["node"]
        late = node[time > time[-1] / 2]
        return waves, time, node, (late.min() + late.max()) / 2

    if expected is None:
        _, time, node, level = node_wave(SETTLE + SCOUT_PERIODS * FIRST_RING, COARSE_STEP)
        edges = periods.crossings(time, node, level)
        edges = edges[edges > SETTLE]
        expected = float(np.mean(np.diff(edges))) if edges.size > 1 else FIRST_RING

    def attempt(stop, trial):
        waves, time, node, level = node_wave(stop, expected / FINE_STEPS_PER_PERIOD[trial])
        try:
            period, first, last = periods.settled_period(time, node, level, RING_PERIODS, RING_HALVES, RING_SPREAD)
        except WaveformError as error:
            raise ShortRun(f"{name}: {error}") from error
        return (period, -periods.window_mean(*waves["supply"], first, last),
                -periods.window_mean(*waves["bias"], first, last), periods.window_mean(*waves["rail"], first, last),
                settling_time(time, node, level, period))

    return adaptive(name, SETTLE + 1.25 * (RING_PERIODS + 2) * expected, attempt, growth=1.5)


def window_run(folder, temp, supply, vref, expected, tag=""):
    """Ramp of capacitor a from its release to the comparator's trip, and the window's supply current."""
    name = f"window_{temp:+.0f}{tag}"

    def attempt(stop, trial):
        waves = core_run(folder, name, WINDOW, temp, supply, vref, ["ibias_ring", "ibias_rail"], stop, "source",
                         "window.txt", ["trip", "reset", "supply"])
        releases = periods.crossings(*waves["reset"], supply / 2, "fall")
        if releases.size != 1:
            raise ModelBenchError(f"{name}: {releases.size} releases of capacitor a, not one")
        trips = periods.crossings(*waves["trip"], supply / 2, "rise")
        trips = trips[trips > releases[0]]
        if not trips.size:
            raise ShortRun(f"{name}: no trip after the release")
        return trips[0] - releases[0], -periods.window_mean(*waves["supply"], releases[0], trips[0])

    return adaptive(name, RELEASE + 1.25 * expected, attempt)


def stage_noise_run(folder, temp, supply, vref, half):
    """One ring stage's timing current and its noise, pull-up or pull-down half.

    The bias core's resistor carries a positive delta-Vbe of some tens of
    millivolts. Gmin stepping found a point with that node below ground at
    ff_hot and 85 C (doc/failures.rst, 8.4); such a run is repeated with
    source stepping, which found the core's own point.
    """
    parks = ["ibias_ota", "ibias_cmp_a", "ibias_cmp_b"]
    # The pull-up half charges the node with the stage input low, the
    # pull-down half discharges it with the input on the rail.
    fields = {"half_name": half, "input_side": "0" if half == "pull_up" else "rail", "hold": 0.6}
    for stepping in ("gmin", "source"):
        run, (stage_na, rb_mv) = stepped(folder, f"noise_{half}", STAGE_NOISE, temp, supply, vref, parks,
                                         ["stage_na", "rb_mv"], stepping=stepping, **fields)
        if 0.0 < rb_mv < supply * 1e3:
            return run, stage_na, rb_mv
    raise ModelBenchError(f"noise_{half}: the bias core's resistor node is at {rb_mv:.1f} mV with either stepping")


def stage_spectra(run):
    """Frequencies, total density and each device's density of a stage noise run, in A per root hertz."""
    waves = periods.read_wrdata(run / "stage_noise.txt")
    if "onoise_spectrum" not in waves:
        raise ModelBenchError(f"{run}: no onoise_spectrum in the stage noise file")
    freq, total = waves["onoise_spectrum"]
    devices = {}
    for name, (_, density) in waves.items():
        match = re.fullmatch(r"onoise\.m\.(.+)\.msky130_fd_pr__\w+", name)
        if match:
            devices[match.group(1)] = np.abs(density)
    if not devices:
        raise ModelBenchError(f"{run}: no device noise in the stage noise file")
    return freq, np.abs(total), devices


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


def ratio_point(folder, temp, supply, vref, ring_guess, ramp_guess, tag):
    """Ring-to-window ratio at one supply and VREF, from the nominal point's period and ramp as guesses."""
    period = ring_run(folder, temp, supply, vref, ring_guess, tag)[0]
    return window_run(folder, temp, supply, vref, ramp_guess, tag)[0] / period


def block_pair(folder, temp, supply, vref):
    """The ring and window runs at one temperature, from the first guesses."""
    period, _, _, rail, settle = ring_run(folder, temp, supply, vref)
    ramp, _ = window_run(folder, temp, supply, vref, FIRST_RAMP)
    return period, ramp, rail, settle


def printed_curve(ring, ramp, rail, settle):
    """The ratio's curve from the ring periods and ramps by temperature, each printed with the rail."""
    temps = sorted(ring)
    for temp in temps:
        print(f"ring_ns_{label(temp)} = {ring[temp] * 1e9:.3f}")
        print(f"ramp_us_{label(temp)} = {ramp[temp] * 1e6:.4f}")
        print(f"ratio_{label(temp)} = {ramp[temp] / ring[temp]:.5f}")
        print(f"rail_mv_{label(temp)} = {rail[temp] * 1e3:.2f}")
        print(f"ring_settle_us_{label(temp)} = {settle[temp] * 1e6:.2f}")
    return model.ratio_curve(np.array(temps), [ring[temp] for temp in temps], [ramp[temp] for temp in temps])


def printed_errors(curve):
    """The term that this die wants, and its errors at the fixed term and at that own term."""
    own = model.curvature_of(curve)
    print(f"curvature_fit = {own:.6e}")
    print(f"error_fixed_term_c = {np.max(np.abs(model.trimmed_error(curve, 128))):.4f}")
    print(f"error_own_term_c = {np.max(np.abs(model.trimmed_error(curve, 128, own))):.4f}")


def curve_sweep(folder, supply, vref):
    """The ratio's curve alone, one worker a temperature, and its fitted term."""
    with ThreadPoolExecutor(max_workers=min(len(TEMPS), os.cpu_count() or 1)) as pool:
        pairs = dict(zip(TEMPS, pool.map(lambda temp: block_pair(folder, temp, supply, vref), TEMPS)))
    curve = printed_curve(*({temp: pair[index] for temp, pair in pairs.items()} for index in range(4)))
    printed_errors(curve)


def ring_noise(folder, temp, supply, vref, ring_period):
    """Relative density of the ring period's noise from its stage currents, with its sources.

    Each half's timing current gives its share of the period through
    PULL_UP_SHARE. The two halves are added as correlated, which holds for
    the bias core and the ring's shared diodes and overstates the stage's
    own devices.
    """
    share = {"pull_up": PULL_UP_SHARE, "pull_down": 1.0 - PULL_UP_SHARE}
    total, sources, rb_mv, freq = 0.0, {}, None, None
    for half, weight in share.items():
        run, stage_na, rb_mv = stage_noise_run(folder, temp, supply, vref, half)
        print(f"stage_{half}_na = {stage_na:.3f}")
        half_freq, density, devices = stage_spectra(run)
        if freq is None:
            freq = half_freq
        elif not np.array_equal(freq, half_freq):
            raise ModelBenchError("the stage noise runs have different frequencies")
        total = total + weight * density / (stage_na * 1e-9)
        for device, part in devices.items():
            sources[device] = sources.get(device, 0.0) + weight * part / (stage_na * 1e-9)

    # largest sources at 10 Hz, as shares of the ring's noise power there
    at = int(np.argmin(np.abs(freq - 10.0)))
    power = {device: part[at] ** 2 for device, part in sources.items()}
    whole = sum(power.values())
    for device, part in sorted(power.items(), key=lambda item: -item[1])[:8]:
        name = re.sub(r"\W", "_", device)
        print(f"noise_share_{name} = {part / whole:.4f}")
    return freq, total, rb_mv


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
    ring, ramp, rail, settle = {}, {}, {}, {}
    ring_current, bias_current, window_current = {}, {}, {}
    ring_guess, ramp_guess = None, FIRST_RAMP
    for temp in TEMPS:
        ring[temp], ring_current[temp], bias_current[temp], rail[temp], settle[temp] = ring_run(
            folder, temp, supply, vref, ring_guess)
        ramp[temp], window_current[temp] = window_run(folder, temp, supply, vref, ramp_guess)
        # The next, warmer ring is faster by at least the ratio of absolute
        # temperatures, which shortens its run; a short run is repeated longer.
        index = TEMPS.index(temp)
        scale = (temp + model.KELVIN) / (TEMPS[index + 1] + model.KELVIN) if index + 1 < len(TEMPS) else 1.0
        ring_guess, ramp_guess = ring[temp] * scale, ramp[temp]
    curve = printed_curve(ring, ramp, rail, settle)

    # The ratio's slope converts ratio changes to degrees at this corner.
    print(f"slope_per_k = {model.slope(curve, corner_temp):.5f}")

    # Inaccuracy after trim
    printed_errors(curve)
    print(f"error_untrimmed_curvature_c = {np.max(np.abs(model.trimmed_error(curve, 128, 0.0))):.4f}")
    print(f"inaccuracy_c = {np.max(np.abs(model.trimmed_error(curve, 128))):.4f}")

    # Noise at the corner's temperature, nominal die only
    # The resolution row has no samples, so the mismatch samples skip the
    # noise and rail sensitivity runs.
    # The nominal die's rail and sensitivity runs need only the periods and
    # ramps above, and each has its own folder, so they run side by side
    # while the noise runs go on here.
    side = ThreadPoolExecutor(max_workers=len(RAIL_POINTS) + len(SENSITIVITY_POINTS)) if nominal else None
    if nominal:
        rail_points = {tag: side.submit(ring_run, folder, corner_temp, supply, point_vref, ring[corner_temp], tag)
                       for tag, point_vref in RAIL_POINTS}
        ratio_points = {tag: side.submit(ratio_point, folder, 25.0, point_supply or supply, point_vref or vref,
                                         ring[25.0], ramp[25.0], tag)
                        for tag, point_supply, point_vref in SENSITIVITY_POINTS}
        freq, ring_density, rb_mv = ring_noise(folder, corner_temp, supply, vref, ring[corner_temp])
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
        low, high = (rail_points[tag].result()[0] for tag, _ in RAIL_POINTS)
        rail_sensitivity = np.log(low / high) / (REFERENCES[1] - REFERENCES[0])
        print(f"ring_rail_sensitivity_per_v = {rail_sensitivity:.4f}")

        ring_relative = np.hypot(ring_density, rail_sensitivity * rail_density)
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
    current = (bias_current[corner_temp] + ring_current[corner_temp] + window_current[corner_temp]) * 1e6
    print(f"analog_current_ua = {current:.3f}")
    for count in model.PERIODS:
        time = model.conversion_time(ring[corner_temp], ramp[corner_temp], count)
        print(f"conversion_us_m{count} = {time * 1e6:.2f}")
        print(f"energy_nj_m{count} = {time * current * 1e-6 * supply * 1e9:.3f}")

    # Supply and VREF at 25 C, nominal die only
    if nominal:
        ratios = {tag: future.result() for tag, future in ratio_points.items()}
        side.shutdown()
        vdd_c = model.sensitivity_c(curve, 25.0, ratios["_vdd_low"], ratios["_vdd_high"],
                                    SUPPLIES[1] - SUPPLIES[0])
        vref_c = model.sensitivity_c(curve, 25.0, ratios["_vref_low"], ratios["_vref_high"],
                                     (REFERENCES[1] - REFERENCES[0]) * 1e3)
        print(f"supply_c_per_v = {vdd_c:.4f}")
        print(f"vref_c_per_mv = {vref_c:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, ModelBenchError, WaveformError, tempco.TempcoError,
            kit.KitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
