# =============================================================================
# steps.py             whole-circuit conversion at M = 8, 32 or 128
# =============================================================================
"""One whole-circuit conversion at M = 8 (or --periods 32, 128).

The deck is the conversion bench's (benches/conversion.spice) with sel set
for M and a ceiling for M ramps. Its figures come from the same post step,
and the run's own CPU time is printed beside them.
"""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import scaled  # noqa: E402

# sel picks M = 2 << (2 sel) in the logic.
SELECT = {8: (0, 1), 32: (1, 0), 128: (1, 1)}


def child_cpu_s():
    """User and system time of this process's finished children, in seconds.

    The log of a .control run holds no analysis time, so the run's CPU time
    is taken from the operating system.
    """
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def changes(periods):
    """Deck lines for M ramps: sel, ceiling and the M printed with the code."""
    sel1, sel0 = SELECT[periods]
    # Start near 45 us at ss_cold, then M ramps of at most 84 us, plus 10 %
    ceiling = (45 + periods * 84) * 1.1
    return {
        "vsel1   host_sel1  0 0\n": f"vsel1   host_sel1  0 {'{vdd}' if sel1 else 0}\n",
        "vsel0   host_sel0  0 0\n": f"vsel0   host_sel0  0 {'{vdd}' if sel0 else 0}\n",
        "tran 20n 330u\n": f"tran 20n {ceiling:.0f}u\n",
        "echo $&code 2 ": f"echo $&code {periods} ",
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--periods", type=int, default=8, choices=sorted(SELECT))
    periods = parser.parse_args().periods

    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (ROOT / "benches/conversion.spice").read_text().replace("../circuits/", f"{ROOT}/circuits/")
    text = text.replace("../build/", f"{ROOT}/build/")
    for old, new in changes(periods).items():
        if text.count(old) != 1:
            raise scaled.BenchError(f"conversion.spice no longer holds {old.strip()!r} once")
        text = text.replace(old, new)
    deck = folder / f"conversion_m{periods}.spice"
    deck.write_text(text)

    netlist, header, defined = scaled.scaled_netlist(folder)
    before = child_cpu_s()
    run, figures = scaled.simulate(deck, folder, netlist, header, defined)
    cpu_min = (child_cpu_s() - before) / 60
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"cpu_min = {cpu_min:.2f}")
    sys.stdout.write(scaled.post_step(ROOT / "benches/conversion_post.py", run))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, scaled.BenchError, scaled.tempco.TempcoError) as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
