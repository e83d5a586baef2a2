# =============================================================================
# test_periods.py      period and ratio extraction tests
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from oneslope import periods
from oneslope.periods import WaveformError

CASES = Path(__file__).resolve().parent / "cases"
RING = 1 / 0.7e6
LEVEL = 0.9


def load(name, **options):
    return periods.read_wrdata(CASES / name, **options)


# -----------------------------------------------------------------------------
# Known frequency
# -----------------------------------------------------------------------------

def test_period_of_known_ring():
    time, value = load("ring_700k.txt")["0"]
    assert periods.mean_period(time, value, LEVEL) == pytest.approx(RING, rel=1e-4)


def test_twice_the_frequency_is_half_the_period():
    slow = load("ring_700k.txt")["0"]
    fast = load("ring_1400k.txt")["0"]
    ratio = periods.mean_period(*slow, LEVEL) / periods.mean_period(*fast, LEVEL)
    assert ratio == pytest.approx(2.0, rel=1e-4)


def test_edge_count_in_interval():
    time, value = load("ring_700k.txt")["0"]
    assert periods.edges_between(time, value, LEVEL, 0.0, 20e-6) == 14
    assert periods.edges_between(time, value, LEVEL, 2e-6, 12e-6) == 7


def test_header_names_the_vectors():
    waves = load("ring_and_slow.txt")
    assert sorted(waves) == ["v(clk)", "v(slow)"]
    assert periods.mean_period(*waves["v(slow)"], LEVEL) == pytest.approx(1e-5, rel=1e-4)


# -----------------------------------------------------------------------------
# Edge direction
# -----------------------------------------------------------------------------

def test_rising_and_falling_edges_are_not_swapped():
    time, value = load("ring_700k.txt")["0"]
    rise = periods.crossings(time, value, LEVEL, "rise")
    fall = periods.crossings(time, value, LEVEL, "fall")
    high_time = fall[fall > rise[0]][0] - rise[0]
    assert high_time == pytest.approx(0.3 * RING, rel=1e-3)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 1.0])
    assert periods.crossings(time, value, 0.25)[0] == pytest.approx(1.25)
    assert periods.crossings(time, value[::-1], 0.25, "fall")[0] == pytest.approx(0.75)


# -----------------------------------------------------------------------------
# Ratio
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(2e-6, 8e-6, 8e-6, 18e-6), (2e-6, 12e-6, 12e-6, 18e-6)])
def test_ratio_of_unequal_ramps_in_both_orders(order):
    time, value = load("ring_700k.txt")["0"]
    starts, stops = order[0::2], order[1::2]
    ratio = periods.ring_window_ratio(time, value, LEVEL, starts, stops)
    assert ratio == pytest.approx(8e-6 / RING, rel=1e-3)


def test_ratio_doubles_with_a_ring_twice_as_fast():
    slow = load("ring_700k.txt")["0"]
    fast = load("ring_1400k.txt")["0"]
    ramps = ([2e-6], [18e-6])
    ratio_slow = periods.ring_window_ratio(*slow, LEVEL, *ramps)
    ratio_fast = periods.ring_window_ratio(*fast, LEVEL, *ramps)
    assert ratio_fast / ratio_slow == pytest.approx(2.0, rel=1e-3)


def test_ramp_that_stops_before_it_starts():
    time, value = load("ring_700k.txt")["0"]
    with pytest.raises(WaveformError):
        periods.ring_window_ratio(time, value, LEVEL, [10e-6], [5e-6])


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_file():
    with pytest.raises(WaveformError, match="no such"):
        load("absent.txt")


def test_truncated_file():
    with pytest.raises(WaveformError, match="truncated"):
        load("ring_truncated.txt")


def test_garbled_line():
    with pytest.raises(WaveformError, match="garbled"):
        load("ring_garbled.txt")


def test_flat_waveform_has_no_period():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(WaveformError):
        periods.periods(time, np.zeros_like(time), LEVEL)


def test_interval_outside_the_waveform():
    time, value = load("ring_700k.txt")["0"]
    with pytest.raises(WaveformError):
        periods.edges_between(time, value, LEVEL, 0.0, 30e-6)
