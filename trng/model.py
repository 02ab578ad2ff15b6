"""Entropy model of the jitter sampler"""

import math

import numpy as np

WARMUP = 16
# phases at which the attacker's guess is tried, per ring period
PHASE_POINTS = 2048
# Gaussian tails beyond this many sigma add nothing to P1
TAIL_SIGMAS = 12.0


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"the {name} is not a number: {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"the {name} must be positive, not {value}")
    return value


def _not_negative(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"the {name} is not a number: {value!r}") from None
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"the {name} must be finite and not negative, not {value}")
    return value


def _duty(duty):
    duty = _positive("duty", duty)
    if duty >= 1:
        raise ValueError(f"the duty must lie between 0 and 1, not {duty}")
    return duty


def _count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"the {name} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def slope(current, capacitance):
    """Ramp slope in V/s of a current into a capacitance."""
    return _positive("ramp current", current) / _positive("capacitance", capacitance)


def period(swing, slope_up, slope_down, delay_up, delay_down):
    """Slow period in s: T = (dV + s1 t_dU + s2 t_dL)(1/s1 + 1/s2)."""
    swing = _positive("threshold swing", swing)
    s1 = _positive("upward slope", slope_up)
    s2 = _positive("downward slope", slope_down)
    t_du = _not_negative("upper delay", delay_up)
    t_dl = _not_negative("lower delay", delay_down)
    return (swing + s1 * t_du + s2 * t_dl) * (1.0 / s1 + 1.0 / s2)


def period_error_pct(model_period, circuit_period):
    """Model period against the circuit's, as an absolute error in percent."""
    model_period = _positive("model period", model_period)
    circuit_period = _positive("circuit period", circuit_period)
    return 100.0 * abs(model_period - circuit_period) / circuit_period


def sigma_d(sigma_p, sigma_acc, decimation):
    """Spread of the slow edge D periods on: sigma_D^2 = sigma_P^2 + (D - 1) sigma_acc^2."""
    sigma_p = _not_negative("one-period jitter", sigma_p)
    sigma_acc = _not_negative("accumulated jitter", sigma_acc)
    decimation = _count("decimation", decimation)
    return math.sqrt(sigma_p ** 2 + (decimation - 1) * sigma_acc ** 2)


_ERFC = np.vectorize(math.erfc, otypes=[float])


def phi(x):
    """Standard normal distribution function."""
    return 0.5 * _ERFC(-np.asarray(x, dtype=float) / math.sqrt(2.0))


def ones_probability(mu, duty, spread):
    """P1(mu): the chance that the ring is high at a phase spread by `spread` ring periods about mu.

    P1(mu) = sum_k [Phi((k + d - mu)/s') - Phi((k - mu)/s')], with the ring
    high over the first share d of each period.
    """
    duty = _duty(duty)
    spread = _not_negative("phase spread", spread)
    mu = np.asarray(mu, dtype=float)
    if spread == 0:
        return (np.mod(mu, 1.0) < duty).astype(float)
    reach = math.ceil(TAIL_SIGMAS * spread) + 2
    k = np.arange(-reach, reach + 1, dtype=float)
    offset = k - np.mod(mu, 1.0)[..., np.newaxis]
    return np.sum(phi((offset + duty) / spread) - phi(offset / spread), axis=-1)


def hmin(duty, spread):
    """Min-entropy per bit against an attacker who knows the phase the spread started from."""
    duty = _duty(duty)
    mu = np.concatenate([np.arange(PHASE_POINTS) / PHASE_POINTS, [duty / 2, (1 + duty) / 2]])
    ones = ones_probability(mu, duty, spread)
    worst = float(np.max(np.maximum(ones, 1.0 - ones)))
    return max(0.0, -math.log2(min(worst, 1.0)))


def hmin_bound(duty):
    """The min-entropy that no spread can exceed: -log2 max(d, 1 - d)."""
    duty = _duty(duty)
    return -math.log2(max(duty, 1.0 - duty))


def entropy(decimation, sigma_p, sigma_acc, ring_period, duty):
    """H_min at decimation D, with s' = sigma_D / T_r."""
    return hmin(duty, sigma_d(sigma_p, sigma_acc, decimation) / _positive("ring period", ring_period))


def warmup_margin(sigma_p, sigma_acc, ring_period, warmup=WARMUP):
    """sigma_D at D = W - 1 over half a ring period; it must exceed 1."""
    warmup = _count("warm-up count", warmup, least=2)
    return sigma_d(sigma_p, sigma_acc, warmup - 1) / (_positive("ring period", ring_period) / 2)


def slow_jitter(periods, sigma_p_s, sigma_acc_s, generator):
    """Errors of successive slow periods, in s.

    Adjacent periods share a crossing, so the errors form a moving average
    J_k = a e_k + b e_(k+1) of white e, with a^2 + b^2 = sigma_P^2 and
    (a + b)^2 = sigma_acc^2. That gives one period sigma_P and D periods
    sigma_P^2 + (D - 1) sigma_acc^2, and needs sigma_acc^2 <= 2 sigma_P^2,
    which every pair of crossing noises meets.
    """
    periods = _count("number of periods", periods, least=0)
    sigma_p = _not_negative("one-period jitter", sigma_p_s)
    sigma_acc = _not_negative("accumulated jitter", sigma_acc_s)
    room = 2 * sigma_p ** 2 - sigma_acc ** 2
    if room < -1e-12 * max(sigma_p ** 2, sigma_acc ** 2):
        raise ValueError(f"an accumulated jitter of {sigma_acc:.4g} s cannot come from "
                         f"{sigma_p:.4g} s a period: it exceeds sqrt(2) times")
    difference = math.sqrt(max(room, 0.0))
    a, b = (sigma_acc + difference) / 2, (sigma_acc - difference) / 2
    white = generator.standard_normal(periods + 1)
    return a * white[:-1] + b * white[1:]


def sample_ring(periods, period_s, sigma_p_s, sigma_acc_s, ring_period_s, duty, seed):
    """Raw bits: the ring level at each of `periods` slow edges, as 0/1 ints.

    The first edge meets the ring at the start of its high phase, as after a
    wake. The ring is high over the first share `duty` of each of its periods
    and carries no jitter of its own.
    """
    periods = _count("number of periods", periods)
    period_s = _positive("slow period", period_s)
    ring_period_s = _positive("ring period", ring_period_s)
    duty = _duty(duty)
    generator = np.random.default_rng(seed)

    # step the ring phase by whole slow periods
    steps = np.mod((period_s + slow_jitter(periods - 1, sigma_p_s, sigma_acc_s, generator)) / ring_period_s, 1.0)
    phases = np.mod(np.concatenate([[0.0], np.cumsum(steps)]), 1.0)

    # read the ring level
    return (phases < duty).astype(int)


def longest_run(bits):
    """Length of the longest run of equal bits."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("no bits to count runs in")
    changes = np.flatnonzero(bits[1:] != bits[:-1])
    bounds = np.concatenate([[-1], changes, [bits.size - 1]])
    return int(np.max(np.diff(bounds)))
