# =============================================================================
# test_ripple.py       ripple bench ratio and worst phase
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ripple  # noqa: E402
from oneslope.periods import WaveformError  # noqa: E402

CASES = ROOT / "tests" / "cases"
RING = 1 / 0.7e6


# -----------------------------------------------------------------------------
# Conversion ratio
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, ramp_a, ramp_b", [("conversion_long_short.txt", 6.0e-6, 2.995e-6),
                                                  ("conversion_short_long.txt", 3.0e-6, 6.0e-6)])
def test_ratio_and_ramps_of_known_conversions(name, ramp_a, ramp_b):
    ratio, measured_a, measured_b = ripple.conversion_ratio(CASES / name, 1.8)
    assert ratio == pytest.approx((ramp_a + 5e-9 + ramp_b) / RING, rel=1e-3)
    assert measured_a == pytest.approx(ramp_a, abs=2e-9)
    assert measured_b == pytest.approx(ramp_b, abs=2e-9)


def test_ratio_runs_from_the_release_to_the_last_trip():
    long_short = ripple.conversion_ratio(CASES / "conversion_long_short.txt", 1.8)[0]
    short_long = ripple.conversion_ratio(CASES / "conversion_short_long.txt", 1.8)[0]
    assert short_long - long_short == pytest.approx(5e-9 / RING, rel=0.05)


def test_swapped_capacitors_fail(tmp_path):
    text = (CASES / "conversion_long_short.txt").read_text()
    swapped = text.replace("v(rst_a)", "v(rst_x)").replace("v(rst_b)", "v(rst_a)").replace("v(rst_x)", "v(rst_b)")
    (tmp_path / "wave.txt").write_text(swapped)
    with pytest.raises(WaveformError):
        ripple.conversion_ratio(tmp_path / "wave.txt", 1.8)


def test_conversion_without_done_fails(tmp_path):
    lines = (CASES / "conversion_long_short.txt").read_text().splitlines(keepends=True)
    cut = [line for line in lines if line.startswith(("#", "time")) or float(line.split()[0]) < 10.5e-6]
    (tmp_path / "wave.txt").write_text("".join(cut))
    with pytest.raises(WaveformError, match="done"):
        ripple.conversion_ratio(tmp_path / "wave.txt", 1.8)


def test_missing_and_truncated_files_fail(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        ripple.conversion_ratio(tmp_path / "absent.txt", 1.8)
    text = (CASES / "conversion_long_short.txt").read_text()
    (tmp_path / "wave.txt").write_text(text[:len(text) // 2])
    with pytest.raises(WaveformError, match="truncated"):
        ripple.conversion_ratio(tmp_path / "wave.txt", 1.8)


# -----------------------------------------------------------------------------
# Worst phase
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("shifts, worst", [({0.0: 0.1, 50.0: -0.3, 100.0: 0.2}, 50.0),
                                           ({0.0: -0.3, 50.0: 0.1, 100.0: 0.2}, 0.0),
                                           ({0.0: 0.2, 50.0: 0.1, 100.0: -0.3}, 100.0)])
def test_worst_phase_is_the_largest_shift_of_either_sign(shifts, worst):
    assert ripple.worst_of(shifts) == worst


def test_fine_delays_surround_the_worst_and_cross_the_steepest():
    coarse = {index * 50.0: 0.0 for index in range(20)}
    coarse.update({300.0: 0.25, 700.0: 0.2, 750.0: -0.2})
    fine = ripple.fine_delays(coarse)
    assert fine == [260.0, 270.0, 280.0, 290.0, 310.0, 320.0, 330.0, 340.0,
                    710.0, 720.0, 730.0, 740.0]


def test_fine_delays_wrap_round_the_period():
    coarse = {index * 50.0: 0.0 for index in range(20)}
    coarse[0.0] = 0.3
    fine = ripple.fine_delays(coarse)
    assert fine[:4] == [10.0, 20.0, 30.0, 40.0]
    assert fine[-4:] == [960.0, 970.0, 980.0, 990.0]
