# =============================================================================
# agreement.py         model ratio against a whole-circuit conversion
# =============================================================================
"""Ring-to-window ratio of the model against a transistor conversion.

One whole-circuit conversion at M = 2 (benches/conversion.spice, resistors
scaled to the corner's temperature) gives the ratio of its mean ramp to its
mean ring period from its own waveforms (oneslope/periods.py, through the
conversion bench's post step). In the same run the model's ring and window
decks give their ratio at the same corner, temperature, supply and VREF.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from oneslope import tempco  # noqa: E402

import model as blocks  # noqa: E402
import scaled  # noqa: E402

class AgreementError(RuntimeError):
    pass


def conversion_ratio(folder, netlist, header, defined):
    run, _ = scaled.simulate(ROOT / "benches/conversion.spice", folder, netlist, header, defined)
    output = scaled.post_step(ROOT / "benches/conversion_post.py", run)
    figures = dict(match.groups() for match in map(scaled.FIGURE.match, output.splitlines()) if match)
    if "ratio" not in figures:
        raise AgreementError("the conversion printed no ratio")
    return float(figures["ratio"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    supply = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    temp = tempco.temperature(header_text)

    netlist, header, defined = scaled.scaled_netlist(folder)

    # The model decks read their header and netlist by temperature.
    (folder / f"header_{temp:+.0f}.spice").write_text(header_text)
    (folder / f"cells_{temp:+.0f}.spice").write_text(netlist.read_text())

    # The conversion and the model's ring and window runs are independent
    # single-threaded ngspice runs, each in its own folder, so they run side
    # by side: the conversion is the longest, and this bench is among the
    # last that the sign-off starts.
    with ThreadPoolExecutor(max_workers=1) as pool:
        conversion = pool.submit(conversion_ratio, folder, netlist, header, defined)
        ring = blocks.ring_run(folder, temp, supply, vref)[0]
        ramp = blocks.window_run(folder, temp, supply, vref, blocks.FIRST_RAMP)[0]
        converted = conversion.result()
    modelled = ramp / ring

    print(f"ratio_conversion = {converted:.5f}")
    print(f"ratio_model = {modelled:.5f}")
    print(f"ratio_error_pct = {100 * abs(modelled - converted) / converted:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, AgreementError, blocks.ModelBenchError, scaled.BenchError,
            tempco.TempcoError, blocks.kit.KitError, blocks.WaveformError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
