# =============================================================================
# model.py             behavioural model of the oneslope code
# =============================================================================
"""Code, trim, quantization and noise of the converter from block periods.

The ring period and the window ramp are given against temperature. Their
ratio r(T) sets the code of a conversion of M ramps

    code = floor(M r) + 1 + L

because the first ramp is released on a ring edge and the ramps follow each
other with no gap, so the counter sees every ring edge inside M r periods,
plus the one that releases the first ramp, plus the synchroniser latency L.

A die is trimmed at 25 and 85 C. The reading x = (code - L) / M is mapped
to temperature by the line through the two trim points, and one fixed
second-order term, the same for every die, takes out the curvature

    T = T_lin + k (T_lin - 25)(T_lin - 85)
"""

import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import CubicSpline
from scipy.optimize import minimize_scalar

LATENCY = 2
PERIODS = (2, 8, 32, 128)
TRIM_C = (25.0, 85.0)
RANGE_C = (-40.0, 125.0)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Fixed second-order trim term, 1/K. It is the common_term that `make
# curvature` printed when it was set: the one that gives the nominal dies of
# tt, ss_cold and ff_hot the smallest largest error after trim. It lies
# within 1.1 % of the tt die's own term, and benches/curvature_check.py holds
# it within 5 % of what the circuit gives at tt.
CURVATURE = -8.844e-4

# Ring cycles outside the ramps: two to synchronise start, one to accept,
# four of capacitor reset before the first release, L after the last trip
# and one to register the code.
OVERHEAD_CYCLES = 2 + 1 + 4 + LATENCY + 1


class ModelError(ValueError):
    """Block periods that cannot be modelled."""


# -----------------------------------------------------------------------------
# Ratio against temperature
# -----------------------------------------------------------------------------

def ratio_curve(temps_c, ring_periods, ramps):
    """Cubic spline of the ring-to-window ratio over temperature."""
    temps = np.asarray(temps_c, dtype=float)
    ring = np.asarray(ring_periods, dtype=float)
    ramp = np.asarray(ramps, dtype=float)
    if not (temps.ndim == ring.ndim == ramp.ndim == 1) or not temps.size == ring.size == ramp.size:
        raise ModelError("temperatures, ring periods and ramps differ in length")
    if temps.size < 4:
        raise ModelError(f"{temps.size} temperatures, at least 4 are needed")
    if not np.all(np.isfinite(ring)) or not np.all(np.isfinite(ramp)) or np.any(ring <= 0) or np.any(ramp <= 0):
        raise ModelError("a ring period or ramp is not a positive number")
    if np.any(np.diff(temps) <= 0):
        raise ModelError("temperatures are not increasing")
    if temps[0] > RANGE_C[0] or temps[-1] < RANGE_C[1]:
        raise ModelError(f"temperatures {temps[0]} to {temps[-1]} C do not span {RANGE_C[0]} to {RANGE_C[1]} C")
    return CubicSpline(temps, ramp / ring)


# -----------------------------------------------------------------------------
# Code
# -----------------------------------------------------------------------------

def code(ratio, periods):
    """Code of a conversion of `periods` ramps at ring-to-window ratio `ratio`."""
    return np.floor(periods * np.asarray(ratio, dtype=float)) + 1 + LATENCY


def reading(codes, periods):
    """Ratio read from a code, at the middle of its step."""
    return (np.asarray(codes, dtype=float) - LATENCY - 0.5) / periods


# -----------------------------------------------------------------------------
# Trim
# -----------------------------------------------------------------------------

def two_point(readings_at_trim):
    """Gain and offset of the line through the two trim points."""
    low, high = readings_at_trim
    if high == low:
        raise ModelError("the two trim points give the same reading")
    gain = (TRIM_C[1] - TRIM_C[0]) / (high - low)
    return gain, TRIM_C[0] - gain * low


def corrected(linear_c, curvature=None):
    curvature = CURVATURE if curvature is None else curvature
    linear_c = np.asarray(linear_c, dtype=float)
    return linear_c + curvature * (linear_c - TRIM_C[0]) * (linear_c - TRIM_C[1])


