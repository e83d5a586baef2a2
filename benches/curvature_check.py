# =============================================================================
# curvature_check.py   the fixed trim term against the circuit's own
# =============================================================================
"""Check that CURVATURE in oneslope/model.py is the circuit's.

    curvature_check.py [RUN_FOLDER]

The fixed second-order trim term is taken once from the nominal dies of the
three corners (``make curvature``) and written into the product code, where
it lies within 1.1 % of the typical die's own term. A
circuit change that bends the ratio's curve leaves that constant stale, and
every trimmed die then carries the difference. This check runs the model
bench's ring and window runs at tt on the nominal die, one worker a
temperature (or reads RUN_FOLDER, the spec folder of a model run at tt),
takes the curvature_fit that it prints, and fails when the committed
term differs from it by more than TOLERANCE of its value.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oneslope import model  # noqa: E402

# Two model runs whose decks differed only in line order gave terms 0.1 %
# apart; a slip that bends the curve moves it by tens of percent.
TOLERANCE = 0.05

FIGURE = re.compile(r"^\s*curvature_fit\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class CheckError(RuntimeError):
    pass


def fitted_term(log_text):
    """The curvature_fit that one model run printed."""
    found = FIGURE.findall(log_text)
    if len(found) != 1:
        raise CheckError(f"the model run printed curvature_fit {len(found)} times, not once")
    return float(found[0])


def stale(fitted, committed, tolerance=TOLERANCE):
    """True when the committed term is further than tolerance from the fit."""
    if fitted == 0.0:
        raise CheckError("the model run fitted a zero term, against which no share can be taken")
    return abs(committed - fitted) > tolerance * abs(fitted)


def model_run():
    """Run the model bench's curve runs at tt on the nominal die, and return its spec folder.

    The sign-off command's own verdict on that run is not read here: only
    the bench's own output, which must hold the fitted term.
    """
    out = ROOT / "build" / "curvature_check"
    shutil.rmtree(out, ignore_errors=True)
    # The bench's ring and window runs alone, one worker a temperature
    env = dict(os.environ, ONESLOPE_MODEL_RUNS="curve")
    result = subprocess.run(["signoff", "sim", "signoff/oneslope.toml", "model", "--corner", "tt",
                             "--samples", "0", "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                            env=env)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return out / "spec"


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else model_run()
    log = spec / "model" / "tt" / "command.log"
    if not log.exists():
        raise CheckError(f"no model run at tt in {spec}")
    fitted = fitted_term(log.read_text())
    committed = model.CURVATURE
    if stale(fitted, committed):
        print(f"trim term stale: the circuit gives {fitted:.4e} /K and oneslope/model.py holds {committed:.4e} /K")
        return 1
    print(f"trim term matches: the circuit gives {fitted:.4e} /K and oneslope/model.py holds {committed:.4e} /K")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, CheckError) as error:
        print(f"curvature_check: {error}", file=sys.stderr)
        sys.exit(1)
