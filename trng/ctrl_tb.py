"""Controller command bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import controller
from .controller import Stimulus

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "trng_ctrl.sv"
TESTBENCH = ROOT / "tests" / "rtl" / "tb_ctrl_bench.sv"

# clock and ring timing in ps
PERIOD = 100_000
HIGH = 50_000
FIRST_EDGE = 300_000
STARTUP = 750_000
RING_HALF = 550
SEED = 11

# sampling of the model's jittered ring for the random case
MODEL_PERIOD_S = 100e-9
MODEL_SIGMA_P_S = 590e-12
MODEL_SIGMA_ACC_S = 700e-12
MODEL_RING_PERIOD_S = 1.1e-9
MODEL_DUTY = 0.5
MODEL_SEED = 7

RESULT = re.compile(
    r"^CASE RESULT (\S+) failures=(\d+) unknowns=(\d+) releases=(\d+) checks=(\d+)$", re.M
)


class BenchError(Exception):
    pass


class Schedule:
    """Builds the inputs of one case wake by wake on a free-running clock."""

    def __init__(self, gated, ring_half=RING_HALF, dec=1):
        self.gated = gated
        self.ring_half = ring_half
        self.clock = [(0, 0)]
        self.enable = [(0, 0)]
        self.reset_n = [(0, 0), (50_000, 1)]
        self.decimation = [(0, dec)]
        self.reset_on_edge = False

    def edge(self, time):
        """First rising edge of the free-running clock at or after time."""
        count = max(0, -(-(time - FIRST_EDGE) // PERIOD))
        return FIRST_EDGE + count * PERIOD

    def run_clock(self, start, stop):
        """Add rising edges from the first one at or after start, up to stop."""
        rise = self.edge(start)
        while rise + HIGH < stop:
            self.clock.append((rise, 1))
            self.clock.append((rise + HIGH, 0))
            rise += PERIOD

    def set(self, waveform, time, value):
        if waveform[-1][0] >= time:
            raise BenchError(f"stimulus out of order at {time} ps")
        waveform.append((time, value))

    def wake(self, dec, edges, start, fall_offset=HIGH + 20_000):
        """EN high from the low phase before a rising edge for a number of edges.

        Returns the time at which EN falls, fall_offset after the last edge.
        """
        rise = self.edge(start)
        if self.decimation[-1][1] != dec:
            self.set(self.decimation, rise - 80_000, dec)
        self.set(self.enable, rise - 30_000, 1)
        fall = rise + (edges - 1) * PERIOD + fall_offset
        self.set(self.enable, fall, 0)
        return fall

    def pulse_reset(self, time, width=100_000):
        self.set(self.reset_n, time, 0)
        self.set(self.reset_n, time + width, 1)

    def stimulus(self, raw, end):
        return Stimulus(
            clock=self.clock, enable=self.enable, reset_n=self.reset_n,
            decimation=self.decimation, raw=list(raw), end_ps=end,
            ring_half_ps=self.ring_half, gated=self.gated, reset_on_edge=self.reset_on_edge,
        )


def free_clock(schedule, end):
    schedule.run_clock(0, end)
    return sum(1 for _, level in schedule.clock if level)


def random_bits(count, seed):
    return np.random.default_rng(seed).integers(0, 2, count).tolist()


# --- Cases ------------------------------------------------------------------


def case_random():
    """Raw bits from the model's jittered ring, over wakes at four decimations."""
    try:
        from .model import sample_ring
    except ImportError as error:
        raise BenchError(f"trng.model.sample_ring is missing ({error})") from error
    schedule = Schedule(gated=False)
    time = 400_000
    for dec, count in ((1, 300), (10, 40), (0, 20), (7, 40)):
        edges = controller.expected_first_release() + (16 if dec == 0 else dec) * (count - 1)
        time = schedule.wake(dec, edges, time) + 2_000_000
    end = time
    periods = free_clock(schedule, end)
    bits = np.asarray(sample_ring(periods, MODEL_PERIOD_S, MODEL_SIGMA_P_S, MODEL_SIGMA_ACC_S,
                                  MODEL_RING_PERIOD_S, MODEL_DUTY, MODEL_SEED))
    if bits.shape != (periods,) or not np.all((bits == 0) | (bits == 1)):
        raise BenchError(f"sample_ring gave {bits.shape} values, expected {periods} bits of 0 or 1")
    return schedule.stimulus(bits.astype(int), end)


