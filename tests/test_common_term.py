# =============================================================================
# test_common_term.py  tests of the fixed trim term reading
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import common_term  # noqa: E402

TEMPS = (-40, -5, 25, 55, 85, 125)


def log_of(beta):
    """Printed ratios of 40 (1 + 3e-3 (T - 25) + beta (T - 25)(T - 85))."""
    lines = []
    for temp in TEMPS:
        ratio = 40.0 * (1.0 + 3e-3 * (temp - 25) + beta * (temp - 25) * (temp - 85))
        lines.append(f"ratio_{'m' if temp < 0 else 'p'}{abs(temp)} = {ratio:.6f}")
    return "\n".join(lines) + "\n"


def spec_with(tmp_path, logs):
    for die, text in logs.items():
        folder = tmp_path / "model" / die
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


@pytest.mark.parametrize("betas", [(1e-6, 2e-6, 3e-6), (3e-6, 2e-6, 1e-6)])
def test_common_term_lies_within_the_dies_own_terms(tmp_path, capsys, betas):
    spec = spec_with(tmp_path, {corner: log_of(beta) for corner, beta in zip(common_term.CORNERS, betas)})
    assert common_term.main(["common_term.py", str(spec)]) == 0
    printed = capsys.readouterr().out
    term = float(printed.splitlines()[0].split("=")[1])
    owns = [float(line.split("own term ")[1].split(",")[0]) for line in printed.splitlines() if "own term" in line]
    assert min(owns) < term < max(owns)


def test_a_given_term_is_used(tmp_path, capsys):
    spec = spec_with(tmp_path, {corner: log_of(2e-6) for corner in common_term.CORNERS})
    common_term.main(["common_term.py", str(spec), "0"])
    assert "common_term = 0.000000e+00" in capsys.readouterr().out


def test_a_missing_nominal_die_fails(tmp_path):
    spec = spec_with(tmp_path, {"tt": log_of(1e-6), "ff_hot": log_of(1e-6)})
    with pytest.raises(common_term.TermError, match="ss_cold"):
        common_term.main(["common_term.py", str(spec)])


def test_a_die_without_a_curve_fails_after_the_rest(tmp_path, capsys):
    logs = {corner: log_of(2e-6) for corner in common_term.CORNERS}
    logs["tt_sample_1"] = "model: ring_+85: unsettled\n"
    spec = spec_with(tmp_path, logs)
    assert common_term.main(["common_term.py", str(spec)]) == 1
    assert "tt_sample_1: no curve" in capsys.readouterr().out


def test_garbled_ratio_is_not_a_curve():
    with pytest.raises(common_term.TermError):
        common_term.curve_of(log_of(1e-6).replace("ratio_p55", "ratio_pXX").replace("ratio_p85", "rat")
                             .replace("ratio_p125", "r"))
    assert np.isfinite(common_term.curve_of(log_of(1e-6))(0.0))
