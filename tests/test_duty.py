"""Captured duty tests"""

import numpy as np
import pytest

from trng import duty

SUPPLY = 1.8
STEP = 5e-12


def ramp(time, edges, rise, start_high=False):
    """Logic wave that toggles at each edge with linear transitions."""
    level = np.full_like(time, SUPPLY if start_high else 0.0)
    high = start_high
    for edge in edges:
        target = 0.0 if high else SUPPLY
        inside = np.clip((time - edge) / rise, 0.0, 1.0)
        level = np.where(time >= edge, level + (target - level) * inside, level)
        high = not high
    return level


def make_waves(period=1e-9, high=0.45, setup_rise=45e-12, setup_fall=90e-12,
               edges=249, current=60e-6, idle=20e-9, divisions=240, clock_start=20e-9):
    """Ring, sweep clock and an ideal sampler with its own setup per D edge."""
    start = 6e-9
    clock_period = 2 * period + period / divisions
    stop = clock_start + (edges + 1) * clock_period
    time = np.arange(0.0, stop, STEP)

    # build enable and ring
    enable = ramp(time, [5e-9], 0.1e-9)
    count = int((stop - start) / period) + 2
    rises = start + period * np.arange(count)
    falls = rises + high * period
    ring_edges = np.concatenate([[start - 0.5 * period], np.sort(np.concatenate([rises, falls]))])
    ring = ramp(time, ring_edges, 20e-12, start_high=True)

    # build the sweep clock
    clock_rises = clock_start + clock_period * np.arange(edges)
    clock_edges = np.sort(np.concatenate([clock_rises, clock_rises + clock_period / 2]))
    clock = ramp(time, clock_edges, 50e-12)

    # sample with a setup of its own for each D edge
    since = np.mod(clock_rises + 15e-12 - start, period)
    captured = (since >= setup_rise) & (since < high * period + setup_fall)
    q_edges = []
    state = False
    for edge, bit in zip(clock_rises, captured):
        if bit != state:
            q_edges.append(edge + 0.3e-9)
            state = bit
    q = ramp(time, q_edges, 30e-12)

    supply_current = np.where(time < 5.5e-9, idle, current * (1 + 0.3 * np.sin(2 * np.pi * time / period)))
    return {
        "time": time,
        "v(en)": enable,
        "v(ring)": ring,
        "v(clk)": clock,
        "v(q)": q,
        "i(vring)": supply_current,
        "v(vddr_ring)": np.full_like(time, SUPPLY),
    }


def make_sweep(period=1e-9, high=0.45, setup_rise=45e-12, setup_fall=90e-12, miss=False):
    """The bench's three passes: 72 coarse edges, then 32 fine edges across each edge of the window.

    The window of this ideal sampler opens at phase (setup_rise - 15 ps)/period
    and closes at high + (setup_fall - 15 ps)/period. With miss, the fine
    passes cross phases a quarter period away instead.
    """
    opens = (setup_rise - 15e-12) / period
    closes = high + (setup_fall - 15e-12) / period
    passes = {"duty.txt": make_waves(period, high, setup_rise, setup_fall, edges=73, divisions=60)}
    for name, edge in (("duty_fine1.txt", opens), ("duty_fine2.txt", closes)):
        target = (edge + (0.25 if miss else 0.0) - 1.5 / 60) % 1.0
        # the ring rises at 6 ns and every period after it
        first = 6e-9 - 15e-12 + (target + 15) * period
        passes[name] = make_waves(period, high, setup_rise, setup_fall, edges=33, divisions=480,
                                  clock_start=first)
    return passes


def write_waves(folder, waves, header=None, name="duty.txt"):
    path = folder / name
    names = header or " ".join(duty.COLUMNS)
    data = np.column_stack([waves[name] for name in duty.COLUMNS])
    np.savetxt(path, data, header=names, comments=" ", fmt="%.10e")
    return path


def write_sweep(folder, passes):
    return {name: write_waves(folder, waves, name=name) for name, waves in passes.items()}


def figures(text):
    values = {}
    for line in text.splitlines():
        name, sep, number = line.partition(" = ")
        if sep:
            values[name] = float(number)
    return values


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = duty.main()
    return code, capsys.readouterr()


