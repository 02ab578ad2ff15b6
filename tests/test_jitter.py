"""White jitter estimate, on noise files with known answers"""

import numpy as np
import pytest

from trng import jitter, rawfile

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


def spectra(pole=40e6, bias=30e-9):
    """Output densities: a threshold resistor with a pole, a comparator device, and bias noise."""
    resistor = GAIN * 44.7e-9 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    comparator = np.full_like(FREQUENCY, GAIN * 30e-9)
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


def loop_log(folder, cth_ff):
    text = "\n".join([
        "loop_period_ns = 100", "loop_t_du_ns = 2", "loop_t_dl_ns = 2",
        "slope_up_v_per_us = 2", "slope_down_v_per_us = 2",
        f"cth_upper_ff = {cth_ff}", f"cth_lower_ff = {cth_ff}"])
    (folder / "run.log").write_text(text + "\n")


def test_estimate_of_sigma_t(tmp_path):
    for side in ("upper", "lower"):
        write_raw(tmp_path / f"noise_{side}.raw", spectra())
    # 120 kOhm with a 40 MHz pole is 33 fF
    loop_log(tmp_path, 33)
    figures = jitter.estimate(tmp_path, 27.0)
    print(figures)
    resistor = 44.7e-9 ** 2 * np.pi / 2 * 40e6
    assert figures["resistor_noise_upper_uv"] == pytest.approx(np.sqrt(resistor) * 1e6, rel=0.02)
    # sigma_T = (1/s + 1/s) * sigma_d, sigma_d from the white density alone
    assert figures["jitter_ps"] == pytest.approx(figures["sigma_d_uv"] * 1e-6 / 2e6 * 2 * 1e12, rel=1e-6)
    assert 100 < figures["sigma_d_uv"] < 1000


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