def trimmed_error(curve, periods=128, curvature=None, grid=None):
    """Temperature error after trim over the range, in K, at each grid point.

    With periods None the ratio itself is read, with no quantization.
    """
    grid = np.linspace(*RANGE_C, 166) if grid is None else np.asarray(grid, dtype=float)

    def read(temps):
        ratio = curve(temps)
        return ratio if periods is None else reading(code(ratio, periods), periods)

    gain, offset = two_point(read(np.array(TRIM_C)))
    linear = gain * read(grid) + offset
    return corrected(linear, curvature) - grid


def curvature_of(curve):
    """Second-order term that gives a curve the smallest largest error after trim."""
    def largest(curvature):
        return np.max(np.abs(trimmed_error(curve, None, curvature)))

    result = minimize_scalar(largest, bounds=(-1e-2, 1e-2), method="bounded",
                             options={"xatol": 1e-9})
    return float(result.x)


def common_curvature(curves):
    """One second-order term for several curves: the one whose largest error over them all is smallest."""
    curves = list(curves)
    if not curves:
        raise ModelError("no curves to take a common term from")

    def largest(curvature):
        return max(np.max(np.abs(trimmed_error(curve, None, curvature))) for curve in curves)

    result = minimize_scalar(largest, bounds=(-1e-2, 1e-2), method="bounded", options={"xatol": 1e-9})
    return float(result.x)


# -----------------------------------------------------------------------------
# Quantization and noise
# -----------------------------------------------------------------------------

def slope(curve, temp_c):
    """d(ratio)/dT at temp_c, per kelvin."""
    return float(curve(temp_c, 1))


def quantization_c(curve, temp_c, periods):
    """Rms quantization of one count, in K."""
    return 1.0 / np.sqrt(12.0) / (periods * slope(curve, temp_c))


def averaged(freq, density, duration):
    """Rms of a noise of one-sided density (per root hertz) averaged over a window.

    The averaging window passes sinc^2(f T). Above 1/T its lobes are far
    narrower than the steps of a .noise sweep, so there the mean of a lobe,
    1 / (2 pi^2 f^2 T^2), stands for it. The density is interpolated on a
    log-log scale and taken as zero outside the sweep.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or freq.shape != density.shape or np.any(np.diff(freq) <= 0):
        raise ModelError("noise frequencies are not increasing or do not match the densities")
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or freq[0] <= 0:
        raise ModelError("a noise frequency or density is not a positive number")
    if duration <= 0:
        raise ModelError("the averaging window is not positive")

    fine = np.logspace(np.log10(freq[0]), np.log10(freq[-1]), 400 * int(np.ceil(np.log10(freq[-1] / freq[0]))))
    power = np.exp(np.interp(np.log(fine), np.log(freq), np.log(density ** 2)))
    product = fine * duration
    weight = np.where(product < 1.0, np.sinc(product) ** 2, 1.0 / (2.0 * np.pi ** 2 * product ** 2))
    return float(np.sqrt(trapezoid(power * weight, fine)))


def resistor_density(resistance, temp_c):
    """Thermal noise current density of a resistor, A per root hertz."""
    return np.sqrt(4.0 * BOLTZMANN * (temp_c + KELVIN) / resistance)


def noise_c(curve, temp_c, relative_rms):
    """Temperature equivalent of a relative ratio error, in K."""
    return float(relative_rms * curve(temp_c) / slope(curve, temp_c))


def resolution_c(curve, temp_c, periods, relative_rms):
    """Rms resolution, quantization and noise, in K."""
    return float(np.hypot(quantization_c(curve, temp_c, periods), noise_c(curve, temp_c, relative_rms)))


# -----------------------------------------------------------------------------
# Conversion time and energy
# -----------------------------------------------------------------------------

def conversion_time(ring_period, ramp, periods):
    """Time from an accepted start to done, in the unit of the periods."""
    return OVERHEAD_CYCLES * ring_period + periods * ramp


def sensitivity_c(curve, temp_c, ratio_low, ratio_high, step):
    """Temperature change per unit of a condition that moves the ratio."""
    return float((ratio_high - ratio_low) / step / slope(curve, temp_c))
