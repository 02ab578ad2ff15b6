"""Captured ring duty"""

import os
import sys

import numpy as np

from . import waves

COLUMNS = ("time", "v(en)", "v(ring)", "v(clk)", "v(q)", "i(vring)", "v(vddr_ring)")
# the coarse pass over the whole ring period, then a fine pass across each edge
# of the captured window
FILES = ("duty.txt", "duty_fine1.txt", "duty_fine2.txt")
MIN_PHASES = 100
MAX_GAP = 0.02
# Each change of the captured bit must lie between samples at most this far
# apart: the fine step is 1/480 of a ring period, the coarse step 1/60.
RESOLUTION = 0.003
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8
SETTLING_PERIODS = 4


class DutyError(Exception):
    pass


def read_waves(path):
    try:
        return waves.load(path, COLUMNS[1:])
    except ValueError as error:
        raise DutyError(f"unreadable waveforms: {error}") from error


def midlevel(wave, name):
    low, high = np.min(wave), np.max(wave)
    if high - low <= 0:
        raise DutyError(f"{name} never switches")
    return 0.5 * (low + high)


def average(time, wave, start, stop):
    if not start < stop:
        raise DutyError("an empty averaging window")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, wave)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return area / (stop - start)


def sample_phases(time, ring, clock, q, supply):
    """Ring phase and captured bit at each clock edge but the last."""
    ring_edges = waves.crossings(time, ring, midlevel(ring, "RING"))
    clock_edges = waves.crossings(time, clock, midlevel(clock, "CLK"))
    if len(clock_edges) < 2:
        raise DutyError("fewer than two clock edges")

    # read Q late in each clock period
    spacing = np.diff(clock_edges)
    bits = np.interp(clock_edges[1:] - 0.1 * spacing, time, q) / supply
    unsettled = (bits > LOGIC_LOW) & (bits < LOGIC_HIGH)
    if np.any(unsettled):
        raise DutyError(f"Q is not at a logic level at {np.count_nonzero(unsettled)} samples")
    bits = bits >= 0.5

    # place each edge in its ring period
    edges = clock_edges[:-1]
    after = np.searchsorted(ring_edges, edges, side="right")
    if np.any(after == 0) or np.any(after == len(ring_edges)):
        raise DutyError("a clock edge lies outside the oscillating ring")
    start = ring_edges[after - 1]
    stop = ring_edges[after]
    return (edges - start) / (stop - start), bits


def captured_duty(phases, bits):
    """Share of the ring period whose phases capture a one.

    Each sample stands for half the gaps to its neighbours on the phase
    circle, so an uneven sweep still gives the right share.
    """
    phases = np.asarray(phases, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    if len(phases) != len(bits):
        raise DutyError("phases and bits differ in length")
    if len(phases) < MIN_PHASES:
        raise DutyError(f"{len(phases)} phases, at least {MIN_PHASES} needed")
    if np.any((phases < 0) | (phases >= 1)):
        raise DutyError("a phase lies outside one ring period")

    ordered = np.sort(phases)
    order = np.argsort(phases)
    gaps = np.diff(np.concatenate([ordered, ordered[:1] + 1.0]))
    if np.max(gaps) > MAX_GAP:
        raise DutyError(f"the sweep leaves a phase gap of {np.max(gaps):.3f} periods")
    weights = 0.5 * (gaps + np.roll(gaps, 1))
    return float(np.sum(weights[bits[order]]))


def resolved(phases, bits, limit=RESOLUTION):
    """Refuse a sweep in which the captured bit changes between samples more than limit apart."""
    phases = np.asarray(phases, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    order = np.argsort(phases)
    ordered, levels = phases[order], bits[order]
    changes = np.nonzero(levels != np.roll(levels, -1))[0]
    if len(changes) == 0:
        raise DutyError("the captured bit never changes over the ring period")
    for index in changes:
        gap = (ordered[(index + 1) % len(ordered)] - ordered[index]) % 1.0
        if gap > limit:
            raise DutyError(f"the captured bit changes between phases {ordered[index]:.4f} and "
                            f"{ordered[(index + 1) % len(ordered)]:.4f}, {gap:.4f} periods apart, "
                            f"more than {limit}")


def sweep(folder):
    """Phases and bits of every pass, the captured duty, and the ring figures of the coarse pass."""
    phases, bits = [], []
    for name in FILES:
        columns = read_waves(os.path.join(folder, name))
        supply = np.mean(columns["v(vddr_ring)"])
        found, captured = sample_phases(columns["time"], columns["v(ring)"], columns["v(clk)"],
                                        columns["v(q)"], supply)
        phases.append(found)
        bits.append(captured)
        if name == FILES[0]:
            ring = ring_figures(columns)
    phases, bits = np.concatenate(phases), np.concatenate(bits)
    resolved(phases, bits)
    return phases, bits, captured_duty(phases, bits), ring


def ring_figures(columns):
    """Ring period, enabled power and disabled current."""
    time = columns["time"]
    current = columns["i(vring)"]
    enable = waves.crossings(time, columns["v(en)"], midlevel(columns["v(en)"], "EN"))
    if len(enable) != 1:
        raise DutyError(f"EN rises {len(enable)} times, once expected")
    idle = average(time, current, 0.4 * enable[0], 0.9 * enable[0])

    # average over whole ring periods once settled
    edges = waves.crossings(time, columns["v(ring)"], midlevel(columns["v(ring)"], "RING"))
    edges = edges[edges > enable[0]][SETTLING_PERIODS:]
    if len(edges) < 2:
        raise DutyError("the ring does not oscillate after enable")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    power = average(time, current * columns["v(vddr_ring)"], edges[0], edges[-1])
    return period, power, idle


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("duty: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        print(f"duty: reading {', '.join(FILES)} in {folder}")
        phases, bits, duty, (period, power, idle) = sweep(folder)
        print(f"duty: {len(phases)} clock phases, {np.count_nonzero(bits)} captured ones")
    except (OSError, DutyError) as error:
        print(f"duty: {error}", file=sys.stderr)
        return 1
    print(f"duty_pct = {100 * duty:.2f}")
    print(f"tr_ps = {period * 1e12:.1f}")
    print(f"p_ring_uw = {power * 1e6:.1f}")
    print(f"idd_off_na = {idle * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
