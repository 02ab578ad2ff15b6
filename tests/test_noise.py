"""White jitter from noise spectra"""

import numpy as np
import pytest

from trng import noise

# the grid of the bench's .noise: dec 20 from 10 Hz to 20 GHz
FREQUENCY = 10 * 10 ** (np.arange(187) / 20)


def test_single_pole_passes_a_quarter_over_tau():
    # Flat S through one pole at tau has noise bandwidth 1/(4 tau); sinc^2 would give 1/(2 tau)
    density = np.full_like(FREQUENCY, 1e-16)
    for tau in (1e-9, 2e-9, 3e-9):
        power = noise.sigma_x(FREQUENCY, density, tau) ** 2
        print(f"tau {tau * 1e9:.0f} ns: {power:.4e} V^2, expected {1e-16 / (4 * tau):.4e} V^2")
        assert power == pytest.approx(1e-16 / (4 * tau), rel=0.01)


def test_pole_sits_at_one_over_two_pi_tau():
    tau = 2e-9
    corner = 1 / (2 * np.pi * tau)
    assert noise.decision([corner / 100, corner, 100 * corner], tau) == pytest.approx([1, 0.5, 1e-4], rel=1e-3)


def test_noise_above_the_pole_earns_little():
    tau = 2e-9
    corner = 1 / (2 * np.pi * tau)
    low = np.where((FREQUENCY > 1e4) & (FREQUENCY < 1e5), 1e-12, 0.0)
    assert noise.sigma_x(FREQUENCY, low, tau) ** 2 == pytest.approx(noise.integrate(FREQUENCY, low), rel=1e-4)

    # S0 (f/a)^2 / (1 + (f/a)^2) through the pole at c, up to F:
    # S0 c^2 (c atan(F/c) - a atan(F/a)) / (c^2 - a^2)
    knee, top = 1e9, FREQUENCY[-1]
    high = 1e-16 * (FREQUENCY / knee) ** 2 / (1 + (FREQUENCY / knee) ** 2)
    expected = 1e-16 * corner ** 2 * (corner * np.arctan(top / corner) - knee * np.arctan(top / knee)) / (corner ** 2 - knee ** 2)
    power = noise.sigma_x(FREQUENCY, high, tau) ** 2
    print(f"above 1 GHz: {power:.4e} V^2 of {noise.integrate(FREQUENCY, high):.4e}, expected {expected:.4e}")
    assert power == pytest.approx(expected, rel=0.01)
    assert power < 0.01 * noise.integrate(FREQUENCY, high)


def test_one_period_worked_by_hand():
    # 1/s1 = 1 us/V, 1/s2 = 0.5 us/V:
    # (300 uV)^2 (1 + 0.25) (us/V)^2 + (400 uV)^2 (1.5 us/V)^2 = 4.725e-19 s^2
    period = noise.sigma_p(300e-6, 400e-6, 1e6, 2e6)
    print(f"sigma_P {period * 1e12:.1f} ps")
    assert period == pytest.approx(np.sqrt(4.725e-19), rel=1e-9)
    assert period * 1e12 == pytest.approx(687.4, abs=0.1)


def test_one_period_follows_the_swaps():
    # the lower crossing lengthens both ramps, so swapping u and l changes sigma_P
    swapped = noise.sigma_p(400e-6, 300e-6, 1e6, 2e6)
    assert swapped == pytest.approx(np.sqrt(4.025e-19), rel=1e-9)
    assert swapped * 1e12 == pytest.approx(634.4, abs=0.1)
    # both slopes enter the same way
    assert noise.sigma_p(300e-6, 400e-6, 2e6, 1e6) == pytest.approx(np.sqrt(4.725e-19), rel=1e-9)
    assert noise.sigma_p(400e-6, 300e-6, 2e6, 1e6) == pytest.approx(np.sqrt(4.025e-19), rel=1e-9)


def test_accumulated_rate_worked_by_hand():
    # sqrt((300 uV)^2 + (400 uV)^2) (1 + 0.5) us/V = 500 uV * 1.5 us/V = 750 ps
    for upper, lower in ((300e-6, 400e-6), (400e-6, 300e-6)):
        for up, down in ((1e6, 2e6), (2e6, 1e6)):
            accumulated = noise.sigma_acc(upper, lower, up, down)
            print(f"u {upper * 1e6:.0f} uV, l {lower * 1e6:.0f} uV, s1 {up / 1e6:.0f} V/us: sigma_acc {accumulated * 1e12:.1f} ps")
            assert accumulated == pytest.approx(750e-12, rel=1e-9)


def test_one_period_is_below_the_accumulated_rate():
    # equal noise and slopes: sigma_P^2 / sigma_acc^2 = 6/8
    ratio = noise.sigma_p(1e-4, 1e-4, 1e6, 1e6) / noise.sigma_acc(1e-4, 1e-4, 1e6, 1e6)
    assert ratio == pytest.approx(np.sqrt(0.75), rel=1e-9)


def test_ktc_of_20_ff():
    assert np.sqrt(noise.ktc(20e-15, 27)) == pytest.approx(455e-6, rel=0.01)


def test_bad_spectra_fail():
    density = np.full_like(FREQUENCY, 1e-16)
    bad = [
        (FREQUENCY[::-1], density, 2e-9),
        (FREQUENCY, density[:-1], 2e-9),
        (FREQUENCY, np.full_like(FREQUENCY, np.nan), 2e-9),
        (FREQUENCY, -density, 2e-9),
        (FREQUENCY, None, 2e-9),
        (FREQUENCY, ["a"] * FREQUENCY.size, 2e-9),
        (FREQUENCY[:1], density[:1], 2e-9),
        (FREQUENCY, density, -1e-9),
        (FREQUENCY, density, 0.0),
        (FREQUENCY, density, None),
        (FREQUENCY, density, "2n"),
    ]
    for frequency, values, delay in bad:
        with pytest.raises(ValueError):
            noise.sigma_x(frequency, values, delay)
    with pytest.raises(ValueError):
        noise.integrate(FREQUENCY, density[1:])


def test_bad_figures_fail():
    bad = [
        (-3e-4, 4e-4, 1e6, 2e6),
        (3e-4, np.nan, 1e6, 2e6),
        (None, 4e-4, 1e6, 2e6),
        (3e-4, "4e-4 V", 1e6, 2e6),
        (3e-4, 4e-4, 0.0, 2e6),
        (3e-4, 4e-4, 1e6, -2e6),
        (3e-4, 4e-4, np.inf, 2e6),
        (3e-4, 4e-4, 1e6, None),
    ]
    for figures in bad:
        for function in (noise.sigma_p, noise.sigma_acc):
            with pytest.raises(ValueError):
                function(*figures)
    with pytest.raises(ValueError):
        noise.ktc(0.0, 27)
