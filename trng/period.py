"""Period at the 10 MHz setting

The trim code is searched at 27 C and 1.8 V on the corner's process and mismatch
sample, then the period is measured at that code at the corner's own supply and
temperature. Run through signoff as a command bench.
"""

import os
import sys
from pathlib import Path
from typing import NamedTuple

from . import ngspice, trim

TARGET_NS = 100.0
# The search starts near the code that the process's nominal sample needs (tt 7,
# ss 3, ff 12 with the extracted core and the wire loads) and jumps by the
# change per code near 100 ns (3.1 ns to 3.6 ns at tt). The start sets only how
# many codes are simulated, not the code found.
TRIM_START = {"tt": 6, "ss": 3, "ff": 11}
TRIM_STEP_NS = 3.3
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
FIRST_EDGE, LAST_EDGE = 2, 4
# The first edge comes about 0.45 us after the start, so 1.05 us holds four
# edges for periods up to about 200 ns (ff at 1.62 V with passives high needs 160 ns).
STOP_US = 1.05
# The search steps 0.5 ns in about half the time of 0.2 ns. At the trim point
# that moved the period by -0.55 % to +0.03 % over six codes of tt, slow and
# fast (0.3 ns and 0.4 ns moved it by up to 0.34 %), so the search can pick the
# next code where two lie almost equally far from 100 ns. The corner's figure
# takes 0.2 ns.
SEARCH_STEP_NS = 0.5
STEP_NS = 0.2
# The run at the corner repeats the trim point only up to its second edge, 30 ns
# past the time that the search saw, and that edge must come within 0.1 ns of
# it: a sample drawn again differs by nanoseconds there.
REPEAT_MARGIN_NS = 30.0
REPEAT_TOLERANCE_NS = 0.1


class Stage(NamedTuple):
    temp: float
    vdd: float
    stop_us: float = STOP_US
    last_edge: int = LAST_EDGE
    step_ns: float = STEP_NS


SEARCH = Stage(TRIM_TEMP, TRIM_VDD, step_ns=SEARCH_STEP_NS)


def deck(header, netlist, code, stages):
    """A deck that enables the core at the given TRIM code and measures CK_SLOW's rising edges once for each stage."""
    stages = [Stage(*stage) for stage in stages]
    bits = " ".join(f"trim{bit}={(code >> bit) & 1}" for bit in range(4))
    lines = [
        "* period at one trim code",
        f".include {header}",
        f".include {netlist}",
        ".include benches/common/supplies.inc",
        ".include benches/common/iref.inc",
        ".include benches/common/core.inc",
        f".param t_en=50n {bits}",
        f".temp {stages[0].temp}",
        f".param vdd={stages[0].vdd} vddr={stages[0].vdd}",
        ".control",
        "save v(CK_SLOW)",
    ]
    for index, stage in enumerate(stages):
        if index:
            # reset reloads .temp, so the temperature is set after it
            lines += [f"alterparam vdd={stage.vdd}", f"alterparam vddr={stage.vdd}", "reset",
                      f"option temp={stage.temp}"]
        edges = range(FIRST_EDGE, stage.last_edge + 1)
        lines += [
            f"tran {stage.step_ns:g}n {stage.stop_us:.4f}u",
            *(f"meas tran edge{index}_{edge} when v(CK_SLOW)={stage.vdd / 2} rise={edge}" for edge in edges),
            *(f'echo "stage{index}_edge{edge}_s = $&edge{index}_{edge}"' for edge in edges),
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def edges(root, header, netlist, folder, code, stages, name=None):
    """CK_SLOW's rising edge times in s, FIRST_EDGE onwards, for each stage."""
    stages = [Stage(*stage) for stage in stages]
    text = ngspice.run(deck(header, netlist, code, stages), folder, name or f"code{code:02d}", root)
    values = ngspice.measures(text)
    return [[values.get(f"stage{index}_edge{edge}_s") for edge in range(FIRST_EDGE, stage.last_edge + 1)]
            for index, stage in enumerate(stages)]


def same_sample(first_edge, again):
    """Refuse a repeat of the trim point whose edge FIRST_EDGE moved: another mismatch draw."""
    if first_edge is None or again is None:
        raise ngspice.SimulationError(f"CK_SLOW edge {FIRST_EDGE} is missing at the trim point: {first_edge}, {again}")
    if abs(again - first_edge) > REPEAT_TOLERANCE_NS * 1e-9:
        raise ngspice.SimulationError(f"CK_SLOW edge {FIRST_EDGE} came at {first_edge * 1e9:.3f} ns in the search "
                                      f"and at {again * 1e9:.3f} ns again")


def search(root, header, netlist, folder, process):
    """The code nearest TARGET_NS at the trim point, each code's period and its first measured edge."""
    first_edges = {}

    def measure(code):
        (found,) = edges(root, header, netlist, folder, code, [SEARCH])
        period = mean_period(found)
        first_edges[code] = found[0]
        print(f"code {code:2d}: {period:.3f} ns", flush=True)
        return period

    code, seen = trim.nearest_code(measure, TARGET_NS, TRIM_START.get(process, TRIM_START["tt"]), TRIM_STEP_NS)
    return code, seen, first_edges


def at_corner(root, header, netlist, folder, code, first_edge, temp, vdd):
    """The period at the corner, in a run that first repeats the trim point up to its first measured edge."""
    stop_us = (first_edge * 1e9 + REPEAT_MARGIN_NS) * 1e-3
    repeat, corner = edges(root, header, netlist, folder, code,
                           [SEARCH._replace(stop_us=stop_us, last_edge=FIRST_EDGE), Stage(temp, vdd)],
                           f"code{code:02d}_corner")
    same_sample(first_edge, repeat[0])
    return mean_period(corner)


def mean_period(edges):
    """Mean period in ns from successive rising edges in s, refusing uneven ones (a double edge)."""
    if len(edges) < 3 or any(edge is None for edge in edges):
        raise ngspice.SimulationError(f"CK_SLOW gave too few edges: {edges}")
    intervals = [later - earlier for earlier, later in zip(edges, edges[1:])]
    mean = sum(intervals) / len(intervals)
    if mean <= 0 or max(abs(interval - mean) for interval in intervals) > 0.02 * mean:
        raise ngspice.SimulationError(f"CK_SLOW edges are uneven: {[round(i * 1e9, 3) for i in intervals]} ns")
    return mean * 1e9


def main():
    root = Path.cwd()
    header = ngspice.environment("SIGNOFF_HEADER")
    netlist = ngspice.environment("SIGNOFF_NETLIST")
    folder = Path(ngspice.environment("SIGNOFF_DIR"))
    temp = float(ngspice.environment("SIGNOFF_TEMP"))
    vdd = float(ngspice.environment("SIGNOFF_VDD"))
    process = ngspice.environment("SIGNOFF_PROCESS")
    print(f"searching the trim code at {TRIM_TEMP:g} C, {TRIM_VDD:g} V on corner {os.environ.get('SIGNOFF_CORNER')}", flush=True)
    code, seen, first_edges = search(root, header, netlist, folder, process)
    print(f"code {code} is nearest {TARGET_NS:g} ns; measuring at {temp:g} C, {vdd:g} V", flush=True)

    # Repeat the trim point up to its first measured edge in the corner's run, so
    # the corner's figure is proven to be the same sample
    period = at_corner(root, header, netlist, folder, code, first_edges[code], temp, vdd)
    print(f"trim_code = {code}")
    print(f"period_trim_ns = {seen[code]:.4f}")
    print(f"period_ns = {period:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"period: {error}", file=sys.stderr)
        sys.exit(1)
