# =============================================================================
# discharge.py         ramp capacitor discharge against the ring period
# =============================================================================
"""Window ramps and their discharge, counted in ring periods.

The logic may release a capacitor four ring cycles after its reset, so the
discharge settling time of window_tb is divided by the ring period that
ring_period gives at the same corner, temperature and supply. Both decks
run on the temperature-scaled netlist.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import scaled  # noqa: E402

BENCHES = Path(__file__).resolve().parent


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist, header, defined = scaled.scaled_netlist(folder)
    figures = {}
    for deck in ("window_tb.spice", "ring_period.spice"):
        _, printed = scaled.simulate(BENCHES / deck, folder, netlist, header, defined)
        for name, value in printed:
            print(f"{name} = {value}")
            figures[name] = float(value)
    if figures["ring_period_us"] <= 0:
        raise scaled.BenchError("ring period is not positive")
    print(f"settle_cycles = {figures['settle_us'] / figures['ring_period_us']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, scaled.BenchError, scaled.tempco.TempcoError) as error:
        print(f"discharge: {error}", file=sys.stderr)
        sys.exit(1)
