# =============================================================================
# plots.py             datasheet curves from a sign-off run
# =============================================================================
"""Draw the datasheet's curves from the run folders of a sign-off.

    plots.py SPEC_FOLDER OUT_FOLDER

SPEC_FOLDER is the spec folder of a run of signoff/oneslope.toml (for
example build/signoff/oneslope/spec after ``make test``). The PNG files in
doc/ that this script writes are generated, and the datasheet names the run
that made them.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oneslope import model  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class PlotError(RuntimeError):
    pass


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def ratios(found):
    """Model temperatures and ratios of one run."""
    points = []
    for name, value in found.items():
        match = re.fullmatch(r"ratio_([mp])(\d+)", name)
        if match:
            points.append(((-1 if match.group(1) == "m" else 1) * float(match.group(2)), value))
    if len(points) < 4:
        raise PlotError("a model run printed fewer than four ratios")
    points.sort()
    return np.array([temp for temp, _ in points]), np.array([ratio for _, ratio in points])


def model_runs(spec):
    runs = {}
    for folder in sorted((spec / "model").iterdir()):
        log = folder / "command.log"
        if log.exists():
            runs[folder.name] = ratios(figures(log))
    if not runs:
        raise PlotError(f"no model runs in {spec / 'model'}")
    return runs


def corner_of(name):
    return next(corner for corner in CORNERS if name.startswith(corner))


def ratio_plot(runs, target):
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    for name, (temps, ratio) in runs.items():
        nominal = "sample" not in name
        curve = model.ratio_curve(temps, np.ones(temps.size), ratio)
        grid = np.linspace(*model.RANGE_C, 100)
        axis.plot(grid, curve(grid), color=COLOURS[corner_of(name)], lw=1.6 if nominal else 0.6,
                  alpha=1.0 if nominal else 0.5, label=corner_of(name) if nominal else None)
        axis.plot(temps, ratio, "o", ms=3, color=COLOURS[corner_of(name)], alpha=1.0 if nominal else 0.5)
    axis.set_xlabel("Temperature (°C)")
    axis.set_ylabel("Ramp over ring period")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left")
    fig.tight_layout()
    fig.savefig(target)


def error_plot(runs, target):
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    grid = np.linspace(*model.RANGE_C, 166)
    for name, (temps, ratio) in runs.items():
        curve = model.ratio_curve(temps, np.ones(temps.size), ratio)
        nominal = "sample" not in name
        axis.plot(grid, model.trimmed_error(curve, 128, grid=grid), color=COLOURS[corner_of(name)],
                  lw=1.6 if nominal else 0.6, alpha=1.0 if nominal else 0.6,
                  label=corner_of(name) if nominal else None)
    axis.axhspan(-2.0, 2.0, color="0.9", zorder=0)
    axis.set_xlabel("Temperature (°C)")
    axis.set_ylabel("Error after trim at M = 128 (°C)")
    axis.grid(alpha=0.3)
    # Above the curves, where the legend hides none of them
    bottom, top = axis.get_ylim()
    axis.set_ylim(bottom, top + 0.35 * (top - bottom))
    axis.legend(loc="upper center", ncol=3)
    fig.tight_layout()
    fig.savefig(target)


def supply_plot(spec, target):
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    supplies = np.array([1.62, 1.80, 1.98])
    found_any = False
    for folder in sorted((spec / "supply").iterdir()):
        log = folder / "command.log"
        if not log.exists():
            continue
        found = figures(log)
        match = re.search(r"temp_(-?\d+)", folder.name)
        temp = float(match.group(1)) if match else 27.0
        values = np.array([found[f"ratio_vdd_{round(100 * supply)}"] for supply in supplies])
        error = (values / values[1] - 1.0) * (temp + model.KELVIN)
        axis.plot(supplies, error, "o--" if temp < 0 else "o-", color=COLOURS[corner_of(folder.name)], ms=3,
                  label=f"{corner_of(folder.name)}, {temp:.0f} °C")
        found_any = True
    if not found_any:
        raise PlotError(f"no supply runs in {spec / 'supply'}")
    axis.set_xlabel("Supply (V)")
    axis.set_ylabel("Ratio change as temperature (°C)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target)


def main(argv):
    if len(argv) != 2:
        raise PlotError("usage: plots.py SPEC_FOLDER OUT_FOLDER")
    spec, out = Path(argv[0]), Path(argv[1])
    runs = model_runs(spec)
    ratio_plot(runs, out / "ratio_temperature.png")
    error_plot(runs, out / "trim_error.png")
    supply_plot(spec, out / "supply_error.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, KeyError, ValueError, StopIteration, PlotError, model.ModelError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
