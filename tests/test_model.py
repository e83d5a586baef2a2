# =============================================================================
# test_model.py        tests of the behavioural model
# =============================================================================

import numpy as np
import pytest

from oneslope import model

TEMPS = np.array([-40.0, -10.0, 25.0, 55.0, 85.0, 125.0])


def flat_curve(ratio):
    ring = np.full(TEMPS.size, 1.0e-6)
    return model.ratio_curve(TEMPS, ring, ring * ratio)


def ptat_curve(alpha, beta):
    """Ratio 40 (1 + alpha (T - 25) + beta (T - 25)(T - 85))."""
    grid = np.linspace(-40.0, 125.0, 34)
    ratio = 40.0 * (1.0 + alpha * (grid - 25.0) + beta * (grid - 25.0) * (grid - 85.0))
    ring = np.full(grid.size, 1.4e-6)
    return model.ratio_curve(grid, ring, ring * ratio)


# Code of a known ring and window

def test_code_at_two_and_128_periods():
    curve = flat_curve(40.3)
    assert model.code(curve(27.0), 2) == 80 + 1 + 2
    assert model.code(curve(27.0), 128) == 5158 + 1 + 2


def test_code_reads_back_the_ratio_within_half_a_count():
    for ratio in (17.25, 40.3, 88.9):
        for periods in model.PERIODS:
            read = model.reading(model.code(ratio, periods), periods)
            assert abs(read - ratio) <= 0.5 / periods + 1e-12


def test_slower_ring_gives_a_lower_code():
    fast = model.ratio_curve(TEMPS, np.full(6, 1.0e-6), np.full(6, 50e-6))
    slow = model.ratio_curve(TEMPS, np.full(6, 2.0e-6), np.full(6, 50e-6))
    assert model.code(slow(25.0), 128) < model.code(fast(25.0), 128)


# Trim

def test_trim_of_a_known_quadratic_leaves_the_known_residue():
    alpha, beta = 3.0e-3, 2.0e-6
    curve = ptat_curve(alpha, beta)
    error = model.trimmed_error(curve, periods=128, curvature=0.0, grid=[-40.0, 25.0, 85.0, 125.0])
    expected = beta / alpha * np.array([-65.0 * -125.0, 0.0, 0.0, 100.0 * 40.0])
    quantization = 1.0 / (128 * 40.0 * alpha)
    assert np.allclose(error, expected, atol=2 * quantization)


def test_fixed_curvature_removes_most_of_the_residue():
    curve = ptat_curve(3.0e-3, 2.0e-6)
    curvature = model.curvature_of(curve)
    before = np.max(np.abs(model.trimmed_error(curve, curvature=0.0)))
    after = np.max(np.abs(model.trimmed_error(curve, curvature=curvature)))
    assert curvature < 0
    assert after < before / 10


@pytest.mark.parametrize("order", [(1.0e-6, 3.0e-6), (3.0e-6, 1.0e-6)])
def test_common_term_lies_between_the_curves_own_terms(order):
    curves = [ptat_curve(3.0e-3, beta) for beta in order]
    own = sorted(model.curvature_of(curve) for curve in curves)
    common = model.common_curvature(curves)
    assert own[0] < common < own[1]
    errors = [np.max(np.abs(model.trimmed_error(curve, None, common))) for curve in curves]
    assert errors[0] == pytest.approx(errors[1], rel=0.02)


def test_common_term_of_one_curve_is_its_own():
    curve = ptat_curve(3.0e-3, 2.0e-6)
    assert model.common_curvature([curve]) == pytest.approx(model.curvature_of(curve), rel=1e-4)
    with pytest.raises(model.ModelError):
        model.common_curvature([])


def test_error_sign_follows_the_curve():
    up = model.trimmed_error(ptat_curve(3.0e-3, 2.0e-6), curvature=0.0, grid=[-40.0])
    down = model.trimmed_error(ptat_curve(3.0e-3, -2.0e-6), curvature=0.0, grid=[-40.0])
    assert up[0] > 1.0 and down[0] < -1.0


# Quantization and noise

def test_white_noise_average():
    freq = np.logspace(0, 7, 71)
    rms = model.averaged(freq, np.full(freq.size, 1e-6), 1e-3)
    assert rms == pytest.approx(1e-6 / np.sqrt(2e-3), rel=0.01)


def test_longer_window_averages_more():
    freq = np.logspace(0, 7, 71)
    density = np.full(freq.size, 1e-6)
    assert model.averaged(freq, density, 4e-3) == pytest.approx(model.averaged(freq, density, 1e-3) / 2, rel=0.02)


def test_resistor_noise():
    assert model.resistor_density(1e6, 27.0) == pytest.approx(1.287e-13, rel=1e-3)


def test_resolution_adds_quantization_and_noise():
    curve = ptat_curve(3.0e-3, 0.0)
    quantization = model.quantization_c(curve, 25.0, 128)
    assert quantization == pytest.approx(1 / np.sqrt(12) / (128 * 40.0 * 3.0e-3), rel=1e-3)
    noise = model.noise_c(curve, 25.0, 1e-4)
    assert noise == pytest.approx(1e-4 / 3.0e-3, rel=1e-3)
    assert model.resolution_c(curve, 25.0, 128, 1e-4) == pytest.approx(np.hypot(quantization, noise))


# Missing and garbled inputs

def test_missing_temperatures_fail():
    with pytest.raises(model.ModelError):
        model.ratio_curve(TEMPS[:3], np.ones(3), np.ones(3))
    with pytest.raises(model.ModelError):
        model.ratio_curve(TEMPS[1:], np.ones(5), np.ones(5))


def test_garbled_periods_fail():
    ring = np.full(6, 1e-6)
    with pytest.raises(model.ModelError):
        model.ratio_curve(TEMPS, ring, np.array([1e-5, np.nan, 1e-5, 1e-5, 1e-5, 1e-5]))
    with pytest.raises(model.ModelError):
        model.ratio_curve(TEMPS, -ring, ring)
    with pytest.raises(model.ModelError):
        model.ratio_curve(TEMPS[::-1], ring, ring)
    with pytest.raises(model.ModelError):
        model.ratio_curve(TEMPS, ring[:5], ring)


def test_garbled_noise_fails():
    freq = np.logspace(0, 7, 8)
    with pytest.raises(model.ModelError):
        model.averaged(freq[::-1], np.ones(8), 1e-3)
    with pytest.raises(model.ModelError):
        model.averaged(freq, np.full(8, np.nan), 1e-3)
    with pytest.raises(model.ModelError):
        model.averaged(freq, np.ones(7), 1e-3)