@pytest.fixture(scope="module")
def skewed_waves():
    print("building the skewed sampler waves")
    return make_waves()


@pytest.fixture(scope="module")
def skewed_sweep():
    print("building the skewed sampler's three passes")
    return make_sweep()


def test_skewed_sampler_figures(tmp_path, monkeypatch, capsys, skewed_sweep):
    write_sweep(tmp_path, skewed_sweep)
    code, output = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    values = figures(output.out)
    # A 45 % ring whose falling D needs 45 ps more setup reads 49.5 %, or 40.5 % with the edges swapped
    assert values["duty_pct"] == pytest.approx(49.5, abs=0.45)
    assert values["tr_ps"] == pytest.approx(1000.0, abs=0.5)
    assert values["p_ring_uw"] == pytest.approx(108.0, rel=0.01)
    assert values["idd_off_na"] == pytest.approx(20.0, rel=0.01)
    assert "136 clock phases" in output.out


def test_short_ring_sweep():
    # a 30 % ring of 1.5 ns with equal setups: the window is 30 % wide
    folder_passes = make_sweep(period=1.5e-9, high=0.3, setup_rise=60e-12, setup_fall=60e-12)
    phases, bits = [], []
    for waves in folder_passes.values():
        found, captured = duty.sample_phases(waves["time"], waves["v(ring)"], waves["v(clk)"], waves["v(q)"], SUPPLY)
        phases.append(found)
        bits.append(captured)
    phases, bits = np.concatenate(phases), np.concatenate(bits)
    duty.resolved(phases, bits)
    assert duty.captured_duty(phases, bits) == pytest.approx(0.30, abs=0.0045)


def test_fine_passes_that_miss_the_window_edges(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, make_sweep(miss=True))
    code, output = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "changes between phases" in output.err
    assert "duty_pct" not in output.out


def test_missing_fine_pass(tmp_path, monkeypatch, capsys, skewed_sweep):
    paths = write_sweep(tmp_path, skewed_sweep)
    paths["duty_fine2.txt"].unlink()
    code, output = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "duty_fine2.txt" in output.err
    assert "duty_pct" not in output.out


def test_resolution_at_either_edge():
    fine = np.arange(0.0, 1.0, 1 / 480)
    bits = (fine >= 0.2) & (fine < 0.7)
    duty.resolved(fine, bits)
    # the old sweep's step of 1/240 resolves neither edge to the fine step
    with pytest.raises(duty.DutyError, match="more than 0.003"):
        duty.resolved(fine[::2], bits[::2])
    # leave out the samples next to one edge of the window, then the other
    for edge in (0.2, 0.7):
        kept = np.abs(fine - edge) > 0.002
        with pytest.raises(duty.DutyError, match=f"{edge - 1 / 480:.4f}"):
            duty.resolved(fine[kept], bits[kept])
    with pytest.raises(duty.DutyError, match="never changes"):
        duty.resolved(fine, np.ones_like(bits))


def test_short_duty_and_equal_setup():
    waves = make_waves(period=1.5e-9, high=0.3, setup_rise=60e-12, setup_fall=60e-12)
    phases, bits = duty.sample_phases(waves["time"], waves["v(ring)"], waves["v(clk)"],
                                      waves["v(q)"], SUPPLY)
    assert len(phases) == 248
    assert duty.captured_duty(phases, bits) == pytest.approx(0.30, abs=0.0045)


def test_uneven_sweep():
    phases = np.concatenate([np.arange(0.0, 1.0, 1 / 150), np.arange(0.003, 1.0, 1 / 70)])
    bits = (phases >= 0.2) & (phases < 0.7)
    assert duty.captured_duty(phases, bits) == pytest.approx(0.5, abs=0.01)


def test_window_across_phase_zero():
    phases = np.arange(0.0, 1.0, 1 / 200)
    bits = (phases >= 0.8) | (phases < 0.1)
    assert duty.captured_duty(phases, bits) == pytest.approx(0.3, abs=0.006)
    assert duty.captured_duty(phases, ~bits) == pytest.approx(0.7, abs=0.006)


def test_sweep_with_a_gap():
    phases = np.concatenate([np.arange(0.0, 0.4, 0.005), np.arange(0.5, 1.0, 0.005)])
    with pytest.raises(duty.DutyError, match="gap"):
        duty.captured_duty(phases, phases < 0.5)


