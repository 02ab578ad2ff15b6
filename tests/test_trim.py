"""Trim code search"""

import math

import pytest

from trng.trim import nearest_code


def table(values):
    calls = []

    def measure(code):
        calls.append(code)
        return values[code]

    return measure, calls


def test_finds_the_nearest_code_on_a_linear_table():
    values = [70 + 4 * code for code in range(16)]
    measure, calls = table(values)
    code, seen = nearest_code(measure, 100.0)
    print("codes simulated:", calls)
    assert code in (7, 8)
    assert abs(values[code] - 100) == 2
    assert len(calls) <= 6


def test_picks_the_code_below_when_it_is_nearer():
    values = [60 + 5 * code for code in range(16)]
    values[8] = 101.0
    values[7] = 99.5
    measure, _ = table(values)
    assert nearest_code(measure, 100.0)[0] == 7


def test_picks_the_code_above_when_it_is_nearer():
    values = [60 + 5 * code for code in range(16)]
    values[8] = 100.4
    values[7] = 99.5
    measure, _ = table(values)
    assert nearest_code(measure, 100.0)[0] == 8


def test_clamps_at_both_ends():
    measure, _ = table([120 + code for code in range(16)])
    assert nearest_code(measure, 100.0)[0] == 0
    measure, _ = table([50 + code for code in range(16)])
    assert nearest_code(measure, 100.0)[0] == 15


def test_a_failed_simulation_fails_the_search():
    values = [70 + 4 * code for code in range(16)]
    values[7] = math.nan
    measure, _ = table(values)
    with pytest.raises(ValueError):
        nearest_code(measure, 100.0)
    measure, _ = table([None] * 16)
    with pytest.raises(ValueError):
        nearest_code(measure, 100.0)


def test_a_falling_table_is_refused():
    measure, _ = table([130 - 4 * code for code in range(16)])
    with pytest.raises(ValueError):
        nearest_code(measure, 100.0)


def test_a_bent_table_is_walked_to_the_nearest_code():
    values = [70 + 0.25 * code ** 2 for code in range(16)]
    measure, calls = table(values)
    code, _ = nearest_code(measure, 100.0)
    print("codes simulated:", calls)
    assert code == min(range(16), key=lambda c: abs(values[c] - 100))


def test_a_linear_table_takes_four_simulations():
    values = [69 + 4.1 * code for code in range(16)]
    measure, calls = table(values)
    nearest_code(measure, 100.0)
    assert len(calls) == 4