def stuck(level, gated):
    """Wakes of three released bits from a stuck source, until ALARM and after its clear."""
    schedule = Schedule(gated=gated)
    edges = controller.expected_first_release() + 2
    time = 400_000
    for _ in range(8):
        time = schedule.wake(1, edges, time) + 1_000_000
    if gated:
        # clear ALARM with the core running, just after a falling edge
        start = schedule.edge(time)
        schedule.set(schedule.enable, start - 30_000, 1)
        schedule.pulse_reset(start + 10 * PERIOD + HIGH + 5_000)
        fall = start + 40 * PERIOD + 70_000
        schedule.set(schedule.enable, fall, 0)
        time = fall + 1_000_000
    else:
        schedule.pulse_reset(time)
        time += 300_000
    for _ in range(8):
        time = schedule.wake(1, edges, time) + 1_000_000
    end = time
    periods = free_clock(schedule, end)
    return schedule.stimulus([level] * periods, end)


def case_alternating():
    """Alternating raw bits: released alternately at D = 1 and 3, equal at D = 2."""
    schedule = Schedule(gated=False)
    time = 400_000
    for dec, count in ((1, 40), (3, 20), (2, 30)):
        time = schedule.wake(dec, controller.expected_first_release() + dec * (count - 1), time)
        time += 1_000_000
    schedule.pulse_reset(time)
    time = schedule.wake(1, controller.expected_first_release() + 30, time + 300_000) + 1_000_000
    end = time
    periods = free_clock(schedule, end)
    return schedule.stimulus([index % 2 for index in range(periods)], end)


def case_runs():
    """Runs of 23, 24 and 25 equal released bits, spread over wakes of several lengths."""
    schedule = Schedule(gated=True)
    first = controller.expected_first_release()
    time = 400_000
    for dec, count in ((1, 5), (3, 7), (1, 4), (1, 9), (3, 6), (1, 8), (1, 11), (3, 5)):
        time = schedule.wake(dec, first + dec * (count - 1), time) + 1_500_000
    bounds = [0, time]
    schedule.pulse_reset(time)
    time += 300_000
    for dec, count in ((1, 6), (3, 9), (1, 7), (1, 10)):
        time = schedule.wake(dec, first + dec * (count - 1), time) + 1_500_000
    bounds.append(time)

    # clear ALARM with EN high, then wake on
    start = schedule.edge(time)
    schedule.set(schedule.enable, start - 30_000, 1)
    schedule.pulse_reset(start + 5 * PERIOD + HIGH + 5_000)
    fall = start + 60 * PERIOD + 70_000
    schedule.set(schedule.enable, fall, 0)
    end = fall + 1_500_000
    bounds.append(end)
    periods = free_clock(schedule, end)

    # place the runs on the slots that the reference finds
    bits = random_bits(periods, SEED)
    dry = controller.simulate(schedule.stimulus(bits, end))
    patterns = ([1] + [0] * 23 + [1] * 24, [0] * 25, [1, 0] * 15)
    for pattern, low, high in zip(patterns, bounds, bounds[1:]):
        sources = [source for when, source, _ in dry.slots if low <= when < high]
        if len(sources) < len(pattern) or None in sources[: len(pattern)]:
            raise BenchError(f"{len(sources)} slots between {low} and {high} ps for a run of {len(pattern)}")
        for source, level in zip(sources, pattern):
            bits[source] = level
    return schedule.stimulus(bits, end)


