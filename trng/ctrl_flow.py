"""Controller through the stock flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "trng_ctrl.sdc"
STA_SCRIPT = ROOT / "flow" / "corner_sta.tcl"
DESIGN = "trng_ctrl"
HAND_FOLDER = ROOT / "build" / "trng_ctrl_flow"
STAGES = ("synth", "floorplan", "place", "cts", "grt", "route", "finish")
FLOW_CORES = 2
ROUTE_METRICS = "5_2_route.json"
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
LOG_TAIL = 40
# The fastest ring each corner's transistors give: the budget's 0.65 ns needs
# fast ones, and slow transistors give 1.57 ns at 1.62 V, 0 C (timed at 1.45 ns).
RING_PERIOD_NS = {"slow": 1.45, "fast": 0.65}


class FlowError(Exception):
    pass


def route_violations(metrics):
    """Routing and antenna violations left by the detailed router."""
    total = 0
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise FlowError(f"route metrics lack {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metric {key} is {value!r}, not a count")
        total += value
    return total


def read_route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"unreadable route metrics {path}: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"route metrics {path} hold no table")
    return route_violations(metrics)


def corner_slacks(text):
    """Worst setup and hold slack from the log of corner_sta.tcl."""
    lines = text.splitlines()
    for marker in ("sta: check_setup", "sta: end of check_setup", "sta: done"):
        if lines.count(marker) != 1:
            raise FlowError(f"the timing log holds '{marker}' {lines.count(marker)} times, once expected")

    # refuse any tool message, since each one voids the figures
    problems = [line for line in lines if line.startswith(("Warning", "Error"))]
    if problems:
        raise FlowError(f"the timing run reported: {problems[0]}"
                        + (f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""))

    slacks = {}
    for line in lines:
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unparsed slack line: {line!r}")
        kind, value = match.groups()
        if kind in slacks:
            raise FlowError(f"two worst {kind} slacks in one timing log")
        try:
            slacks[kind] = float(value)
        except ValueError as error:
            raise FlowError(f"worst {kind} slack is {value!r}, not a number") from error
        if slacks[kind] != slacks[kind] or abs(slacks[kind]) == float("inf"):
            raise FlowError(f"worst {kind} slack is {value}, so no path was timed")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"the timing log has no worst {kind} slack")
    return slacks["max"], slacks["min"]


def worst_slacks(corners):
    """Worst setup and hold slack over a table of corner: (setup, hold)."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return setup, hold


def flow_variables(environment, names):
    """Values of the flow's own variables, from its print target."""
    command = ["make", "-s", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW_CONFIG}", *(f"print-{name}" for name in names)]
    result = subprocess.run(command, cwd=environment["WORK_HOME"], env=environment,
                            capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"the flow cannot print its variables: {result.stderr.strip()[-400:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return values


def run_stage(stage, environment, log):
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW_CONFIG}", stage]
    with open(log, "a") as stream:
        stream.write(f"\n### {stage}\n")
        stream.flush()
        result = subprocess.run(command, cwd=environment["WORK_HOME"], env=environment,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = Path(log).read_text().splitlines()[-LOG_TAIL:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"stage {stage} failed (exit {result.returncode}), see {log}")


def time_corner(corner, liberty, netlist, spef, folder, environment, sdc=SDC, design=DESIGN):
    log = Path(folder) / f"sta_{corner}.log"
    environment = dict(environment, CTRL_LIBERTY=str(liberty), CTRL_NETLIST=str(netlist),
                       CTRL_SPEF=str(spef), CTRL_SDC=str(sdc), CTRL_DESIGN=design)
    with open(log, "w") as stream:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                                cwd=folder, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode:
        raise FlowError(f"OpenSTA failed at the {corner} corner (exit {result.returncode}), see {log}")
    try:
        return corner_slacks(text)
    except FlowError as error:
        raise FlowError(f"{corner} corner: {error}, see {log}") from error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or HAND_FOLDER).resolve()
    work = folder / "orfs"
    for tool in ("make", "yosys", "openroad", "sta", "klayout"):
        if shutil.which(tool) is None:
            print(f"ctrl_flow: {tool} is not on PATH", file=sys.stderr)
            return 1
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("ctrl_flow: FLOW_HOME does not hold the stock flow", file=sys.stderr)
        return 1

    # Start from an empty work folder
    # A stale result would let make skip a stage and leave old reports behind.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, WORK_HOME=str(work), NUM_CORES=str(FLOW_CORES), TMPDIR="/tmp")
    environment.pop("MAKEFLAGS", None)
    environment.pop("MAKELEVEL", None)
    log = folder / "flow.log"
    log.write_text("")

    try:
        # Run the flow stage by stage
        print(f"ctrl_flow: running the stock flow on {FLOW_CONFIG.relative_to(ROOT)} in {work}")
        for stage in STAGES:
            start = time.monotonic()
            print(f"ctrl_flow: {stage} ...", flush=True)
            run_stage(stage, environment, log)
            print(f"ctrl_flow: {stage} done in {time.monotonic() - start:.0f} s", flush=True)

        # Read the router's own count
        names = ["DESIGN_NAME", "CORNERS", "RESULTS_DIR", "LOG_DIR"]
        variables = flow_variables(environment, names)
        corners = variables["CORNERS"].split()
        variables.update(flow_variables(environment, [f"{corner.upper()}_LIB_FILES" for corner in corners]))
        results = work / variables["RESULTS_DIR"]
        violations = read_route_violations(work / variables["LOG_DIR"] / ROUTE_METRICS)
        print(f"ctrl_flow: {violations} violations after detailed routing")

        # Time each corner alone on the routed netlist
        netlist, spef = results / "6_final.v", results / "6_final.spef"
        for path in (netlist, spef, results / "6_final.odb", results / "6_final.gds"):
            if not path.is_file() or path.stat().st_size == 0:
                raise FlowError(f"the flow left no {path.name}")
        slacks = {}
        for corner in corners:
            liberty = variables[f"{corner.upper()}_LIB_FILES"]
            if len(liberty.split()) != 1:
                raise FlowError(f"the {corner} corner has {len(liberty.split())} Liberty files, one expected")
            print(f"ctrl_flow: timing the {corner} corner with {Path(liberty).name}", flush=True)
            if corner not in RING_PERIOD_NS:
                raise FlowError(f"no ring period is set for the {corner} corner")
            ring = dict(environment, RING_PERIOD_NS=str(RING_PERIOD_NS[corner]))
            slacks[corner] = time_corner(corner, liberty, netlist, spef, folder, ring,
                                         design=variables["DESIGN_NAME"])
            print(f"ctrl_flow: {corner} corner, setup slack {slacks[corner][0]:.3f} ns, "
                  f"hold slack {slacks[corner][1]:.3f} ns")
        if sorted(slacks) != ["fast", "slow"]:
            raise FlowError(f"the flow's corners are {' '.join(corners)}, slow and fast expected")
        setup, hold = worst_slacks(slacks)
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
