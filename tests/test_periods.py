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


# -----------------------------------------------------------------------------
# Settled ring
# -----------------------------------------------------------------------------

def ring_with_periods(periods_s, step=1e-9):
    """Sine wave about LEVEL whose successive periods are the given ones."""
    edges = np.concatenate(([0.0], np.cumsum(periods_s)))
    time = np.arange(0.0, edges[-1], step)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(periods_s) - 1)
    phase = index + (time - edges[index]) / np.asarray(periods_s)[index]
    return time, LEVEL + 0.9 * np.sin(2 * np.pi * phase)


def test_settled_ring_gives_its_period():
    time, value = ring_with_periods(np.full(30, RING))
    mean, first, last = periods.settled_period(time, value, LEVEL)
    assert mean == pytest.approx(RING, rel=1e-5)
    assert last - first == pytest.approx(20 * RING, rel=1e-5)


def test_drifting_ring_fails():
    # 1e-3 over the last 20 periods, ten times the allowed step between halves
    drifting = RING * (1 + np.linspace(0, 1.5e-3, 30))
    time, value = ring_with_periods(drifting)
    with pytest.raises(periods.Unsettled, match="halves"):
        periods.settled_period(time, value, LEVEL)


def test_slower_drift_within_the_halves_passes():
    drifting = RING * (1 + np.linspace(0, 1e-5, 30))
    time, value = ring_with_periods(drifting)
    assert periods.settled_period(time, value, LEVEL)[0] == pytest.approx(RING, rel=1e-4)


@pytest.mark.parametrize("where", [12, 27])
def test_one_stray_period_fails(where):
    # a period 3 % long, with its neighbour 3 % short so the halves still agree
    stray = np.full(30, RING)
    stray[where] *= 1.03
    stray[where + 1] *= 0.97
    time, value = ring_with_periods(stray)
    with pytest.raises(periods.Unsettled, match="from the mean"):
        periods.settled_period(time, value, LEVEL)


def test_too_few_periods_fail():
    time, value = ring_with_periods(np.full(12, RING))
    with pytest.raises(WaveformError, match="periods where 20"):
        periods.settled_period(time, value, LEVEL)


def test_window_mean_of_a_ramp():
    time = np.linspace(0.0, 10.0, 101)
    assert periods.window_mean(time, 2.0 * time, 2.05, 6.05) == pytest.approx(8.1, rel=1e-9)
    with pytest.raises(WaveformError):
        periods.window_mean(time, time, 5.0, 11.0)
