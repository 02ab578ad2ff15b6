"""Entropy model and its bench"""

import math
from pathlib import Path

import numpy as np
import pytest

from trng import model, model_bench, ngspice

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).parent.parent


def fourier_ones(mu, duty, spread, terms=200):
    """P1 from the Fourier series of a Gaussian-smoothed square wave, independent of the model's sum."""
    n = np.arange(1, terms + 1)
    series = (2 / (np.pi * n)) * np.sin(np.pi * n * duty) * np.exp(-2 * (np.pi * n * spread) ** 2)
    return duty + float(np.sum(series * np.cos(2 * np.pi * n * (mu - duty / 2))))


def equal_bit_probability(duty, spread, points=4000):
    """Chance that two samples of a uniform phase, spread apart by `spread` ring periods, read the same level."""
    mu = (np.arange(points) + 0.5) / points
    ones = model.ones_probability(mu, duty, spread)
    return float(np.mean(np.where(mu < duty, ones, 1 - ones)))


# --- period and jitter -------------------------------------------------------

def test_period_against_a_hand_value():
    # (0.1 + 2e6 * 2e-9 + 1e6 * 3e-9) V * (0.5 + 1) us/V
    assert model.period(0.1, 2e6, 1e6, 2e-9, 3e-9) == pytest.approx(160.5e-9, rel=1e-9)


def test_period_tells_the_delays_apart():
    assert model.period(0.1, 2e6, 1e6, 3e-9, 2e-9) == pytest.approx(162.0e-9, rel=1e-9)


def test_period_of_equal_currents():
    # 2 I_S3 R2 C1 / I_S + 2 (t_dU + t_dL) with 4 uA, 25 kOhm, 2 pF
    slope = model.slope(4e-6, 2e-12)
    assert slope == pytest.approx(2e6)
    assert model.period(4e-6 * 25e3, slope, slope, 2e-9, 2e-9) == pytest.approx(108e-9, rel=1e-9)


def test_period_refuses_a_missing_or_negative_figure():
    for figures in [(None, 2e6, 1e6, 2e-9, 3e-9), (0.1, -2e6, 1e6, 2e-9, 3e-9),
                    (0.1, 2e6, 1e6, float("nan"), 3e-9), (0.1, 2e6, "fast", 2e-9, 3e-9), (0.0, 2e6, 1e6, 2e-9, 3e-9)]:
        with pytest.raises(ValueError):
            model.period(*figures)


def test_period_error_in_both_orders():
    assert model.period_error_pct(103e-9, 100e-9) == pytest.approx(3.0)
    assert model.period_error_pct(97e-9, 100e-9) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        model.period_error_pct(100e-9, 0.0)


def test_sigma_d_against_hand_values():
    assert model.sigma_d(0.6, 0.7, 1) == pytest.approx(0.6)
    assert model.sigma_d(0.6, 0.7, 10) == pytest.approx(math.sqrt(4.77))
    assert model.sigma_d(0.7, 0.6, 10) == pytest.approx(math.sqrt(3.73))
    with pytest.raises(ValueError):
        model.sigma_d(0.6, 0.7, 0)


def test_warmup_margin_at_the_budget():
    # 300 ps a period and 245 ps accumulated against a 1.9 ns ring just pass W = 16
    assert model.warmup_margin(300e-12, 245e-12, 1.9e-9) == pytest.approx(1.01531, rel=1e-4)
    assert model.warmup_margin(300e-12, 122.5e-12, 1.9e-9) < 0.6


# --- min-entropy -------------------------------------------------------------

def test_hmin_is_one_bit_for_a_wide_spread_and_even_duty():
    assert model.hmin(0.5, 2.0) == pytest.approx(1.0, abs=1e-6)


def test_hmin_is_zero_without_spread():
    assert model.hmin(0.5, 0.0) == 0.0
    assert model.hmin(0.5, 1e-3) < 1e-3


def test_hmin_stops_at_the_duty_bound_in_both_orders():
    bound = -math.log2(0.6)
    for duty in (0.6, 0.4):
        assert model.hmin_bound(duty) == pytest.approx(bound)
        assert model.hmin(duty, 5.0) == pytest.approx(bound, abs=1e-9)
        for spread in (0.05, 0.2, 0.4, 1.0, 3.0):
            assert model.hmin(duty, spread) <= bound + 1e-12


def test_hmin_against_the_fourier_series():
    # the worst phase of an even duty lies at the middle of the high phase
    for spread in (0.1, 0.2, 0.3):
        expected = -math.log2(fourier_ones(0.25, 0.5, spread))
        assert model.hmin(0.5, spread) == pytest.approx(expected, rel=1e-6)
    assert model.hmin(0.5, 0.2) == pytest.approx(0.34213, abs=1e-4)
    assert model.hmin(0.5, 0.4) > 0.9