def case_en_phase():
    """EN dropped at 16 phases of clk and 1 ps either side of each edge, RAW stuck at 1."""
    schedule = Schedule(gated=True)
    offsets = [-1, 1, HIGH - 1, HIGH + 1] + [step * PERIOD // 16 for step in range(1, 16) if step != 8]
    edges = controller.expected_first_release() + 2
    time = 400_000
    for index, offset in enumerate(offsets):
        if index and index % 7 == 0:
            schedule.pulse_reset(time)
            time += 300_000
        time = schedule.wake(1, edges, time, fall_offset=offset) + 1_000_000
    end = time
    periods = free_clock(schedule, end)
    return schedule.stimulus([1] * periods, end)


def case_en_glitch():
    """EN low for 20 ns around the edges of clk, with clk still running."""
    schedule = Schedule(gated=True)
    starts = [-20_001, -1, 1, HIGH - 1, HIGH + 1, 60_000]
    rise = schedule.edge(400_000)
    schedule.set(schedule.decimation, rise - 80_000, 2)
    schedule.set(schedule.enable, rise - 30_000, 1)
    rise += 25 * PERIOD
    for start in starts:
        schedule.set(schedule.enable, rise + start, 0)
        schedule.set(schedule.enable, rise + start + 20_000, 1)
        rise += 25 * PERIOD
    fall = rise + 70_000
    schedule.set(schedule.enable, fall, 0)
    end = fall + 1_000_000
    periods = free_clock(schedule, end)
    return schedule.stimulus(random_bits(periods, SEED + 1), end)


def case_dec_change():
    """DEC flipped 1 ps either side of edge 2 and of release edges."""
    schedule = Schedule(gated=False, dec=3)
    first = controller.expected_first_release()
    time = 400_000
    for change in (-1, 1):
        rise = schedule.edge(time)
        schedule.set(schedule.enable, rise - 30_000, 1)
        schedule.set(schedule.decimation, rise + PERIOD + change, 5)
        for release in range(6):
            edge = rise + (first - 1 + 5 * release) * PERIOD
            schedule.set(schedule.decimation, edge - 1, 9 + release)
            schedule.set(schedule.decimation, edge + 1, 3)
        fall = rise + (first + 5 * 8) * PERIOD + 70_000
        schedule.set(schedule.enable, fall, 0)
        time = fall + 1_000_000
    end = time
    periods = free_clock(schedule, end)
    return schedule.stimulus(random_bits(periods, SEED + 2), end)


def case_gated():
    """clk gated by en_core, stopping 200 ns after EN falls and starting 750 ns after it rises."""
    schedule = Schedule(gated=True)
    time = 400_000
    for dec, count in ((1, 30), (4, 12), (10, 6), (0, 4)):
        rise = schedule.edge(time + STARTUP)
        schedule.set(schedule.decimation, time - 50_000, dec)
        schedule.set(schedule.enable, time, 1)
        edges = controller.expected_first_release() + (16 if dec == 0 else dec) * (count - 1)
        fall = rise + (edges - 1) * PERIOD + 20_000
        schedule.set(schedule.enable, fall, 0)
        while rise + HIGH < fall + 200_000:
            schedule.clock.append((rise, 1))
            schedule.clock.append((rise + HIGH, 0))
            rise += PERIOD
        time = fall + 2_000_030
    end = time
    count = sum(1 for _, level in schedule.clock if level)
    return schedule.stimulus(random_bits(count, SEED + 3), end)


def stopped(level, ring_half):
    """clk stops at a level during a wake, then after EN falls; a full wake follows each."""
    schedule = Schedule(gated=True, ring_half=ring_half)
    first = controller.expected_first_release()
    time = 400_000
    for stop_first in (True, False):
        rise = schedule.edge(time)
        schedule.set(schedule.enable, rise - 30_000, 1)
        last = rise + (first + 5) * PERIOD
        if stop_first:
            fall = last + 300_000
        else:
            fall = last - PERIOD + (HIGH + 20_000 if level else 20_000)
        schedule.run_clock(time, last)
        if level:
            schedule.clock.append((last, 1))
            resume = fall + 2_000_000
            schedule.clock.append((resume, 0))
        else:
            resume = fall + 2_000_000
        schedule.set(schedule.enable, fall, 0)

        # wake again on a working clock
        start = schedule.edge(resume + 100_000)
        schedule.set(schedule.enable, start - 30_000, 1)
        end_wake = start + (first + 10) * PERIOD + 70_000
        schedule.run_clock(start, end_wake + 200_000)
        schedule.set(schedule.enable, end_wake, 0)
        time = end_wake + 1_000_000
    end = time
    count = sum(1 for _, value in schedule.clock if value)
    return schedule.stimulus(random_bits(count, SEED + 4 + level), end)


def case_power_up():
    """EN high and clk running from power-up, RST_N released mid-period."""
    schedule = Schedule(gated=True)
    schedule.enable = [(0, 1)]
    schedule.reset_n = [(0, 0), (1_234_567, 1)]
    fall = schedule.edge(1_234_567) + 60 * PERIOD + 70_000
    schedule.set(schedule.enable, fall, 0)
    time = schedule.wake(1, controller.expected_first_release() + 20, fall + 1_000_000) + 1_000_000
    end = time
    periods = free_clock(schedule, end)
    return schedule.stimulus(random_bits(periods, SEED + 5), end)


def case_reset():
    """EN high from time zero, RST_N released on a rising edge of clk."""
    schedule = Schedule(gated=True, dec=5)
    schedule.enable = [(0, 1)]
    release = schedule.edge(0) + 7 * PERIOD
    schedule.reset_n = [(0, 0), (release, 1)]
    schedule.reset_on_edge = True
    fall = release + (controller.expected_first_release() + 5 * 10) * PERIOD + 70_000
    schedule.set(schedule.enable, fall, 0)
    end = fall + 1_000_000
    periods = free_clock(schedule, end)
    return schedule.stimulus(random_bits(periods, SEED + 6), end)


CASES = {
    "random": case_random,
    "stuck_0": lambda: stuck(0, gated=False),
    "stuck_1": lambda: stuck(1, gated=True),
    "alternating": case_alternating,
    "runs_23_24_25": case_runs,
    "en_phase": case_en_phase,
    "en_glitch": case_en_glitch,
    "dec_change": case_dec_change,
    "gated": case_gated,
    "stop_high": lambda: stopped(1, ring_half=950),
    "stop_low": lambda: stopped(0, ring_half=325),
    "power_up": case_power_up,
    "reset": case_reset,
}


# --- Files and the testbench --------------------------------------------------


def write_stimulus(path, stimulus):
    events = [(time, 0, level) for time, level in stimulus.clock]
    for code, waveform in ((1, stimulus.enable), (2, stimulus.reset_n), (3, stimulus.decimation)):
        events += [(time, code, value) for time, value in waveform]
    events.sort(key=lambda event: (event[0], event[1]))
    lines = [
        f"gated {int(stimulus.gated)}",
        f"ring_half {stimulus.ring_half_ps}",
        f"raw_delay {controller.RAW_DELAY_PS}",
        f"flip_delay {controller.FLIP_DELAY_PS}",
        f"end {stimulus.end_ps}",
        f"bits {len(stimulus.raw)}",
    ]
    lines += [str(int(bit)) for bit in stimulus.raw]
    lines.append(f"events {len(events)}")
    lines += [f"{time} {code} {int(value)}" for time, code, value in events]
    path.write_text("\n".join(lines) + "\n")


def write_expected(path, response):
    timeouts = set(response.timeouts)
    rows = []
    for index, name in enumerate(controller.OUTPUTS):
        for time, value in response.outputs[name]:
            flag = int(index == 0 and value == 0 and time in timeouts)
            rows.append((time, index, value, flag))
    rows.sort()
    lines = [f"transitions {len(rows)}"] + [" ".join(str(item) for item in row) for row in rows]
    lines.append(f"releases {len(response.releases)}")
    lines += [f"{time} {bit}" for time, bit in response.releases]
    path.write_text("\n".join(lines) + "\n")


def parse_result(text, name):
    """Figures of one case from the testbench's output."""
    found = [match for match in RESULT.finditer(text) if match.group(1) == name]
    if len(found) != 1:
        raise BenchError(f"case {name}: {len(found)} result lines, expected exactly 1")
    failures, unknowns, releases, checks = (int(value) for value in found[0].groups()[1:])
    if checks == 0:
        raise BenchError(f"case {name}: the testbench made no checks")
    return {"failures": failures, "unknowns": unknowns, "releases": releases, "checks": checks}


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def compile_bench(folder, design=DESIGN):
    image = folder / "tb_ctrl_bench.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", "tb_ctrl_bench", "-o", str(image),
               str(design), str(TESTBENCH)]
    print("compiling:", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog exited with {result.returncode}")
    return image


def run_case(image, folder, name, stimulus):
    """Write one case, run it in Icarus and return its figures."""
    response = controller.simulate(stimulus)
    stimulus_path = folder / f"{name}.stim"
    expect_path = folder / f"{name}.expect"
    write_stimulus(stimulus_path, stimulus)
    write_expected(expect_path, response)
    command = [tool("vvp"), "-n", str(image), f"+case={name}",
               f"+stimulus={stimulus_path}", f"+expect={expect_path}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    for line in text.splitlines():
        if line.startswith(("ERROR", "mismatch at ", "case ", "CASE ")):
            print("  " + line, flush=True)
    if result.returncode != 0:
        raise BenchError(f"case {name}: vvp exited with {result.returncode}")
    figures = parse_result(text, name)
    if figures["releases"] != len(response.releases) and figures["failures"] == 0:
        raise BenchError(f"case {name}: {figures['releases']} releases seen and "
                         f"{len(response.releases)} expected, but no failure counted")
    figures["alarm"] = any(value for _, value in response.outputs["alarm"])
    figures["timeouts"] = len(response.timeouts)
    return figures


def run(folder, names=None, design=DESIGN):
    """Run the cases and return (failures, unknowns, errors)."""
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_bench(folder, design)
    failures = unknowns = 0
    errors = []
    for name in names or CASES:
        print(f"case {name}: building", flush=True)
        try:
            stimulus = CASES[name]()
            figures = run_case(image, folder, name, stimulus)
        except (BenchError, controller.StimulusError) as error:
            print(f"case {name}: ERROR {error}", flush=True)
            errors.append(name)
            continue
        failures += figures["failures"]
        unknowns += figures["unknowns"]
        verdict = "PASS" if figures["failures"] == 0 and figures["unknowns"] == 0 else "FAIL"
        print(f"case {name}: {verdict}, {figures['releases']} releases, "
              f"{figures['checks']} checks, alarm {'raised' if figures['alarm'] else 'low'}, "
              f"{figures['timeouts']} timeouts, {figures['failures']} failures, "
              f"{figures['unknowns']} unknowns", flush=True)
    return failures, unknowns, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR or build/ctrl_tb)")
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="run only these cases")
    parser.add_argument("--design", type=Path, default=DESIGN, help="controller RTL")
    options = parser.parse_args(argv)
    folder = options.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_tb")
    try:
        failures, unknowns, errors = run(folder.resolve(), options.case, options.design.resolve())
    except BenchError as error:
        print(f"ctrl_tb: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    if errors:
        print(f"ctrl_tb: {len(errors)} cases could not run: {', '.join(errors)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
