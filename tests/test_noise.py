"""White jitter from noise spectra"""

import numpy as np
import pytest

from trng import noise

FREQUENCY = np.geomspace(10, 20e9, 300)


def test_white_noise_through_the_decision_window():
    # White S through sinc^2 has noise bandwidth 1/(2 t_d); 4 sin^2 averages 2
    density = np.full_like(FREQUENCY, 1e-16)
    sigma = noise.sigma_d(FREQUENCY, density, density, 100e-9, 2e-9, 2e-9)
    expected = np.sqrt(1e-16 * 2 / (2 * 2e-9))
    print(f"sigma_d {sigma * 1e6:.2f} uV, expected {expected * 1e6:.2f} uV")
    assert sigma == pytest.approx(expected, rel=0.01)


def test_longer_delay_halves_the_noise_power():
    density = np.full_like(FREQUENCY, 1e-16)
    short = noise.sigma_d(FREQUENCY, density, density, 100e-9, 1e-9, 1e-9)
    long = noise.sigma_d(FREQUENCY, density, density, 100e-9, 2e-9, 2e-9)
    assert (short / long) ** 2 == pytest.approx(2.0, rel=0.02)


def test_slow_noise_earns_nothing():
    # Noise only below 10 kHz moves both crossings of a 100 ns period together
    density = np.where(FREQUENCY < 1e4, 1e-12, 0.0)
    sigma = noise.sigma_d(FREQUENCY, density, density, 100e-9, 2e-9, 2e-9)
    total = np.sqrt(noise.integrate(FREQUENCY, density))
    assert sigma < 0.01 * total


def test_the_two_trip_points_average_in_power():
    one = np.full_like(FREQUENCY, 1e-16)
    three = np.full_like(FREQUENCY, 3e-16)
    both = noise.sigma_d(FREQUENCY, one, three, 100e-9, 2e-9, 2e-9)
    mean = noise.sigma_d(FREQUENCY, 2 * one, 2 * one, 100e-9, 2e-9, 2e-9)
    assert both == pytest.approx(mean, rel=1e-6)
    assert noise.sigma_d(FREQUENCY, three, one, 100e-9, 2e-9, 2e-9) == pytest.approx(both, rel=1e-9)


def test_sigma_t_counts_both_ramps():
    assert noise.sigma_t(1e-3, 2e6, 2e6) == pytest.approx(1e-9)
    assert noise.sigma_t(1e-3, 1e6, 4e6) == pytest.approx(1.25e-9)
    assert noise.sigma_t(1e-3, 4e6, 1e6) == pytest.approx(1.25e-9)


def test_ktc_of_20_ff():
    assert np.sqrt(noise.ktc(20e-15, 27)) == pytest.approx(455e-6, rel=0.01)


def test_bad_inputs_fail():
    density = np.full_like(FREQUENCY, 1e-16)
    with pytest.raises(ValueError):
        noise.sigma_d(FREQUENCY[::-1], density, density, 100e-9, 2e-9, 2e-9)
    with pytest.raises(ValueError):
        noise.sigma_d(FREQUENCY, density[:-1], density, 100e-9, 2e-9, 2e-9)
    with pytest.raises(ValueError):
        noise.sigma_d(FREQUENCY, np.full_like(FREQUENCY, np.nan), density, 100e-9, 2e-9, 2e-9)
    with pytest.raises(ValueError):
        noise.sigma_d(FREQUENCY, density, density, 100e-9, -1e-9, 2e-9)
    with pytest.raises(ValueError):
        noise.sigma_t(1e-3, 0.0, 2e6)
    with pytest.raises(ValueError):
        noise.ktc(0.0, 27)