def test_ones_probability_against_the_fourier_series():
    for mu in (0.0, 0.13, 0.5, 0.91):
        assert model.ones_probability(mu, 0.45, 0.17) == pytest.approx(fourier_ones(mu, 0.45, 0.17), abs=1e-9)


def test_entropy_at_decimation_ten():
    # sigma_D = sqrt(0.6^2 + 9 * 0.7^2) ns against a 4 ns ring: s' = 0.546
    expected = model.hmin(0.5, math.sqrt(4.77) / 4)
    assert model.entropy(10, 0.6e-9, 0.7e-9, 4e-9, 0.5) == pytest.approx(expected)
    assert 0.9 < expected < 0.999


def test_hmin_refuses_a_bad_duty_or_spread():
    for duty, spread in [(0.0, 1.0), (1.0, 1.0), (0.5, -0.1), (float("nan"), 1.0), (0.5, None)]:
        with pytest.raises(ValueError):
            model.hmin(duty, spread)


# --- raw bits ----------------------------------------------------------------

def test_slow_jitter_has_the_spread_and_correlation_of_the_architecture():
    errors = model.slow_jitter(200_000, 0.59, 0.70, np.random.default_rng(5))
    assert np.std(errors) == pytest.approx(0.59, rel=0.01)
    correlation = np.corrcoef(errors[:-1], errors[1:])[0, 1]
    assert correlation == pytest.approx((0.70 ** 2 - 0.59 ** 2) / (2 * 0.59 ** 2), abs=0.01)
    assert abs(np.corrcoef(errors[:-2], errors[2:])[0, 1]) < 0.01
    tens = errors[: 200_000 // 10 * 10].reshape(-1, 10).sum(axis=1)
    assert np.std(tens) == pytest.approx(model.sigma_d(0.59, 0.70, 10), rel=0.02)


def test_slow_jitter_refuses_an_accumulated_rate_beyond_its_periods():
    with pytest.raises(ValueError):
        model.slow_jitter(10, 0.5, 0.75, np.random.default_rng(1))


def test_sample_ring_ones_fraction_follows_the_duty():
    print("sampling 100000 periods at a duty of 0.3")
    bits = model.sample_ring(100_000, 100.37e-9, 600e-12, 700e-12, 1.1e-9, 0.3, 11)
    assert bits.dtype.kind == "i" and set(np.unique(bits)) == {0, 1}
    assert bits.size == 100_000 and bits[0] == 1
    assert np.mean(bits) == pytest.approx(0.3, abs=0.01)


def test_sample_ring_correlation_follows_the_formula():
    ring = 1e-9
    bits = model.sample_ring(200_000, 91 * ring, 0.15 * ring, 0.18 * ring, ring, 0.5, 3)
    for lag in (1, 3):
        spread = model.sigma_d(0.15, 0.18, lag)
        seen = np.mean(bits[lag:] == bits[:-lag])
        print(f"lag {lag}: equal bits {seen:.4f}, formula {equal_bit_probability(0.5, spread):.4f}")
        assert seen == pytest.approx(equal_bit_probability(0.5, spread), abs=0.01)
    # a factor of 2 in either spread moves the lag-3 figure well past the tolerance
    assert abs(equal_bit_probability(0.5, model.sigma_d(0.15, 0.36, 3)) - equal_bit_probability(0.5, 0.2955)) > 0.05
    assert abs(equal_bit_probability(0.5, model.sigma_d(0.30, 0.18, 1)) - equal_bit_probability(0.5, 0.15)) > 0.05


def test_sample_ring_repeats_for_a_seed():
    first = model.sample_ring(5000, 100.3e-9, 600e-12, 700e-12, 1.1e-9, 0.5, 7)
    assert np.array_equal(first, model.sample_ring(5000, 100.3e-9, 600e-12, 700e-12, 1.1e-9, 0.5, 7))
    assert not np.array_equal(first, model.sample_ring(5000, 100.3e-9, 600e-12, 700e-12, 1.1e-9, 0.5, 8))


def test_sample_ring_without_jitter_steps_by_the_phase():
    # 100.25 ring periods a slow period: the phase steps by a quarter
    bits = model.sample_ring(8, 100.25e-9, 0.0, 0.0, 1e-9, 0.6, 1)
    assert bits.tolist() == [1, 1, 1, 0, 1, 1, 1, 0]


def test_sample_ring_refuses_bad_arguments():
    good = dict(periods=100, period_s=100e-9, sigma_p_s=600e-12, sigma_acc_s=700e-12,
                ring_period_s=1e-9, duty=0.5, seed=1)
    for name, value in [("periods", 0), ("periods", 10.5), ("period_s", -1e-7), ("sigma_p_s", -1e-12),
                        ("ring_period_s", 0.0), ("duty", 1.2), ("sigma_acc_s", 2e-9)]:
        with pytest.raises(ValueError):
            model.sample_ring(**{**good, name: value})


def test_longest_run():
    assert model.longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert model.longest_run([1, 0, 0, 0, 0]) == 4
    assert model.longest_run([1]) == 1
    with pytest.raises(ValueError):
        model.longest_run([])


# --- bench -------------------------------------------------------------------

def test_deck_takes_the_corner_and_the_trim_code_on_its_parameter_line():
    text = model_bench.block_deck((CASES / "trim_param.sp").read_text(), "h.spice", "n.spice", 0b1011)
    lines = text.splitlines()
    assert lines[:3] == ["Trim set on a parameter line", ".include h.spice", ".include n.spice"]
    assert ".param trim3=1 trim2=0 trim1=1 trim0=1 t_en=50n" in lines
    assert not any("sky130_fd_sc_hd.spice" in line for line in lines)
    assert "trim3 > 0.5" in text


def test_deck_refuses_a_trim_it_cannot_set():
    text = (CASES / "trim_param.sp").read_text()
    with pytest.raises(ValueError):
        model_bench.block_deck(text.replace(" trim1=1", ""), "h", "n", 3)
    with pytest.raises(ValueError):
        model_bench.block_deck(text.replace("trim0=0", "trim0=0 trim0=1"), "h", "n", 3)
    with pytest.raises(ValueError):
        model_bench.block_deck(text, "h", "n", 16)
    with pytest.raises(ValueError):
        model_bench.block_deck("* no title\n.end\n", "h", "n")


def test_project_decks_take_the_trim_code():
    text = model_bench.block_deck((ROOT / model_bench.JITTER_DECK).read_text(), "h", "n", 9, root=ROOT)
    assert "trim3=1" in text and "trim2=0" in text and "trim1=0" in text and "trim0=1" in text
    text = model_bench.block_deck((ROOT / model_bench.WHOLE_DECK).read_text(), "h", "n", 9, root=ROOT)
    assert ".param trim_code=9" in text.splitlines()
    assert text.count("trim_code=") == 1


def test_a_trim_code_parameter_is_set_once_or_refused():
    lines = model_bench.set_trim(["* corner code", ".param trim_code={vdd < 1.7 ? 3 : 7}", ".param trim3={floor(trim_code/8)}"], 12)
    assert lines[1] == ".param trim_code=12" and lines[2] == ".param trim3={floor(trim_code/8)}"
    with pytest.raises(ValueError):
        model_bench.set_trim([".param trim_code=3", ".param trim_code=4"], 5)
    with pytest.raises(ValueError):
        model_bench.set_trim([".param trim_code=3", ".param trim3=0 trim2=0 trim1=1 trim0=1"], 5)


def test_whole_circuit_deck_replaces_its_control_section():
    text = model_bench.block_deck((ROOT / model_bench.WHOLE_DECK).read_text(), "h", "n", 7,
                                  model_bench.whole_control(1.8), root=ROOT)
    assert text.count(".control") == 1 and text.count(".endc") == 1
    assert "set xtrtol=7" in text and "rise=4" in text and "wrdata" not in text
    with pytest.raises(ValueError):
        model_bench.block_deck("Title\n.end\n", "h", "n", None, model_bench.whole_control(1.8))


def test_deck_writes_out_the_project_includes_and_sets_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "outer.inc").write_text("* outer\n.include benches/inner.inc\nrload a 0 1k\n")
    (tmp_path / "benches" / "inner.inc").write_text('.model vvp d_cosim sim_args=["$ROOT/build/rtl/ctrl.vvp"]\n')
    deck = "Title\n.param trim3=0 trim2=0 trim1=0 trim0=0\n.include benches/outer.inc\n.end\n"
    text = model_bench.block_deck(deck, "/h.spice", "/n.spice", 5, root=tmp_path)
    assert f'sim_args=["{tmp_path}/build/rtl/ctrl.vvp"]' in text
    assert "$ROOT" not in text and ".include benches" not in text
    assert text.index("* outer") < text.index("d_cosim") < text.index("rload a 0 1k")
    assert ".include /h.spice" in text and "trim2=1" in text
    with pytest.raises(OSError):
        model_bench.block_deck(deck.replace("outer.inc", "missing.inc"), "/h.spice", "/n.spice", 5, root=tmp_path)


