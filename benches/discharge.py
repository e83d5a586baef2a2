# =============================================================================
# discharge.py         ramp capacitor discharge against the ring period
# =============================================================================
"""Window ramps and their discharge, counted in ring periods.

The logic may release a capacitor four ring cycles after its reset, so the
discharge settling time of window_tb is divided by the ring period that
ring_period gives at the same corner, temperature and supply: the mean of
the ten periods of its saved clock that follow 25 us. Both decks run on the
temperature-scaled netlist.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import scaled  # noqa: E402
from oneslope import periods  # noqa: E402

BENCHES = Path(__file__).resolve().parent
SETTLED = 25e-6
COUNT = 10


def ring_period(run, half):
    """Mean of the COUNT clock periods after SETTLED, from the run's saved clock."""
    time, clock = periods.read_wrdata(run / "ring_period.txt", names=["clock"])["clock"]
    edges = periods.crossings(time, clock, half)
    edges = edges[edges > SETTLED]
    if edges.size < COUNT + 1:
        raise scaled.BenchError(f"{max(edges.size - 1, 0)} ring periods after {SETTLED * 1e6:g} us, "
                                f"{COUNT} were needed")
    return float(np.mean(np.diff(edges[:COUNT + 1])))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist, header, defined = scaled.scaled_netlist(folder)
    figures = {}
    for deck in ("window_tb.spice", "ring_period.spice"):
        run, printed = scaled.simulate(BENCHES / deck, folder, netlist, header, defined)
        for name, value in printed:
            print(f"{name} = {value}")
            figures[name] = float(value)
    figures["ring_period_us"] = ring_period(run, figures["clock_half_v"]) * 1e6
    print(f"ring_period_us = {figures['ring_period_us']:.5f}")
    print(f"settle_cycles = {figures['settle_us'] / figures['ring_period_us']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, scaled.BenchError, scaled.tempco.TempcoError,
            periods.WaveformError) as error:
        print(f"discharge: {error}", file=sys.stderr)
        sys.exit(1)
