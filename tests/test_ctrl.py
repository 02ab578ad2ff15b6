"""TRNG controller tests"""

import re
import shutil
import subprocess
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "trng_ctrl.sv"
TESTBENCH = ROOT / "tests" / "rtl" / "tb_trng_ctrl.sv"
INCLUDE = ROOT / "benches" / "common" / "ctrl.inc"
DECK = ROOT / "benches" / "ctrl_cosim.sp"

CASES = [
    "reset_en_high",
    "warmup",
    "dec_1",
    "dec_10",
    "dec_0",
    "dec_change",
    "en_glitch",
    "sleep_on_valid",
    "raw_timing",
]

SUMMARY = re.compile(
    r"^TB SUMMARY: (PASS|FAIL) cases=(\d+) checks=(\d+) errors=(\d+)$", re.M
)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command, cwd, timeout):
    """Run a command, echo its output line by line and return (code, text)."""
    print("running:", " ".join(str(part) for part in command), flush=True)
    process = subprocess.Popen(
        [str(part) for part in command],
        cwd=cwd,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    timer = threading.Timer(timeout, process.kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            print("  " + line.rstrip(), flush=True)
            lines.append(line)
        code = process.wait()
    finally:
        expired = not timer.is_alive()
        timer.cancel()
    assert not expired, f"{command[0]} timed out after {timeout} s"
    return code, "".join(lines)


@pytest.mark.parametrize("warmup", [16, 1, 40])
def test_testbench(tmp_path, warmup):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = tmp_path / "tb_trng_ctrl.vvp"

    # Compile
    code, text = run(
        [iverilog, "-g2012", "-Wall", "-s", "tb_trng_ctrl",
         f"-Ptb_trng_ctrl.WARMUP={warmup}", "-o", image, DESIGN, TESTBENCH],
        tmp_path, 120,
    )
    assert code == 0, f"compile failed:\n{text}"

    # Simulate
    code, text = run([vvp, "-n", image], tmp_path, 300)
    assert code == 0, f"vvp exited with {code}"

    # Judge the summary
    match = SUMMARY.search(text)
    assert match, "summary line missing"
    verdict, cases, checks, errors = match.groups()
    assert verdict == "PASS" and int(errors) == 0, match.group(0)
    assert int(cases) == len(CASES) and int(checks) > 0, match.group(0)
    assert "ERROR" not in text
    for case in CASES:
        assert f"case {case}: PASS" in text, f"case {case} did not pass"
    assert f"first release at edge {warmup + 2}" in text


def test_synthesis(tmp_path):
    yosys = tool("yosys")
    log = tmp_path / "yosys.log"
    report = tmp_path / "stat.txt"

    # Synthesise and reject latches
    script = (
        f"read_slang {DESIGN}; synth -top trng_ctrl; check -assert; "
        f"select -assert-none t:$_DLATCH*; tee -o {report} stat"
    )
    code, text = run([yosys, "-q", "-l", log, "-p", script], tmp_path, 60)
    assert code == 0, f"yosys failed:\n{text}"

    # Report the cell count
    stat = report.read_text()
    print(stat, flush=True)
    assert "Latch inferred" not in log.read_text()
    assert "$_DFF" in stat, "no flip-flops in the netlist"


def test_cosim_deck(tmp_path):
    make = tool("make")
    tool("iverilog")
    ngspice = tool("ngspice")
    build = tmp_path / "build" / "rtl"

    # Build the d_cosim image
    code, text = run(
        [make, "-C", ROOT, "-f", "rtl/rtl.mk", f"RTL_BUILD={build}", "rtl"],
        ROOT, 120,
    )
    assert code == 0, f"make failed:\n{text}"
    assert (build / "trng_ctrl_cosim.vvp").is_file()

    # Place the deck with the project root filled in
    common = tmp_path / "benches" / "common"
    common.mkdir(parents=True)
    (common / "ctrl.inc").write_text(
        INCLUDE.read_text().replace("$ROOT", str(tmp_path))
    )
    shutil.copy(DECK, tmp_path / "benches" / DECK.name)

    # Simulate
    code, text = run(
        [ngspice, "-b", f"benches/{DECK.name}"], tmp_path, 300
    )
    assert code == 0, f"ngspice exited with {code}"

    # Check the figures
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    assert {"t_first_valid_us", "releases", "t_core_off_us"} <= figures.keys()
    # CK_SLOW rises first at 0.3 us, so edge 18 is at 2.0 us.
    assert abs(float(figures["t_first_valid_us"]) - 2.0) < 0.001
    assert int(float(figures["releases"])) == 8
    # EN falls 20 ns after the edge at 5.0 us, so the core stops with the
    # falling edge after the next rising edge
    assert abs(float(figures["t_core_off_us"]) - 5.15) < 0.001