def test_turning_points_go_into_the_closed_loop_run():
    text = model_bench.with_turning_points((CASES / "trim_param.sp").read_text())
    lines = text.splitlines()
    assert lines.index(model_bench.TURNING_POINTS[0]) < lines.index("destroy all") < lines.index("op")
    with pytest.raises(ValueError):
        model_bench.with_turning_points("Title\n.control\ntran 1n 1u\n.endc\n.end\n")


def test_core_figures_from_a_log():
    figures = model_bench.core_figures((CASES / "core.log").read_text())
    assert figures["swing"] == pytest.approx(0.0847299, rel=1e-6)
    assert figures["slope_up"] == pytest.approx(1.90872e6)
    assert figures["slope_down"] == pytest.approx(1.83605e6)
    assert figures["delay_up"] == pytest.approx(2.8212e-9)
    assert figures["delay_down"] == pytest.approx(2.7792e-9)
    period = model.period(figures["swing"], figures["slope_up"], figures["slope_down"],
                          figures["delay_up"], figures["delay_down"])
    # (84.73 mV + 5.385 mV + 5.103 mV) * 1.06856 us/V
    assert period == pytest.approx(101.7455e-9, rel=1e-5)


def test_core_figures_refuse_a_missing_or_garbled_figure():
    text = (CASES / "core.log").read_text()
    broken = [
        text.replace("turn_down_ns = 2.7792\n", ""),
        text.replace("slope_up_v_per_us = 1.90872", "slope_up_v_per_us = 1.9o872"),
        text.replace("turn_up_ns = 2.8212", "turn_up_ns = nan"),
        text.replace("slope_down_v_per_us = 1.83605", "slope_down_v_per_us = -1.83605"),
        text.replace("vlow                =  3.392407e-01", "vlow                =  4.392407e-01"),
    ]
    for case in broken:
        with pytest.raises(ngspice.SimulationError):
            model_bench.core_figures(case)


