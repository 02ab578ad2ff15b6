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
    code, seen = nearest_code(measure, 100.0, 7, 4.0)
    print("codes simulated:", calls)
    assert code in (7, 8)
    assert abs(values[code] - 100) == 2
    assert len(calls) <= 6


def test_picks_the_code_below_when_it_is_nearer():
    values = [60 + 5 * code for code in range(16)]
    values[8] = 101.0
    values[7] = 99.5
    measure, _ = table(values)
    assert nearest_code(measure, 100.0, 7, 4.0)[0] == 7


def test_picks_the_code_above_when_it_is_nearer():
    values = [60 + 5 * code for code in range(16)]
    values[8] = 100.4
    values[7] = 99.5
    measure, _ = table(values)
    assert nearest_code(measure, 100.0, 7, 4.0)[0] == 8


def test_clamps_at_both_ends():
    measure, _ = table([120 + code for code in range(16)])
    assert nearest_code(measure, 100.0, 7, 4.0)[0] == 0
    measure, _ = table([50 + code for code in range(16)])
    assert nearest_code(measure, 100.0, 7, 4.0)[0] == 15


def test_a_failed_simulation_fails_the_search():
    values = [70 + 4 * code for code in range(16)]
    values[7] = math.nan
    measure, _ = table(values)
    with pytest.raises(ValueError):
        nearest_code(measure, 100.0, 7, 4.0)
    measure, _ = table([None] * 16)
    with pytest.raises(ValueError):
        nearest_code(measure, 100.0, 7, 4.0)


def test_a_falling_table_is_refused():
    measure, _ = table([130 - 4 * code for code in range(16)])
    with pytest.raises(ValueError):
        nearest_code(measure, 100.0, 7, 4.0)


def test_a_bent_table_is_walked_to_the_nearest_code():
    values = [70 + 0.25 * code ** 2 for code in range(16)]
    measure, calls = table(values)
    code, _ = nearest_code(measure, 100.0, 7, 4.0)
    print("codes simulated:", calls)
    assert code == min(range(16), key=lambda c: abs(values[c] - 100))


def test_a_linear_table_takes_two_simulations_from_a_good_start_and_step():
    values = [69 + 4.1 * code for code in range(16)]
    measure, calls = table(values)
    assert nearest_code(measure, 100.0, 7, 4.1)[0] == 8
    assert calls == [7, 8]


def test_a_step_off_by_a_factor_of_two_either_way_finds_the_same_code():
    values = [62 + 4.3 * code for code in range(16)]
    nearest = min(range(16), key=lambda c: abs(values[c] - 100))
    for start in (0, 7, 15):
        for step in (2.15, 8.6):
            measure, calls = table(values)
            assert nearest_code(measure, 100.0, start, step)[0] == nearest, (start, step, calls)


def test_a_rising_value_is_not_taken_for_a_falling_one():
    # the walk from code 7 must go up here, and down in the mirrored table
    values = [80 + 2 * code for code in range(16)]
    measure, calls = table(values)
    assert nearest_code(measure, 100.0, 7, 20.0)[0] == 10
    assert calls[-1] > 7
    values = [100 + 2 * (code - 3) for code in range(16)]
    measure, calls = table(values)
    assert nearest_code(measure, 100.0, 12, 20.0)[0] == 3
    assert calls[-1] < 12


def test_a_step_that_is_not_positive_is_refused():
    measure, calls = table([70 + 4 * code for code in range(16)])
    for step in (0.0, -4.0):
        with pytest.raises(ValueError):
            nearest_code(measure, 100.0, 7, step)
    assert calls == []