def test_too_few_phases():
    phases = np.arange(0.0, 1.0, 1 / 50)
    with pytest.raises(duty.DutyError, match="at least"):
        duty.captured_duty(phases, phases < 0.5)


def test_missing_file(tmp_path, monkeypatch, capsys):
    code, output = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "duty.txt" in output.err
    assert "duty_pct" not in output.out


def test_missing_folder_variable(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert duty.main() != 0


def test_wrong_columns(tmp_path, skewed_waves):
    path = write_waves(tmp_path, skewed_waves, header="time v(en) v(ring) v(clk) v(qn) i(vring) v(vddr_ring)")
    with pytest.raises(duty.DutyError, match="column v\\(q\\)"):
        duty.read_waves(path)


def test_garbled_number(tmp_path, monkeypatch, capsys, skewed_sweep):
    path = write_sweep(tmp_path, skewed_sweep)["duty.txt"]
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, output = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "unreadable" in output.err


def test_truncated_run(tmp_path, monkeypatch, capsys, skewed_sweep):
    passes = dict(skewed_sweep)
    passes["duty.txt"] = {name: wave[: len(wave) // 3] for name, wave in skewed_sweep["duty.txt"].items()}
    write_sweep(tmp_path, passes)
    code, output = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "duty_pct" not in output.out


def test_time_going_back(tmp_path, skewed_waves):
    waves = dict(skewed_waves)
    waves["time"] = skewed_waves["time"].copy()
    waves["time"][1000] = waves["time"][998]
    path = write_waves(tmp_path, waves)
    with pytest.raises(duty.DutyError, match="time"):
        duty.read_waves(path)


def test_unsettled_q(skewed_waves):
    q = np.full_like(skewed_waves["v(q)"], 0.5 * SUPPLY)
    with pytest.raises(duty.DutyError, match="logic level"):
        duty.sample_phases(skewed_waves["time"], skewed_waves["v(ring)"],
                           skewed_waves["v(clk)"], q, SUPPLY)


def test_stopped_ring(skewed_waves):
    waves = dict(skewed_waves)
    waves["v(ring)"] = np.full_like(skewed_waves["v(ring)"], SUPPLY)
    with pytest.raises(duty.DutyError, match="RING"):
        duty.ring_figures(waves)


def instances(path, prefix):
    """Device lines of a netlist whose name starts with prefix, as name -> words."""
    lines = {}
    for line in open(path):
        words = line.split()
        if words and words[0].lower().startswith(prefix):
            lines[words[0].lower()] = words
    return lines


def test_bench_clock_copies_the_ck_slow_buffer():
    """The duty bench clocks the sampler through the devices of CK_SLOW."""
    nets = {"dir": "dir", "ckb": "ckb", "CK_SLOW": "clk", "VDDA": "vdda", "VSSA": "0"}
    cell = instances("cells/trng_comp.spice", "xmk")
    bench = instances("benches/duty.sp", "xmk")
    assert len(cell) == 6
    assert sorted(cell) == sorted(bench)
    for name, words in cell.items():
        mapped = [nets.get(word, word) for word in words[1:5]]
        assert bench[name][1:5] == mapped, name
        assert bench[name][5:] == words[5:], name


def test_bench_clock_load_matches_the_core_wire():
    """The bench's wire on CLK is the one that trng_josc puts on CK_SLOW."""
    core = instances("cells/trng_josc.spice", "cwck")["cwck"]
    bench = instances("benches/duty.sp", "cwck")["cwck"]
    assert core[1:3] == ["CK_SLOW", "VSSA"]
    assert bench[3] == core[3]


def test_bench_clock_and_ring_loads_match_the_top():
    """CK_SAMPLE and RING_CTRL carry trng_top's loads in the bench."""
    top = instances("cells/trng_top.spice", "")
    bench = instances("benches/duty.sp", "")
    assert top["cwringctrl"][1:3] == ["RING_CTRL", "VSSA"]
    assert bench["cwringctrl"][3] == top["cwringctrl"][3]
    for name in ("xmpk1", "xmnk1"):
        assert top[name][2] == "CK_SAMPLE" and bench[name][2] == "clk"
        assert bench[name][5:] == top[name][5:]
