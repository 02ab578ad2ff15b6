"""Figures of the whole-circuit benches, on waveforms with known answers"""

import numpy as np
import pytest

from trng import system

VDD = 1.8
STEP = 0.1e-9
PERIOD = 100e-9
RING = 0.97e-9


def level(time, intervals):
    high = np.zeros_like(time, dtype=bool)
    for start, stop in intervals:
        high |= (time >= start) & (time < stop)
    return np.where(high, VDD, 0.0)


def scene(wakes, stop, decimation=1, pattern=lambda index: (index // 4) % 2):
    """EN, CK_SLOW, RAW, VALID, BIT and RING for wakes given as (enable, disable, first edge delay)."""
    time = np.arange(0, stop, STEP)
    clock, valid, raw, bit = [], [], [], []
    for enable, disable, delay in wakes:
        edges = np.arange(enable + delay, disable, PERIOD)
        clock += [(edge, edge + PERIOD / 2) for edge in edges]
        raw += [(edge + 0.4e-9, edge + PERIOD + 0.4e-9) for index, edge in enumerate(edges) if pattern(index)]
        releases = edges[17::decimation]
        valid += [(edge + 1e-12, min(edge + PERIOD, disable)) for edge in releases]
        bit += [(edge + 1e-12, edge + decimation * PERIOD) for index, edge in enumerate(releases) if index % 3 == 0]
    ring = (np.floor(time / (RING / 2)) % 2 == 0) & level(time, [(w[0], w[1]) for w in wakes]).astype(bool)
    return {
        "time": time,
        "v(en)": level(time, [(w[0], w[1]) for w in wakes]),
        "v(ck_slow)": level(time, clock),
        "v(raw)": level(time, raw),
        "v(valid)": level(time, valid),
        "v(bit)": level(time, bit),
        "v(xtop.ring)": np.where(ring, VDD, 0.0),
    }


def test_one_wake_toggling():
    columns = scene([(50e-9, 16e-6, 400e-9)], 16e-6)
    figures, bits = system.toggle(columns, VDD)
    print(figures)
    assert figures["t_osc_start_ns"] == pytest.approx(400, abs=0.2)
    assert figures["t_first_bit_us"] == pytest.approx(0.4 + 1.7, abs=1e-3)
    assert figures["transitions"] == 32
    assert figures["period_ns"] == pytest.approx(100, abs=0.01)
    assert figures["ring_period_ps"] == pytest.approx(970, abs=1)
    assert figures["eps"] == pytest.approx(abs(100 / 0.97 - 103), abs=0.002)
    assert bits.size == 129


def test_runs_of_two_give_twice_the_transitions():
    columns = scene([(50e-9, 16e-6, 400e-9)], 16e-6, pattern=lambda index: (index // 2) % 2)
    assert system.toggle(columns, VDD)[0]["transitions"] == 64


def test_too_short_a_wake_fails():
    columns = scene([(50e-9, 14e-6, 400e-9)], 14e-6)
    with pytest.raises(ValueError):
        system.toggle(columns, VDD)


def test_three_wakes():
    columns = scene([(50e-9, 0.7e-6, 400e-9), (1.0e-6, 1.5e-6, 410e-9), (1.52e-6, 4.4e-6, 200e-9)], 4.4e-6)
    figures, _ = system.wakes(columns, VDD)
    print(figures)
    assert figures["t_osc_start1_ns"] == pytest.approx(400, abs=0.2)
    assert figures["wake2_shift_ns"] == pytest.approx(10, abs=0.2)
    assert figures["release_edges"] == 18
    assert figures["t_first_bit3_us"] == pytest.approx(0.2 + 1.7, abs=1e-3)


def test_a_missing_wake_fails():
    columns = scene([(50e-9, 0.7e-6, 400e-9), (1.0e-6, 4.4e-6, 410e-9)], 4.4e-6)
    with pytest.raises(ValueError):
        system.wakes(columns, VDD)


def test_rate_at_decimation_10():
    columns = scene([(50e-9, 10e-6, 400e-9)], 10e-6, decimation=10)
    figures, bits = system.rate(columns, VDD)
    print(figures, bits)
    assert figures["rate_mbps"] == pytest.approx(1.0, rel=1e-3)
    assert figures["t_first_bit_us"] == pytest.approx(2.1, abs=1e-3)
    assert "".join("1" if bit else "0" for bit in bits) == "10010010"


def test_rate_at_decimation_5_is_twice():
    columns = scene([(50e-9, 10e-6, 400e-9)], 10e-6, decimation=5)
    assert system.rate(columns, VDD)[0]["rate_mbps"] == pytest.approx(2.0, rel=1e-3)


def test_rate_with_too_few_releases_fails():
    columns = scene([(50e-9, 6e-6, 400e-9)], 6e-6, decimation=10)
    with pytest.raises(ValueError):
        system.rate(columns, VDD)
