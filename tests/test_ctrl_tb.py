"""Controller reference and command bench tests"""

import shutil
import stat
import subprocess
from pathlib import Path

import pytest

from trng import controller, ctrl_tb
from trng.controller import Stimulus, StimulusError, simulate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ctrl"
FAULT = ROOT / "tests" / "faults" / "repetition_cutoff_late.patch"

PERIOD = 100_000
HIGH = 50_000
FIRST = 300_000


def clock(stop, first=FIRST):
    """Free-running clk with rising edges at first + k * PERIOD."""
    levels = [(0, 0)]
    rise = first
    while rise + HIGH < stop:
        levels += [(rise, 1), (rise + HIGH, 0)]
        rise += PERIOD
    return levels


def rise(index, first=FIRST):
    """Time of rising edge index (1-based) of the free-running clk."""
    return first + (index - 1) * PERIOD


def stimulus(enable, stop, raw=None, dec=1, reset_n=None, gated=True, ring_half=550, levels=None):
    levels = levels or clock(stop)
    edges = sum(1 for _, level in levels if level)
    return Stimulus(
        clock=levels, enable=enable, reset_n=reset_n or [(0, 0), (50_000, 1)],
        decimation=[(0, dec)] if isinstance(dec, int) else dec,
        raw=raw if raw is not None else [index % 2 for index in range(edges)],
        end_ps=stop, ring_half_ps=ring_half, gated=gated,
    )


def level_at(waveform, time):
    value = None
    for when, level in waveform:
        if when <= time:
            value = level
    return value


def wake(first_edge, edges):
    """EN from 30 ns before a rising edge until 20 ns after a later one."""
    return [(rise(first_edge) - 30_000, 1), (rise(first_edge + edges - 1) + 20_000, 0)]


# --- Reference: known answers -----------------------------------------------


