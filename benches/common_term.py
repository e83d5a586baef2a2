# =============================================================================
# common_term.py       fixed trim term from the nominal dies' curves
# =============================================================================
"""Fixed second-order trim term from the model's runs at the three corners.

    common_term.py SPEC [TERM]

SPEC is a sign-off run folder (build/.../spec) whose model bench ran at tt,
ss_cold and ff_hot, in full or as curve runs. The ratio that each die's
command.log printed at the model temperatures gives its curve. The term is
the one that makes the largest error of the three nominal dies smallest,
or TERM when given. Every die found, samples included, is printed with its
own term and its errors at the fixed term and at its own term, with the
code's quantization at M = 128. A die whose run printed no curve is listed
with its reason, and the script then exits with an error.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oneslope import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RATIO = re.compile(r"^ratio_([mp])(\d+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class TermError(RuntimeError):
    pass


def curve_of(log):
    points = {(-1 if sign == "m" else 1) * float(value): float(ratio) for sign, value, ratio in RATIO.findall(log)}
    if len(points) < 4:
        raise TermError(f"{len(points)} ratios printed, at least 4 are needed")
    temps = sorted(points)
    ratios = np.array([points[temp] for temp in temps])
    return model.ratio_curve(temps, np.ones(len(temps)), ratios)


def curves(spec):
    """Each die's curve, and the reason for each die that printed none."""
    found, failed = {}, {}
    for log in sorted((spec / "model").glob("*/command.log")):
        try:
            found[log.parent.name] = curve_of(log.read_text())
        except (TermError, model.ModelError) as error:
            failed[log.parent.name] = str(error)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise TermError(f"no curve of the nominal die at {', '.join(missing)} in {spec}")
    return found, failed


def main(argv):
    if len(argv) not in (2, 3):
        raise TermError("usage: common_term.py SPEC [TERM]")
    found, failed = curves(Path(argv[1]))
    term = float(argv[2]) if len(argv) == 3 else model.common_curvature(found[corner] for corner in CORNERS)
    print(f"common_term = {term:.6e}")
    worst = 0.0
    for die, curve in found.items():
        own = model.curvature_of(curve)
        fixed = np.max(np.abs(model.trimmed_error(curve, 128, term)))
        worst = max(worst, fixed)
        print(f"{die}: own term {own:.4e}, error {fixed:.3f} at the fixed term, "
              f"{np.max(np.abs(model.trimmed_error(curve, 128, own))):.3f} at its own")
    print(f"worst_error_c = {worst:.4f}")
    # A die without a curve is a failure of the whole reading, after the rest.
    for die, reason in failed.items():
        print(f"{die}: no curve, {reason}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, TermError) as error:
        print(f"common_term: {error}", file=sys.stderr)
        sys.exit(1)
