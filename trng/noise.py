"""White jitter from noise spectra"""

import numpy as np

BOLTZMANN = 1.380649e-23


def _checked(frequency, *densities):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("a spectrum needs at least two frequencies")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    arrays = []
    for density in densities:
        density = np.asarray(density, dtype=float)
        if density.shape != frequency.shape:
            raise ValueError("a density does not match its frequencies")
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError("densities must be finite and not negative")
        arrays.append(density)
    return frequency, arrays


def integrate(frequency, power):
    """Trapezoidal integral of a power density over frequency."""
    frequency, (power,) = _checked(frequency, power)
    return float(np.trapezoid(power, frequency))


def decision(frequency, delay):
    """|H(f)|^2 of a comparator that averages its input over its delay (noise bandwidth 1/(2*delay))."""
    if not delay > 0:
        raise ValueError(f"the comparator delay must be positive, not {delay}")
    return np.sinc(np.asarray(frequency, dtype=float) * delay) ** 2


def difference(frequency, period):
    """|1 - exp(-j*pi*f*T)|^2: what differs between crossings half a period apart."""
    if not period > 0:
        raise ValueError(f"the period must be positive, not {period}")
    return 4.0 * np.sin(np.pi * np.asarray(frequency, dtype=float) * period / 2.0) ** 2


def resample(frequency, density, period, points=20):
    """A density on a grid fine enough for the half-period weighting: log-spaced
    below 1/T, then `points` samples in every 2/T, by log-log interpolation."""
    frequency, (density,) = _checked(frequency, density)
    knee = min(max(1.0 / period, frequency[0]), frequency[-1])
    low = np.geomspace(frequency[0], knee, 400)
    high = np.arange(knee, frequency[-1], 2.0 / period / points)[1:]
    grid = np.concatenate([low, high, [frequency[-1]]]) if high.size == 0 or high[-1] < frequency[-1] else np.concatenate([low, high])
    floor = np.finfo(float).tiny
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor))))
    values[values <= floor * 10] = 0.0
    return grid, values


def sigma_d(frequency, upper, lower, period, delay_upper, delay_lower):
    """rms decision noise for the two crossings of one period, in V.

    upper and lower are the white input-referred power densities (V^2/Hz) at the
    upper and lower trip points.
    """
    frequency, (upper, lower) = _checked(frequency, upper, lower)
    grid, upper = resample(frequency, upper, period)
    _, lower = resample(frequency, lower, period)
    shaped = 0.5 * (upper * decision(grid, delay_upper) + lower * decision(grid, delay_lower))
    return float(np.sqrt(integrate(grid, shaped * difference(grid, period))))


def sigma_t(sigma, slope_up, slope_down):
    """Accumulated white jitter per period: a threshold error lengthens both ramps beside it."""
    if not (slope_up > 0 and slope_down > 0):
        raise ValueError(f"ramp slopes must be positive, not {slope_up} and {slope_down}")
    return sigma * (1.0 / slope_up + 1.0 / slope_down)


def ktc(capacitance, temperature_c):
    """kT/C in V^2."""
    if not capacitance > 0:
        raise ValueError(f"the capacitance must be positive, not {capacitance}")
    return BOLTZMANN * (temperature_c + 273.15) / capacitance