@pytest.mark.parametrize("dec, spacing", [(1, 1), (4, 4), (10, 10), (0, 16)])
def test_first_release_and_spacing(dec, spacing):
    enable = [(0, 0)] + wake(1, 18 + spacing * 4)
    response = simulate(stimulus(enable, rise(30 + spacing * 4), dec=dec))
    times = [time for time, _ in response.releases]
    print(f"dec {dec}: releases at edges", [(time - FIRST) // PERIOD + 1 for time in times])
    assert times[0] == rise(18)
    assert times == [rise(18 + spacing * step) for step in range(5)]


def test_release_takes_the_falling_edge_sample():
    # edge n presents raw bit n - 1 and a release at edge m gives bit m - 2
    stop = rise(40)
    edges = sum(1 for _, level in clock(stop) if level)
    raw = [(index * 7 // 3) % 2 for index in range(edges)]
    response = simulate(stimulus([(0, 0)] + wake(1, 30), stop, raw=raw))
    assert len(response.releases) == 13
    for time, bit in response.releases:
        edge = (time - FIRST) // PERIOD + 1
        assert bit == raw[edge - 2], f"release at edge {edge}"


def test_valid_and_bit_clear_when_en_falls():
    enable = [(0, 0), (rise(1) - 30_000, 1), (rise(20) + 10_000, 0)]
    response = simulate(stimulus(enable, rise(30), raw=[1] * 40))
    assert level_at(response.outputs["valid"], rise(20) + 9_999) == 1
    assert (rise(20) + 10_000, 0) in response.outputs["valid"]
    assert (rise(20) + 10_000, 0) in response.outputs["bit_out"]


def test_en_core_falls_after_the_next_rising_edge():
    # EN falls in a high phase and in a low phase of clk
    for offset in (10_000, 60_000):
        enable = [(0, 0), (rise(1) - 30_000, 1), (rise(20) + offset, 0)]
        response = simulate(stimulus(enable, rise(30)))
        falls = [time for time, level in response.outputs["en_core"] if not level]
        print(f"EN falls {offset} ps after edge 20: en_core falls at", falls[1:])
        assert falls[1:] == [rise(21) + HIGH]
        assert response.timeouts == []


def test_slot_after_en_fall_counts_without_valid():
    # at D = 1 the edge after EN falls is a slot whose bit is counted
    enable = [(0, 0), (rise(1) - 30_000, 1), (rise(20) + 10_000, 0)]
    response = simulate(stimulus(enable, rise(30), raw=[1] * 40))
    assert [time for time, _, _ in response.slots] == [rise(edge) for edge in (18, 19, 20, 21)]
    assert [released for _, _, released in response.slots] == [True, True, True, False]


@pytest.mark.parametrize("ring_half, level", [(950, 1), (325, 0), (550, 1)])
def test_timeout_after_512_ring_periods(ring_half, level):
    # clk stops at a level with EN high, then EN falls
    stop_edge = 25
    levels = clock(rise(stop_edge))
    if level:
        levels.append((rise(stop_edge), 1))
    enable = [(0, 0), (rise(1) - 30_000, 1), (rise(stop_edge) + 300_000, 0)]
    response = simulate(stimulus(enable, rise(stop_edge) + 2_000_000, levels=levels,
                                 ring_half=ring_half))
    core_on = enable[1][0]
    fall = enable[2][0]
    period = 2 * ring_half
    ring_rises = [core_on + ring_half + period * step for step in range(20_000)]
    counted = [time for time in ring_rises if time > fall]
    print(f"ring {period} ps, clk stopped {'high' if level else 'low'}: timeout at {response.timeouts}")
    assert response.timeouts == [counted[511]]
    assert counted[511] - fall <= 512 * period <= 1_000_000


def test_timeout_clears_the_synchroniser():
    # after a timeout the next wake waits the full warm-up
    levels = clock(rise(25)) + [(rise(25), 1), (rise(25) + 1_500_000, 0)]
    next_rise = rise(60)
    levels += [level for level in clock(rise(120)) if level[0] >= next_rise]
    enable = [(0, 0), (rise(1) - 30_000, 1), (rise(25) + 300_000, 0),
              (next_rise - 30_000, 1), (rise(100) + 20_000, 0)]
    response = simulate(stimulus(enable, rise(120), levels=levels, ring_half=950))
    assert len(response.timeouts) == 1
    later = [time for time, _ in response.releases if time > next_rise - 30_000]
    assert later[0] == rise(60 + 17)


def test_run_of_24_across_two_wakes():
    # 12 slots a wake at D = 1 (11 delivered and one after EN falls), equal bits
    enable = [(0, 0)] + wake(1, 28) + wake(40, 28)
    stop = rise(80)
    response = simulate(stimulus(enable, stop, raw=[1] * 80))
    slots = [time for time, _, _ in response.slots]
    assert len(slots) == 24
    alarm = [time for time, level in response.outputs["alarm"] if level]
    print("ALARM rises at the slot", slots.index(alarm[0]) + 1)
    assert alarm == [slots[23]]
    assert response.releases[-1][0] == slots[22]


def test_run_of_23_gives_no_alarm():
    enable = [(0, 0)] + wake(1, 28) + wake(40, 27)
    stop = rise(80)
    edges = sum(1 for _, level in clock(stop) if level)
    response = simulate(stimulus(enable, stop, raw=[1] * edges))
    assert len(response.slots) == 23
    assert not any(level for _, level in response.outputs["alarm"])


def test_reset_pulse_clears_alarm_and_count():
    enable = [(0, 0)] + wake(1, 28) + wake(40, 28) + wake(80, 28) + wake(120, 40)
    reset_n = [(0, 0), (50_000, 1), (rise(110) + 70_000, 0), (rise(111) + 70_000, 1)]
    stop = rise(170)
    response = simulate(stimulus(enable, stop, raw=[0] * 200, reset_n=reset_n))
    alarm = response.outputs["alarm"]
    print("ALARM", alarm)
    assert [level for _, level in alarm] == [0, 1, 0, 1]
    assert alarm[2][0] == rise(110) + 70_000
    after = [time for time, _, _ in response.slots if time > rise(110)]
    assert alarm[3][0] == after[23]
    assert any(time > rise(110) for time, _ in response.releases)


def test_decimation_is_taken_at_edge_two():
    dec = [(0, 3), (rise(2) - 1, 5), (rise(2) + 1, 9), (rise(18) - 1, 2)]
    response = simulate(stimulus([(0, 0)] + wake(1, 40), rise(45), dec=dec))
    times = [time for time, _ in response.releases]
    assert times[:4] == [rise(18 + 5 * step) for step in range(4)]


def test_en_glitch_restarts_the_warm_up():
    enable = [(0, 0), (rise(1) - 30_000, 1), (rise(30) + 60_000, 0), (rise(30) + 80_000, 1),
              (rise(60) + 20_000, 0)]
    response = simulate(stimulus(enable, rise(70)))
    times = [time for time, _ in response.releases]
    # edge 31 still sees run high, and edge 1 of the new count is edge 31
    assert rise(31) in times and rise(32) not in times
    assert min(time for time in times if time > rise(31)) == rise(30 + 18)
    assert [level for _, level in response.outputs["en_core"]] == [0, 1, 0]


# --- Reference: refused stimulus ----------------------------------------------


def test_coincident_events_are_refused():
    enable = [(0, 0), (rise(1) - 30_000, 1), (rise(20), 0)]
    with pytest.raises(StimulusError, match="coincide"):
        simulate(stimulus(enable, rise(30)))


def test_reset_must_start_low():
    with pytest.raises(StimulusError, match="RST_N"):
        simulate(stimulus([(0, 0)], rise(5), reset_n=[(0, 1)]))


def test_waveform_must_start_at_zero():
    with pytest.raises(StimulusError, match="time 0"):
        simulate(stimulus([(100, 0)], rise(5)))


def test_short_raw_stream_is_refused():
    with pytest.raises(StimulusError, match="raw stream"):
        simulate(stimulus([(0, 0)] + wake(1, 20), rise(30), raw=[0] * 5))


# --- Bench report -------------------------------------------------------------


def test_report_parses():
    figures = ctrl_tb.parse_result((CASES / "report_pass.txt").read_text(), "stuck_1")
    assert figures == {"failures": 0, "unknowns": 0, "releases": 38, "checks": 162}
    figures = ctrl_tb.parse_result((CASES / "report_fail.txt").read_text(), "runs_23_24_25")
    assert figures["failures"] == 7 and figures["unknowns"] == 2


@pytest.mark.parametrize("name", ["report_garbled.txt", "report_truncated.txt"])
def test_garbled_report_fails(name):
    with pytest.raises(ctrl_tb.BenchError):
        ctrl_tb.parse_result((CASES / name).read_text(), "stuck_1")


def test_missing_or_repeated_report_fails():
    text = (CASES / "report_pass.txt").read_text()
    with pytest.raises(ctrl_tb.BenchError):
        ctrl_tb.parse_result(text, "stuck_0")
    with pytest.raises(ctrl_tb.BenchError):
        ctrl_tb.parse_result(text + text, "stuck_1")
    with pytest.raises(ctrl_tb.BenchError):
        ctrl_tb.parse_result(text.replace("checks=162", "checks=0"), "stuck_1")


def test_silent_simulator_fails(tmp_path, monkeypatch):
    # a vvp that prints no result line must stop the bench
    fake = tmp_path / "vvp"
    fake.write_text("#!/bin/sh\necho 'case stuck_1: 1 events'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    real = ctrl_tb.tool
    monkeypatch.setattr(ctrl_tb, "tool", lambda name: str(fake) if name == "vvp" else real(name))
    with pytest.raises(ctrl_tb.BenchError, match="result lines"):
        ctrl_tb.run_case(tmp_path / "image.vvp", tmp_path, "stuck_1", ctrl_tb.CASES["stuck_1"]())


def test_compile_failure_fails(tmp_path):
    broken = tmp_path / "trng_ctrl.sv"
    broken.write_text("module trng_ctrl (input logic clk);\n  this is not SystemVerilog\nendmodule\n")
    assert ctrl_tb.main(["--out", str(tmp_path / "work"), "--design", str(broken)]) != 0


def test_case_that_cannot_run_fails(tmp_path, monkeypatch, capsys):
    def missing():
        raise ctrl_tb.BenchError("trng.model.sample_ring is missing")

    monkeypatch.setitem(ctrl_tb.CASES, "random", missing)
    code = ctrl_tb.main(["--out", str(tmp_path), "--case", "random", "--case", "stuck_0"])
    output = capsys.readouterr().out
    print(output)
    assert code != 0
    assert "case random: ERROR" in output and "case stuck_0: PASS" in output


# --- Bench on the RTL -------------------------------------------------------------


def test_bench_passes_on_the_design(tmp_path, capsys):
    code = ctrl_tb.main(["--out", str(tmp_path), "--case", "runs_23_24_25", "--case", "stop_high",
                         "--case", "reset"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "failures = 0" in output and "unknowns = 0" in output


def test_bench_catches_the_logic_fault(tmp_path, capsys):
    # apply the planted fault to a copy of the RTL
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "trng_ctrl.sv", copy / "rtl")
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    result = subprocess.run([patch, "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    code = ctrl_tb.main(["--out", str(tmp_path / "work"), "--case", "runs_23_24_25",
                         "--design", str(copy / "rtl" / "trng_ctrl.sv")])
    output = capsys.readouterr().out
    print(output)
    failures = int(output.split("failures = ")[1].split()[0])
    assert code == 0 and failures > 0