def test_whole_circuit_period_from_a_log():
    text = (CASES / "whole.log").read_text()
    assert model_bench.whole_period(text) == pytest.approx(101.2e-9, rel=1e-6)
    with pytest.raises(ngspice.SimulationError):
        model_bench.whole_period(text.replace("whole_edge4_s = 7.387e-07", "whole_edge4_s = 7.3.87e-07"))
    dead = "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 9/0.\n"
    with pytest.raises(ngspice.SimulationError, match="controller"):
        model_bench.whole_period(dead + text)
    with pytest.raises(ngspice.SimulationError):
        model_bench.whole_period(text.replace("whole_edge3_s = 6.375e-07\n", ""))
    with pytest.raises(ngspice.SimulationError):
        model_bench.whole_period(text.replace("6.375e-07", "5.400e-07"))


def core(**changes):
    figures = dict(swing=0.0847299, slope_up=1.90872e6, slope_down=1.83605e6, delay_up=2.8212e-9,
                   delay_down=2.7792e-9, comp_du=1.9863e-9, comp_dl=2.091e-9, core_period=101.237e-9,
                   sigma_p=604e-12, sigma_acc=715.6e-12)
    figures.update(changes)
    return figures


def test_model_figures_from_block_figures():
    figures = model_bench.model_figures(core(), 1.0972e-9, 0.4994, 101.206e-9, 1)
    assert figures["period_model_ns"] == pytest.approx(101.7455, rel=1e-5)
    assert figures["period_err_pct"] == pytest.approx(100 * (101.7455 - 101.206) / 101.206, rel=1e-4)
    assert figures["hmin_d10"] == pytest.approx(-math.log2(0.5006), abs=1e-6)
    assert figures["hmin_d1"] < figures["hmin_d10"]
    assert figures["warmup_margin"] == pytest.approx(model.sigma_d(604e-12, 715.6e-12, 15) / 0.5486e-9)
    assert figures["ones_fraction"] == pytest.approx(0.4994, abs=0.01)
    assert 10 < figures["longest_run"] < 30


def test_model_figures_pick_the_worse_side_of_the_duty_in_both_orders():
    low = model_bench.model_figures(core(), 1.0972e-9, 0.46, 101.206e-9, 1)
    high = model_bench.model_figures(core(), 1.0972e-9, 0.54, 101.206e-9, 1)
    assert low["hmin_d10"] == pytest.approx(-math.log2(0.54), abs=1e-9)
    assert high["hmin_d10"] == pytest.approx(low["hmin_d10"], abs=1e-9)
    assert low["hmin_d10"] < 0.9


def test_model_figures_refuse_a_missing_block_figure():
    with pytest.raises(KeyError):
        model_bench.model_figures({key: value for key, value in core().items() if key != "sigma_acc"},
                                  1.0972e-9, 0.5, 101.2e-9, 1)
    with pytest.raises(ValueError):
        model_bench.model_figures(core(), float("nan"), 0.5, 101.2e-9, 1)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        model_bench.Bench()


def test_bench_refuses_a_missing_controller(monkeypatch, tmp_path):
    for name, value in [("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VDD", "1.8")]:
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ngspice.SimulationError, match="make rtl"):
        model_bench.Bench().whole(7)
