"""White jitter from noise spectra"""

import numpy as np

BOLTZMANN = 1.380649e-23


def _checked(frequency, *densities):
    try:
        frequency = np.asarray(frequency, dtype=float)
        densities = [np.asarray(density, dtype=float) for density in densities]
    except (TypeError, ValueError) as error:
        raise ValueError(f"a spectrum is not numeric: {error}") from None
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("a spectrum needs at least two frequencies")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    for density in densities:
        if density.shape != frequency.shape:
            raise ValueError("a density does not match its frequencies")
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError("densities must be finite and not negative")
    return frequency, densities


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"the {name} is not a number: {value!r}") from None
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"the {name} must be positive, not {value}")
    return value


def _sigmas(sigma_upper, sigma_lower):
    sigmas = []
    for name, sigma in (("upper", sigma_upper), ("lower", sigma_lower)):
        try:
            sigma = float(sigma)
        except (TypeError, ValueError):
            raise ValueError(f"the {name} decision noise is not a number: {sigma!r}") from None
        if not (np.isfinite(sigma) and sigma >= 0):
            raise ValueError(f"the {name} decision noise must be finite and not negative, not {sigma}")
        sigmas.append(sigma)
    return sigmas


def integrate(frequency, power):
    """Trapezoidal integral of a power density over frequency."""
    frequency, (power,) = _checked(frequency, power)
    return float(np.trapezoid(power, frequency))


def decision(frequency, delay):
    """|H(f)|^2 of the comparator's decision: one pole at tau = delay, noise bandwidth 1/(4*delay)."""
    delay = _positive("comparator delay", delay)
    return 1.0 / (1.0 + (2.0 * np.pi * np.asarray(frequency, dtype=float) * delay) ** 2)


def sigma_x(frequency, density, delay):
    """rms decision noise at one crossing, in V, from its input-referred density in V^2/Hz."""
    frequency, (density,) = _checked(frequency, density)
    return float(np.sqrt(integrate(frequency, density * decision(frequency, delay))))


def sigma_p(sigma_upper, sigma_lower, slope_up, slope_down):
    """rms of one period, in s. Each upper crossing moves one ramp of the period, the lower crossing moves both."""
    upper, lower = _sigmas(sigma_upper, sigma_lower)
    rise, fall = 1.0 / _positive("upward slope", slope_up), 1.0 / _positive("downward slope", slope_down)
    return float(np.sqrt(upper ** 2 * (rise ** 2 + fall ** 2) + lower ** 2 * (rise + fall) ** 2))


def sigma_acc(sigma_upper, sigma_lower, slope_up, slope_down):
    """Long-run rate at which timing error accumulates, rms per period, in s."""
    upper, lower = _sigmas(sigma_upper, sigma_lower)
    rise, fall = 1.0 / _positive("upward slope", slope_up), 1.0 / _positive("downward slope", slope_down)
    return float(np.sqrt((upper ** 2 + lower ** 2) * (rise + fall) ** 2))


def ktc(capacitance, temperature_c):
    """kT/C in V^2."""
    capacitance = _positive("capacitance", capacitance)
    return BOLTZMANN * (temperature_c + 273.15) / capacitance
