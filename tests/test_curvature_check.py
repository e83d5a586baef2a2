# =============================================================================
# test_curvature_check.py   tests of the trim term check
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import curvature_check  # noqa: E402

LOG = """model bench
slope_per_k = 0.14442
curvature_fit = 7.271000e-04
inaccuracy_c = 1.4549
"""


def test_reads_the_printed_term():
    assert curvature_check.fitted_term(LOG) == pytest.approx(7.271e-4)


def test_a_missing_or_doubled_term_fails():
    with pytest.raises(curvature_check.CheckError):
        curvature_check.fitted_term(LOG.replace("curvature_fit", "curvature"))
    with pytest.raises(curvature_check.CheckError):
        curvature_check.fitted_term(LOG + "curvature_fit = 1e-3\n")
    with pytest.raises(curvature_check.CheckError):
        curvature_check.fitted_term(LOG.replace("7.271000e-04", "garbled"))


def test_close_terms_match_in_both_orders():
    assert not curvature_check.stale(7.271e-4, 7.264e-4)
    assert not curvature_check.stale(7.264e-4, 7.271e-4)


def test_a_bent_curve_is_stale_in_both_directions():
    assert curvature_check.stale(5.08e-4, 7.264e-4)
    assert curvature_check.stale(1.47e-3, 7.264e-4)
    assert curvature_check.stale(-7.8e-3, 7.264e-4)


def test_the_edge_of_the_tolerance():
    assert not curvature_check.stale(1.0e-3, 1.0e-3 * (1 + 0.9 * curvature_check.TOLERANCE))
    assert curvature_check.stale(1.0e-3, 1.0e-3 * (1 + 1.1 * curvature_check.TOLERANCE))


def test_a_zero_fit_fails():
    with pytest.raises(curvature_check.CheckError):
        curvature_check.stale(0.0, 7.264e-4)


def test_a_folder_without_a_model_run_fails(tmp_path):
    with pytest.raises(curvature_check.CheckError):
        curvature_check.main(["curvature_check.py", str(tmp_path)])
