"""Period from CK_SLOW edges"""

import pytest

from trng.ngspice import SimulationError
from trng.period import SEARCH, Stage, deck, mean_period, same_sample


def test_mean_period_of_even_edges():
    assert mean_period([1e-6, 1.1e-6, 1.2e-6, 1.3e-6]) == pytest.approx(100.0)
    assert mean_period([0.5e-6, 0.55e-6, 0.6e-6]) == pytest.approx(50.0)


def test_a_double_edge_is_refused():
    with pytest.raises(SimulationError):
        mean_period([1e-6, 1.1e-6, 1.1017e-6, 1.2e-6])


def test_missing_or_backward_edges_are_refused():
    with pytest.raises(SimulationError):
        mean_period([1e-6, None, 1.2e-6, 1.3e-6])
    with pytest.raises(SimulationError):
        mean_period([1e-6, 1.1e-6])
    with pytest.raises(SimulationError):
        mean_period([1.3e-6, 1.2e-6, 1.1e-6])


def test_deck_sets_the_trim_bits_and_stages():
    text = deck("h.spice", "n.spice", 0b0110, [(27.0, 1.8), (0.0, 1.62)])
    assert ".param t_en=50n trim0=0 trim1=1 trim2=1 trim3=0" in text
    assert "option temp=0.0" in text and "alterparam vdd=1.62" in text
    assert text.index(".temp 27.0") < text.index("option temp=0.0")


def test_second_stage_temperature_survives_the_reset():
    text = deck("h.spice", "n.spice", 7, [(27.0, 1.8), (70.0, 1.98)])
    lines = text.splitlines()
    reset = lines.index("reset")
    assert lines.index("option temp=70.0") > reset
    assert lines.index("alterparam vdd=1.98") < reset


def test_a_short_stage_measures_up_to_its_own_edge():
    text = deck("h.spice", "n.spice", 3, [(27.0, 1.8, 0.58, 2), (0.0, 1.62)])
    assert "tran 0.2n 0.5800u" in text and "tran 0.2n 1.0500u" in text
    assert "rise=2" in text and "edge0_3" not in text and "edge1_4" in text


def test_the_repeat_must_land_on_the_same_edge():
    same_sample(0.55e-6, 0.55e-6 + 0.05e-9)
    same_sample(0.55e-6 + 0.05e-9, 0.55e-6)
    with pytest.raises(SimulationError):
        same_sample(0.55e-6, 0.55e-6 + 0.2e-9)
    with pytest.raises(SimulationError):
        same_sample(0.55e-6 + 0.2e-9, 0.55e-6)
    with pytest.raises(SimulationError):
        same_sample(0.55e-6, None)


def test_the_search_steps_coarser_than_the_corner():
    text = deck("h.spice", "n.spice", 7, [SEARCH, Stage(0.0, 1.62)])
    assert "tran 0.5n 1.0500u" in text and "tran 0.2n 1.0500u" in text
    assert text.index("tran 0.5n") < text.index("tran 0.2n")
