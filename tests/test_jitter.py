"""White jitter estimate, on noise files with known answers"""

import numpy as np
import pytest

from trng import jitter, ngspice, rawfile

FREQUENCY = np.geomspace(10, 20e9, 200)
GAIN = 10.0


def write_raw(path, vectors):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {FREQUENCY.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(FREQUENCY.size):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def spectra(pole=40e6, bias=30e-9, device=30e-9):
    """Output densities: a threshold resistor with a pole, a comparator device, and bias noise."""
    resistor = GAIN * 44.7e-9 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    comparator = np.full_like(FREQUENCY, GAIN * device)
    flicker = GAIN * 30e-9 * np.sqrt(1e5 / FREQUENCY)
    biasing = np.full_like(FREQUENCY, GAIN * bias)
    output = np.sqrt(resistor ** 2 + comparator ** 2 + flicker ** 2 + biasing ** 2)
    return {
        "frequency": FREQUENCY,
        "inoise_spectrum": output / GAIN,
        "onoise_spectrum": output,
        "onoise_r.xnthresh.xr1.rbody_thermal": resistor,
        "onoise_r.xnthresh.xr1.rbody_1overf": np.zeros_like(FREQUENCY),
        "onoise.m.xncomp.xmi1.msky130_fd_pr__pfet_01v8_lvt.id": comparator,
        "onoise.m.xncomp.xmi1.msky130_fd_pr__pfet_01v8_lvt.1overf": flicker,
        "onoise.m.xnbias.xmnb0.msky130_fd_pr__nfet_01v8.id": biasing,
    }


def test_credits_only_white_noise_of_the_thresholds_and_comparator(tmp_path):
    write_raw(tmp_path / "n.raw", spectra())
    frequency, white, share = jitter.spectra(tmp_path / "n.raw")
    expected = (44.7e-9 ** 2 / (1 + (frequency / 40e6) ** 2)) + 30e-9 ** 2
    assert white == pytest.approx(expected, rel=1e-6)
    assert share == pytest.approx(44.7e-9 ** 2 / (1 + (frequency / 40e6) ** 2), rel=1e-6)


def loop_log(folder, cth_ff, delays=(2, 3), slopes=(2, 1), drop=None):
    lines = [f"loop_t_du_ns = {delays[0]}", f"loop_t_dl_ns = {delays[1]}",
             f"slope_up_v_per_us = {slopes[0]}", f"slope_down_v_per_us = {slopes[1]}",
             f"cth_upper_ff = {cth_ff}", f"cth_lower_ff = {cth_ff}"]
    (folder / "run.log").write_text("\n".join(line for line in lines if not line.startswith(f"{drop} ")) + "\n")


def sigma_worked(device, delay):
    """Decision noise in V: flat S passes S/(4 tau), and the resistor's pole a
    against the decision pole c passes S pi/2 a c/(a + c)."""
    corner = 1 / (2 * np.pi * delay)
    return np.sqrt(device ** 2 / (4 * delay) + 44.7e-9 ** 2 * np.pi / 2 * 40e6 * corner / (40e6 + corner))


def run_folder(folder, upper, lower, delays, slopes):
    write_raw(folder / "noise_upper.raw", spectra(device=upper))
    write_raw(folder / "noise_lower.raw", spectra(device=lower))
    # 120 kOhm with a 40 MHz pole is 33 fF
    loop_log(folder, 33, delays, slopes)
    figures = jitter.estimate(folder, 27.0)
    print(", ".join(f"{name} {value:.1f}" for name, value in figures.items()))
    return figures


def test_estimate_worked_by_hand(tmp_path):
    # upper: 30 nV/rtHz at t_du = 2 ns; lower: 20 nV/rtHz at t_dl = 3 ns; 1/s1 = 0.5, 1/s2 = 1 us/V
    figures = run_folder(tmp_path, 30e-9, 20e-9, (2, 3), (2, 1))
    upper, lower = sigma_worked(30e-9, 2e-9), sigma_worked(20e-9, 3e-9)
    period = np.sqrt(upper ** 2 * (0.25 + 1) * 1e-12 + lower ** 2 * 1.5 ** 2 * 1e-12)
    accumulated = np.sqrt(upper ** 2 + lower ** 2) * 1.5e-6
    print(f"worked: sigma_u {upper * 1e6:.1f} uV, sigma_l {lower * 1e6:.1f} uV, "
          f"sigma_P {period * 1e12:.1f} ps, sigma_acc {accumulated * 1e12:.1f} ps")
    assert figures["sigma_upper_uv"] == pytest.approx(upper * 1e6, rel=0.01)
    assert figures["sigma_lower_uv"] == pytest.approx(lower * 1e6, rel=0.01)
    assert figures["jitter_ps"] == pytest.approx(period * 1e12, rel=0.01)
    assert figures["jitter_acc_ps"] == pytest.approx(accumulated * 1e12, rel=0.01)
    resistor = 44.7e-9 ** 2 * np.pi / 2 * 40e6
    assert figures["resistor_noise_upper_uv"] == pytest.approx(np.sqrt(resistor) * 1e6, rel=0.02)
    assert figures["ktc_lower_uv"] == pytest.approx(354.0, rel=0.01)


def test_estimate_follows_the_swaps(tmp_path):
    first, second, third = (tmp_path / name for name in ("first", "second", "third"))
    for folder in (first, second, third):
        folder.mkdir()
    given = run_folder(first, 30e-9, 20e-9, (2, 3), (2, 1))

    # swapping the trip points moves sigma_P by the lower crossing's larger weight
    swapped = run_folder(second, 20e-9, 30e-9, (3, 2), (2, 1))
    assert swapped["sigma_upper_uv"] == pytest.approx(given["sigma_lower_uv"], rel=1e-9)
    assert swapped["sigma_lower_uv"] == pytest.approx(given["sigma_upper_uv"], rel=1e-9)
    upper, lower = given["sigma_lower_uv"] * 1e-6, given["sigma_upper_uv"] * 1e-6
    period = np.sqrt(upper ** 2 * 1.25e-12 + lower ** 2 * 2.25e-12)
    assert swapped["jitter_ps"] == pytest.approx(period * 1e12, rel=1e-6)
    assert swapped["jitter_ps"] > 1.05 * given["jitter_ps"]
    assert swapped["jitter_acc_ps"] == pytest.approx(given["jitter_acc_ps"], rel=1e-9)

    # the slopes enter both figures alike
    reversed_slopes = run_folder(third, 30e-9, 20e-9, (2, 3), (1, 2))
    assert reversed_slopes["jitter_ps"] == pytest.approx(given["jitter_ps"], rel=1e-9)
    assert reversed_slopes["jitter_acc_ps"] == pytest.approx(given["jitter_acc_ps"], rel=1e-9)


def test_resistor_noise_above_ktc_fails(tmp_path):
    for side in ("upper", "lower"):
        write_raw(tmp_path / f"noise_{side}.raw", spectra())
    loop_log(tmp_path, 66)
    with pytest.raises(ValueError, match="kT/C"):
        jitter.estimate(tmp_path, 27.0)


def test_parts_that_do_not_add_up_fail(tmp_path):
    vectors = spectra()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.5
    write_raw(tmp_path / "n.raw", vectors)
    with pytest.raises(ValueError, match="add up"):
        jitter.spectra(tmp_path / "n.raw")


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError):
        jitter.spectra(tmp_path / "none.raw")
    write_raw(tmp_path / "n.raw", spectra())
    text = (tmp_path / "n.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        rawfile.read(tmp_path / "cut.raw")
    head, values = text.split("Values:")
    (tmp_path / "bad.raw").write_text(head + "Values:" + values.replace("e-", "x-", 1))
    with pytest.raises(ValueError):
        rawfile.read(tmp_path / "bad.raw")
    vectors = spectra()
    del vectors["onoise.m.xncomp.xmi1.msky130_fd_pr__pfet_01v8_lvt.1overf"]
    write_raw(tmp_path / "flat.raw", vectors)
    with pytest.raises(ValueError):
        jitter.spectra(tmp_path / "flat.raw")


def test_missing_or_bad_loop_figures_fail(tmp_path):
    for side in ("upper", "lower"):
        write_raw(tmp_path / f"noise_{side}.raw", spectra())
    with pytest.raises(ValueError, match="run.log"):
        jitter.estimate(tmp_path, 27.0)
    for name in jitter.LOOP:
        loop_log(tmp_path, 33, drop=name)
        with pytest.raises(ngspice.SimulationError, match=name):
            jitter.estimate(tmp_path, 27.0)
    for delays, slopes in (((-2, 3), (2, 1)), ((2, 0), (2, 1)), ((2, 3), (-2, 1)), ((2, 3), (2, 0))):
        loop_log(tmp_path, 33, delays, slopes)
        with pytest.raises(ValueError, match="positive"):
            jitter.estimate(tmp_path, 27.0)


def test_missing_or_mismatched_trip_point_fails(tmp_path):
    write_raw(tmp_path / "noise_upper.raw", spectra())
    loop_log(tmp_path, 33)
    with pytest.raises(ValueError, match="missing"):
        jitter.estimate(tmp_path, 27.0)
    write_raw(tmp_path / "noise_lower.raw", spectra())
    text = (tmp_path / "noise_lower.raw").read_text()
    count = len(spectra())
    (tmp_path / "noise_lower.raw").write_text(text.replace(f"No. Variables: {count}", f"No. Variables: {count + 1}"))
    with pytest.raises(ValueError):
        jitter.estimate(tmp_path, 27.0)
