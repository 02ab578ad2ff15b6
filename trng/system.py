"""Figures of the whole-circuit benches"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import waves

NAMES = ["v(en)", "v(ck_slow)", "v(raw)", "v(valid)", "v(bit)", "v(xtop.ring)"]
TOGGLE_PERIODS = 128
RATE_RELEASES = 8


def edges(columns, vdd):
    time = columns["time"]
    rise = {name: waves.crossings(time, columns[name], vdd / 2) for name in NAMES[:2] + NAMES[3:]}
    fall = {name: waves.crossings(time, columns[name], vdd / 2, rising=False) for name in NAMES[:2]}
    return rise, fall


def phase(columns, rise, start, stop):
    """Mean slow period, mean ring period and the phase step between start and stop."""
    slow = waves.between(rise["v(ck_slow)"], start, stop)
    ring = waves.between(rise["v(xtop.ring)"], start, stop)
    if slow.size < 3 or ring.size < 3:
        raise ValueError("too few slow or ring edges to measure the phase step")
    period = (slow[-1] - slow[0]) / (slow.size - 1)
    ring_period = (ring[-1] - ring[0]) / (ring.size - 1)
    return period, ring_period, waves.phase_step(period, ring_period)


def toggle(columns, vdd):
    """Start-up, first bit and 128 periods of RAW after it, from one wake."""
    rise, fall = edges(columns, vdd)
    enable, clock, valid = rise["v(en)"], rise["v(ck_slow)"], rise["v(valid)"]
    if enable.size != 1:
        raise ValueError(f"expected one wake, found {enable.size} rising EN edges")
    released = waves.first_after(valid, enable[0])
    figures = {
        "t_osc_start_ns": (waves.first_after(clock, enable[0]) - enable[0]) * 1e9,
        "t_first_bit_us": (released - enable[0]) * 1e6,
    }

    # Sample RAW on falling edges, where it has settled, over 128 periods
    samples = waves.between(fall["v(ck_slow)"], released, np.inf)[: TOGGLE_PERIODS + 1]
    if samples.size < TOGGLE_PERIODS + 1:
        raise ValueError(f"only {samples.size} falling edges after the first release")
    bits = waves.sample(columns["time"], columns["v(raw)"], samples) > vdd / 2
    figures["transitions"] = waves.transitions(bits)
    period, ring_period, step = phase(columns, rise, samples[0], samples[-1])
    figures["period_ns"] = period * 1e9
    figures["ring_period_ps"] = ring_period * 1e12
    figures["eps"] = step
    return figures, bits


def wakes(columns, vdd):
    """A wake from power-up, a wake after a disable mid-ramp, and the release after a 20 ns drop."""
    rise, fall = edges(columns, vdd)
    enable, clock, valid = rise["v(en)"], rise["v(ck_slow)"], rise["v(valid)"]
    if enable.size != 3 or fall["v(en)"].size != 2:
        raise ValueError(f"expected three wakes, found {enable.size} rising and {fall['v(en)'].size} falling EN edges")
    first = waves.first_after(clock, enable[0]) - enable[0]
    again = waves.first_after(clock, enable[1]) - enable[1]
    if enable[0] + first > fall["v(en)"][0] or enable[1] + again > fall["v(en)"][1]:
        raise ValueError("a wake ended before its first CK_SLOW edge")
    released = waves.first_after(valid, enable[2])
    figures = {
        "t_osc_start1_ns": first * 1e9,
        "t_osc_start2_ns": again * 1e9,
        "wake2_shift_ns": abs(again - first) * 1e9,
        "release_edges": waves.between(clock, enable[2], released + 1e-12).size,
        "t_first_bit3_us": (released - enable[2]) * 1e6,
    }
    levels = waves.sample(columns["time"], columns["v(bit)"], [released + 1e-9]) > vdd / 2
    return figures, levels


def rate(columns, vdd):
    """Released bit rate from the first releases after enable."""
    rise, _ = edges(columns, vdd)
    enable, valid = rise["v(en)"], rise["v(valid)"]
    if enable.size != 1:
        raise ValueError(f"expected one wake, found {enable.size} rising EN edges")
    released = waves.between(valid, enable[0], np.inf)[:RATE_RELEASES]
    if released.size < RATE_RELEASES:
        raise ValueError(f"only {released.size} releases after enable")
    figures = {
        "t_first_bit_us": (released[0] - enable[0]) * 1e6,
        "rate_mbps": (RATE_RELEASES - 1) / (released[-1] - released[0]) * 1e-6,
    }
    period, ring_period, step = phase(columns, rise, released[0], released[-1])
    figures["period_ns"] = period * 1e9
    figures["ring_period_ps"] = ring_period * 1e12
    figures["eps"] = step
    bits = waves.sample(columns["time"], columns["v(bit)"], released + 1e-9) > vdd / 2
    return figures, bits


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["toggle", "wakes", "rate"])
    parser.add_argument("--file", default="system.txt")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise ValueError("SIGNOFF_VDD is not set")
    columns = waves.load(folder / arguments.file, NAMES)
    print(f"read {columns['time'].size} points of {arguments.file}", flush=True)
    figures, bits = {"toggle": toggle, "wakes": wakes, "rate": rate}[arguments.kind](columns, vdd)
    label = {"toggle": "raw bits sampled", "wakes": "first released bit of wake 3", "rate": "released bits"}[arguments.kind]
    print(f"{label}: {''.join('1' if bit else '0' for bit in bits)}")
    if "eps" in figures:
        print("eps, ring_period_ps and the transitions follow the ring as this deck simulates it, "
              "not the duty sweep's ring period")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"system: {error}", file=sys.stderr)
        sys.exit(1)
