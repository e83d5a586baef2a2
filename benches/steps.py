# =============================================================================
# steps.py             whole-circuit conversion at M = 8
# =============================================================================
"""One whole-circuit conversion at M = 8, for the code against temperature.

The deck is the conversion bench's (benches/conversion.spice) with sel at
01 and a ceiling for eight ramps. Its figures come from the same post step.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import scaled  # noqa: E402

# Start near 45 us at ss_cold, then eight ramps of at most 84 us, plus 10 %
CHANGES = {
    "vsel0   host_sel0  0 0\n": "vsel0   host_sel0  0 {vdd}\n",
    "tran 20n 330u\n": "tran 20n 790u\n",
    "echo $&code 2 ": "echo $&code 8 ",
}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (ROOT / "benches/conversion.spice").read_text().replace("../circuits/", f"{ROOT}/circuits/")
    for old, new in CHANGES.items():
        if text.count(old) != 1:
            raise scaled.BenchError(f"conversion.spice no longer holds {old.strip()!r} once")
        text = text.replace(old, new)
    deck = folder / "conversion_m8.spice"
    deck.write_text(text)

    netlist, header, defined = scaled.scaled_netlist(folder)
    run, figures = scaled.simulate(deck, folder, netlist, header, defined)
    for name, value in figures:
        print(f"{name} = {value}")
    sys.stdout.write(scaled.post_step(ROOT / "benches/conversion_post.py", run))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, scaled.BenchError, scaled.tempco.TempcoError) as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
