"""Edges and samples of waveforms"""

import numpy as np
import pytest

from trng import waves


def square(period, duty, stop, step=1e-11, delay=0.0):
    time = np.arange(0, stop, step)
    phase = ((time - delay) / period) % 1.0
    return time, np.where((phase < duty) & (time >= delay), 1.8, 0.0)


def test_crossings_of_a_square_wave():
    time, value = square(10e-9, 0.3, 100e-9, delay=1e-9)
    rising = waves.crossings(time, value, 0.9)
    falling = waves.crossings(time, value, 0.9, rising=False)
    print("rising", rising[:3], "falling", falling[:3])
    assert rising[0] == pytest.approx(1e-9, abs=2e-11)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, 10e-9), abs=2e-11)
    # the falling edge follows the rising one by the high time, not the low time
    assert falling[0] - rising[0] == pytest.approx(3e-9, abs=2e-11)


def test_interpolated_crossing_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    assert waves.crossings(time, np.array([0.0, 1.0, 2.0]), 0.25)[0] == pytest.approx(0.25)
    assert waves.crossings(time, np.array([2.0, 1.0, 0.0]), 0.25, rising=False)[0] == pytest.approx(1.75)
    assert waves.crossings(time, np.array([2.0, 1.0, 0.0]), 0.25).size == 0


def test_transitions_and_phase_step():
    assert waves.transitions([0, 0, 1, 1, 0, 1]) == 3
    assert waves.transitions([1, 1, 1]) == 0
    assert waves.phase_step(100.3e-9, 1e-9) == pytest.approx(0.3)
    assert waves.phase_step(100.8e-9, 1e-9) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        waves.phase_step(100e-9, 0.0)


def test_first_after_and_sample():
    assert waves.first_after([1.0, 2.0, 3.0], 1.5) == 2.0
    with pytest.raises(ValueError):
        waves.first_after([1.0, 2.0], 2.5)
    time = np.array([0.0, 1.0, 2.0])
    assert waves.sample(time, np.array([0.0, 2.0, 4.0]), [0.5, 1.5]) == pytest.approx([1.0, 3.0])
    with pytest.raises(ValueError):
        waves.sample(time, np.array([0.0, 2.0, 4.0]), [2.5])


def test_load_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    columns = waves.load(path, ["v(b)"])
    assert columns["v(b)"] == pytest.approx([2, 4])
    assert columns["time"] == pytest.approx([0, 1e-9])


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9 2 3\n",
    " time v(c)\n 0 1\n 1e-9 2\n",
    " time v(a)\n 1e-9 1\n 0 2\n",
])
def test_load_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        waves.load(path, ["v(a)"])


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        waves.load(tmp_path / "none.txt", ["v(a)"])
