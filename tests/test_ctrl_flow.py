"""Flow report tests"""

import json
import os
import re
from pathlib import Path

import pytest

from trng import ctrl_flow
from trng.ctrl_flow import FlowError

CASES = Path(__file__).parent / "cases" / "ctrl_flow"


def case_text(name):
    return (CASES / name).read_text()


def write_metrics(folder, metrics):
    path = folder / "route.json"
    path.write_text(json.dumps(metrics))
    return path


# Route metrics

def test_route_violations_add_router_and_antenna_counts():
    assert ctrl_flow.read_route_violations(CASES / "route_metrics.json") == 5


def test_route_violations_ignore_earlier_iterations(tmp_path):
    metrics = json.loads(case_text("route_metrics.json"))
    metrics["detailedroute__route__drc_errors"] = 0
    metrics["detailedroute__antenna__violating__nets"] = 0
    assert ctrl_flow.read_route_violations(write_metrics(tmp_path, metrics)) == 0


def test_route_metrics_missing_file_fails(tmp_path):
    with pytest.raises(FlowError, match="unreadable"):
        ctrl_flow.read_route_violations(tmp_path / "absent.json")


def test_route_metrics_garbled_file_fails(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(case_text("route_metrics.json")[:60])
    with pytest.raises(FlowError, match="unreadable"):
        ctrl_flow.read_route_violations(path)


@pytest.mark.parametrize("key", ctrl_flow.ROUTE_KEYS)
def test_route_metrics_missing_key_fails(tmp_path, key):
    metrics = json.loads(case_text("route_metrics.json"))
    del metrics[key]
    with pytest.raises(FlowError, match=key):
        ctrl_flow.read_route_violations(write_metrics(tmp_path, metrics))


@pytest.mark.parametrize("value", ["0", 1.5, -1, None, True])
def test_route_metrics_non_count_fails(tmp_path, value):
    metrics = json.loads(case_text("route_metrics.json"))
    metrics["detailedroute__route__drc_errors"] = value
    with pytest.raises(FlowError, match="not a count"):
        ctrl_flow.read_route_violations(write_metrics(tmp_path, metrics))


def test_route_metrics_list_fails(tmp_path):
    with pytest.raises(FlowError, match="no table"):
        ctrl_flow.read_route_violations(write_metrics(tmp_path, [3, 2]))


# Timing logs

def test_corner_slacks_read_setup_and_hold():
    assert ctrl_flow.corner_slacks(case_text("sta_slow.log")) == (-0.25, 0.4)
    assert ctrl_flow.corner_slacks(case_text("sta_fast.log")) == (0.15, 0.05)


def test_corner_slacks_follow_the_line_not_the_order():
    lines = case_text("sta_slow.log").splitlines()
    setup = lines.index("worst slack max -0.2500")
    lines[setup], lines[setup + 1] = lines[setup + 1], lines[setup]
    assert ctrl_flow.corner_slacks("\n".join(lines)) == (-0.25, 0.4)


@pytest.mark.parametrize("marker", ["sta: check_setup", "sta: end of check_setup", "sta: done"])
def test_corner_slacks_missing_marker_fails(marker):
    text = case_text("sta_slow.log").replace(marker + "\n", "")
    with pytest.raises(FlowError, match="once expected"):
        ctrl_flow.corner_slacks(text)


def test_corner_slacks_truncated_log_fails():
    text = case_text("sta_slow.log")
    with pytest.raises(FlowError):
        ctrl_flow.corner_slacks(text[:text.index("worst slack min")])


def test_corner_slacks_empty_log_fails():
    with pytest.raises(FlowError):
        ctrl_flow.corner_slacks("")


@pytest.mark.parametrize("message", [
    "Warning: There are 9 unclocked register/latch pins.",
    "Warning: There are 8 unconstrained endpoints.",
    "Error: corner_sta.tcl, 12 cannot open 'absent.spef'.",
])
def test_corner_slacks_tool_message_fails(message):
    text = case_text("sta_slow.log").replace("sta: end of check_setup", message + "\nsta: end of check_setup")
    with pytest.raises(FlowError, match="reported"):
        ctrl_flow.corner_slacks(text)


@pytest.mark.parametrize("line", ["worst slack max abc", "worst slack max", "worst slack max -0.25 ns"])
def test_corner_slacks_garbled_line_fails(line):
    text = case_text("sta_slow.log").replace("worst slack max -0.2500", line)
    with pytest.raises(FlowError):
        ctrl_flow.corner_slacks(text)


@pytest.mark.parametrize("value", ["INF", "-INF", "nan"])
def test_corner_slacks_untimed_fails(value):
    text = case_text("sta_slow.log").replace("worst slack min 0.4000", f"worst slack min {value}")
    with pytest.raises(FlowError, match="no path was timed"):
        ctrl_flow.corner_slacks(text)


def test_corner_slacks_missing_hold_fails():
    text = case_text("sta_slow.log").replace("worst slack min 0.4000\n", "")
    with pytest.raises(FlowError, match="no worst min slack"):
        ctrl_flow.corner_slacks(text)


def test_corner_slacks_repeated_line_fails():
    text = case_text("sta_slow.log").replace("worst slack max -0.2500", "worst slack max -0.2500\nworst slack max 0.1000")
    with pytest.raises(FlowError, match="two worst max"):
        ctrl_flow.corner_slacks(text)


# Worst over corners

def test_worst_slacks_pick_each_figure_from_its_own_corner():
    slow = ctrl_flow.corner_slacks(case_text("sta_slow.log"))
    fast = ctrl_flow.corner_slacks(case_text("sta_fast.log"))
    assert ctrl_flow.worst_slacks({"slow": slow, "fast": fast}) == (-0.25, 0.05)
    assert ctrl_flow.worst_slacks({"fast": fast, "slow": slow}) == (-0.25, 0.05)


def test_worst_slacks_in_both_orders_of_values():
    assert ctrl_flow.worst_slacks({"slow": (0.3, -0.2), "fast": (-0.1, 0.4)}) == (-0.1, -0.2)
    assert ctrl_flow.worst_slacks({"slow": (-0.1, 0.4), "fast": (0.3, -0.2)}) == (-0.1, -0.2)


def test_worst_slacks_without_corners_fail():
    with pytest.raises(FlowError, match="no corner"):
        ctrl_flow.worst_slacks({})


# Missing tools

def test_main_without_the_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    assert ctrl_flow.main() == 1
    assert "route_violations" not in capsys.readouterr().out


# Divider clocks on a small netlist

LAUNCH = re.compile(r"^\s+(\S+)\s+(\S+)\s+clock (\S+) \((rise|fall) edge\)$")


def loop_windows(text):
    """Capture minus launch edge of each stage's own toggle path, by path type."""
    windows = {}
    for block in text.split("Startpoint: ")[1:]:
        head = block.splitlines()
        if "(clock source" not in head[0]:
            continue
        stage = head[0].split("/")[0]
        kind = next(line.split(": ")[1] for line in head if line.startswith("Path Type"))
        edges = [float(match.group(2)) for match in map(LAUNCH.match, head) if match]
        windows[(stage, kind)] = edges[1] - edges[0]
    return windows


def test_divider_stages_are_timed_over_their_own_periods(tmp_path):
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
    setup, hold = ctrl_flow.time_corner("case", liberty, CASES / "divider.v", CASES / "divider.spef",
                                        tmp_path, os.environ, sdc=CASES / "divider.sdc", design="divider_case")
    text = (tmp_path / "sta_case.log").read_text()

    # each stage toggles on the active edge of the clock it sees
    assert "on stage0/Q from ring, edges 1 3 5" in text
    assert re.search(r"on stage1/Q from divided_\d, edges 2 4 6", text)
    assert re.search(r"on stage2/Q_N from divided_\d, edges 4 6 8", text)
    assert "on stage3/" not in text

    # a ring of 2 ns gives loops of 2, 4 and 8 ns, held on the same edge
    windows = loop_windows(text)
    assert windows == {
        ("stage0", "max"): 2.0, ("stage1", "max"): 4.0, ("stage2", "max"): 8.0,
        ("stage0", "min"): 0.0, ("stage1", "min"): 0.0, ("stage2", "min"): 0.0,
    }
    assert 0 < hold < setup < 2.0
