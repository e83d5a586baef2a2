# =============================================================================
# vref_zero.py         outcome of conversions with VREF at 0 V
# =============================================================================
"""State at the end of whole-circuit conversions run with VREF at 0 V.

    vref_zero.py FOLDER

FOLDER holds the conversion runs of ``signoff sim signoff/oneslope.toml
conversion --at vref=0`` (their post step fails, because no ramp is
measured). For each run it prints the ring edges after the start request,
done, the code and the capacitor resets at the end of the run.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oneslope.periods import WaveformError, crossings, read_wrdata  # noqa: E402

START = 25e-6


def outcome(run):
    header = (run / "header.spice").read_text()
    supply = float(re.search(r"^\.param vdd=(\S+)", header, flags=re.MULTILINE).group(1))
    temp = re.search(r"^\.temp (\S+)", header, flags=re.MULTILINE).group(1)
    waves = read_wrdata(run / "conversion" / "conversion_wave.txt")
    time, clock = waves["v(lclk)"]
    edges = crossings(time, clock, supply / 2)
    fields = (run / "conversion" / "conversion_code.txt").read_text().split()
    if len(fields) < 4:
        raise WaveformError(f"{run.name}: no code line")

    def high(name):
        return int(waves[name][1][-1] > supply / 2)

    return (f"{run.name}: {temp} C, {supply} V, run ends at {time[-1] * 1e6:.1f} us, "
            f"{(edges > START).sum()} ring edges after the start request, done {high('v(done)')}, "
            f"code {int(float(fields[0]))}, rst_a {high('v(rst_a)')}, rst_b {high('v(rst_b)')}")


def main(folder):
    runs = sorted(path for path in Path(folder).iterdir() if (path / "conversion").is_dir())
    if not runs:
        raise WaveformError(f"no conversion runs in {folder}")
    for run in runs:
        print(outcome(run))


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (IndexError, OSError, KeyError, AttributeError, WaveformError) as error:
        print(f"vref_zero: {error}", file=sys.stderr)
        sys.exit(1)
