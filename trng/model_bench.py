"""Entropy model from the block benches of one corner"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import duty, jitter, model, ngspice, period

JITTER_DECK = Path("benches/jitter.sp")
DUTY_DECK = Path("benches/duty.sp")
WHOLE_DECK = Path("benches/system_d10.sp")
CONTROLLER = Path("build/rtl/trng_ctrl_cosim.vvp")

# vth 5 ns before each comparator edge, the slopes over the middle half of
# the ramp, and the turning points below
CORE_FIGURES = ("vhigh", "vlow", "slope_up_v_per_us", "slope_down_v_per_us", "turn_up_ns", "turn_down_ns")
TURNING_POINTS = [
    "* ramp turning points after the crossings",
    "let dramp = deriv(v(xjosc.ramp))",
    "meas tran tpeak when dramp=0 fall=1 td=$&tcu",
    "meas tran tvalley when dramp=0 rise=1 td=$&tcl",
    "let turn_up_ns = 1e9*(tpeak - tcu)",
    "let turn_down_ns = 1e9*(tvalley - tcl)",
    'echo "turn_up_ns = $&turn_up_ns"',
    'echo "turn_down_ns = $&turn_down_ns"',
]
DECIMATIONS = range(1, 17)
RELEASED = 10
RELEASED_BITS = 100_000

# The first CK_SLOW edge comes about 0.45 us after enable, so 0.9 us holds
# four edges for periods up to about 125 ns.
WHOLE_STOP_US = 0.9
WHOLE_EDGES = range(2, 5)

KIT_FILE = re.compile(r"^\s*\.(?:include|lib)\s+['\"]?/", re.IGNORECASE)
PROJECT_FILE = re.compile(r"^\s*\.include\s+['\"]?([^/'\"\s][^'\"\s]*)['\"]?\s*$", re.IGNORECASE)
COSIM_DEAD = re.compile(r"mismatched XSPICE/co-simulator (?:input|output) counts: \d+/0\b")
TRIM_PARAMETER = re.compile(r"\b(trim([0-3]))\s*=\s*[^\s{}]+", re.IGNORECASE)
TRIM_CODE = re.compile(r"^(\s*\.param\s+trim_code\s*=\s*)\S.*$", re.IGNORECASE)
CONTROL = re.compile(r"^\s*\.control\b.*?^\s*\.endc\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)


def trim_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
        raise ValueError(f"a trim code must be a whole number from 0 to 15, not {code!r}")
    return {bit: (code >> bit) & 1 for bit in range(4)}


def set_trim(lines, code):
    """Set the deck's TRIM code: its trim_code parameter, or else every TRIM bit on its .param lines, each once."""
    bits = trim_bits(code)
    seen = []
    codes = [index for index, line in enumerate(lines) if TRIM_CODE.match(line)]

    def replace(match):
        seen.append(int(match[2]))
        return f"{match[1]}={bits[int(match[2])]}"

    for index, line in enumerate(lines):
        if line.lstrip().lower().startswith(".param"):
            lines[index] = TRIM_PARAMETER.sub(replace, line)
    if len(codes) == 1 and not seen:
        lines[codes[0]] = TRIM_CODE.sub(lambda match: f"{match[1]}{code}", lines[codes[0]])
    elif codes or sorted(seen) != [0, 1, 2, 3]:
        raise ValueError(f"the deck sets trim_code {len(codes)} times and trim bits {sorted(seen)}, "
                         "not trim_code once or each bit once")
    return lines


def inline(text, root, depth=0):
    """The deck with the project's own includes written out and $ROOT set.

    ngspice leaves $ROOT in d_cosim's model path as it is, and the controller
    then runs with no ports and no error, so the path is set here.
    """
    if depth > 8:
        raise ValueError("the deck's includes nest too deep")
    lines = []
    for line in text.splitlines():
        match = PROJECT_FILE.match(line)
        if match:
            lines.append(inline((Path(root) / match[1]).read_text(), root, depth + 1))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def block_deck(text, header, netlist, code=None, control=None, root=None):
    """A bench deck run under a command: the corner and cells ahead of its own lines, and its kit files dropped."""
    if control is not None:
        if not CONTROL.search(text):
            raise ValueError("the deck has no .control section to replace")
        text = CONTROL.sub(lambda _: control.rstrip("\n") + "\n", text, count=1)
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")) or not lines[0].strip():
        raise ValueError("the deck does not begin with a title line")
    body = lines[1:]
    if root is not None:
        body = inline("\n".join(body), root).splitlines()
    if code is not None:
        body = set_trim(body, code)
    body = [line for line in body if not KIT_FILE.match(line)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def with_turning_points(text):
    """The jitter deck with the ramp's turning points measured in its closed-loop run.

    The pump reverses 0.6 ns to 1.0 ns after the comparator's output switches
    (the direction buffer and the switches), so the period takes its loop
    delays from each crossing to the ramp's next turning point. With the
    comparator's own delays (loop_t_du_ns and loop_t_dl_ns) the model would
    fall 2.5 % (tt) and 3.0 % (slow and fast) short of the whole circuit.
    """
    lines = text.splitlines()
    try:
        anchor = next(index for index, line in enumerate(lines) if line.strip().lower() == "destroy all")
    except StopIteration:
        raise ValueError("the jitter deck's closed-loop run ends in no 'destroy all'") from None
    return "\n".join(lines[:anchor] + TURNING_POINTS + lines[anchor:]) + "\n"


def printed(text, *names):
    """The last value printed under each name, refusing a missing or garbled one.

    A line holds the name, '=', one number and at most the instant of a meas
    (at= ...), so that a value with stray characters is never read in part.
    """
    values = []
    for name in names:
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.IGNORECASE | re.MULTILINE)
        if not lines:
            raise ngspice.SimulationError(f"no value was printed for {name}")
        match = re.fullmatch(r"\s*(\S+)(?:\s+at=\s*\S+)?\s*", lines[-1])
        try:
            value = float(match[1]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ngspice.SimulationError(f"{name} was printed as '{lines[-1].strip()}'")
        values.append(value)
    return values


def core_figures(text):
    """Swing, slopes and loop delays of the running core from the jitter deck's log, in SI units."""
    high, low, up, down, delay_up, delay_down = printed(text, *CORE_FIGURES)
    figures = {"swing": high - low, "slope_up": up * 1e6, "slope_down": down * 1e6,
               "delay_up": delay_up * 1e-9, "delay_down": delay_down * 1e-9}
    for name, value in figures.items():
        if not value > 0:
            raise ngspice.SimulationError(f"the running core gave a {name} of {value:.4g}")
    return figures


def whole_control(vdd):
    lines = [
        ".control",
        # the controller's bridges would otherwise cut trtol to 1
        "set xtrtol=7",
        "save v(CK_SLOW)",
        f"tran 0.1n {WHOLE_STOP_US}u",
        *(f"meas tran edge{edge} when v(CK_SLOW)={vdd / 2} rise={edge}" for edge in WHOLE_EDGES),
        *(f'echo "whole_edge{edge}_s = $&edge{edge}"' for edge in WHOLE_EDGES),
        ".endc",
    ]
    return "\n".join(lines)


def whole_period(text):
    """Mean CK_SLOW period of the whole circuit in s."""
    if COSIM_DEAD.search(text):
        raise ngspice.SimulationError("the controller did not load into d_cosim")
    return period.mean_period(printed(text, *(f"whole_edge{edge}_s" for edge in WHOLE_EDGES))) * 1e-9


def block_figures(code, core, ring_period, captured, circuit_period):
    """The simulated figures that the model is built from or compared with."""
    return {
        "trim_code": code,
        "period_circuit_ns": circuit_period * 1e9,
        "period_core_ns": core["core_period"] * 1e9,
        "swing_mv": core["swing"] * 1e3,
        "slope_up_v_per_us": core["slope_up"] * 1e-6,
        "slope_down_v_per_us": core["slope_down"] * 1e-6,
        "t_du_ns": core["delay_up"] * 1e9,
        "t_dl_ns": core["delay_down"] * 1e9,
        "comp_du_ns": core["comp_du"] * 1e9,
        "comp_dl_ns": core["comp_dl"] * 1e9,
        "sigma_p_ps": core["sigma_p"] * 1e12,
        "sigma_acc_ps": core["sigma_acc"] * 1e12,
        "ring_period_ps": ring_period * 1e12,
        "duty_pct": captured * 100,
    }


def model_figures(core, ring_period, captured, circuit_period, seed):
    """The model's own figures, in the units it prints."""
    slow = model.period(core["swing"], core["slope_up"], core["slope_down"], core["delay_up"], core["delay_down"])
    sigma_p, sigma_acc = core["sigma_p"], core["sigma_acc"]
    # build the period and the min-entropy
    figures = {
        "period_model_ns": slow * 1e9,
        "period_err_pct": model.period_error_pct(slow, circuit_period),
        "warmup_margin": model.warmup_margin(sigma_p, sigma_acc, ring_period),
    }
    for decimation in DECIMATIONS:
        figures[f"hmin_d{decimation}"] = model.entropy(decimation, sigma_p, sigma_acc, ring_period, captured)
    figures["hmin_bound"] = model.hmin_bound(captured)

    # sample the ring and keep every tenth bit
    raw = model.sample_ring(RELEASED * RELEASED_BITS, slow, sigma_p, sigma_acc, ring_period, captured, seed)
    released = raw[::RELEASED]
    figures["ones_fraction"] = float(np.mean(released))
    figures["longest_run"] = model.longest_run(released)
    return figures


class Bench:
    def __init__(self):
        self.root = Path.cwd()
        self.header = ngspice.environment("SIGNOFF_HEADER")
        self.netlist = ngspice.environment("SIGNOFF_NETLIST")
        self.folder = Path(ngspice.environment("SIGNOFF_DIR"))
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.process = ngspice.environment("SIGNOFF_PROCESS")
        self.temp = float(ngspice.environment("SIGNOFF_TEMP"))
        self.vdd = float(ngspice.environment("SIGNOFF_VDD"))
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    def run(self, name, text):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder, ngspice.run(text, folder, "run", self.root)

    def deck(self, path, code=None, control=None):
        return block_deck((self.root / path).read_text(), self.header, self.netlist, code, control, self.root)

    def trim_code(self):
        print(f"searching the trim code at {period.TRIM_TEMP:g} C, {period.TRIM_VDD:g} V on corner {self.corner}",
              flush=True)

        code, _, _ = period.search(self.root, self.header, self.netlist, self.folder, self.process)
        return code

    def core(self, code):
        # run the jitter deck at the code, closed loop and .noise
        folder, text = self.run("jitter", with_turning_points(self.deck(JITTER_DECK, code)))
        (ran,) = printed(text, "trim_code")
        if ran != code:
            raise ngspice.SimulationError(f"the jitter deck ran code {ran:g}, not {code}")
        figures = core_figures(text)
        print(f"running core at code {code}: swing {figures['swing'] * 1e3:.2f} mV, "
              f"slopes {figures['slope_up'] * 1e-6:.4f} and {figures['slope_down'] * 1e-6:.4f} V/us, "
              f"crossing to turning point {figures['delay_up'] * 1e9:.3f} and {figures['delay_down'] * 1e9:.3f} ns",
              flush=True)
        figures["comp_du"], figures["comp_dl"], figures["core_period"] = [
            value * 1e-9 for value in printed(text, "loop_t_du_ns", "loop_t_dl_ns", "loop_period_ns")]

        # estimate the white jitter as the jitter bench does
        noise = jitter.estimate(folder, self.temp)
        figures["sigma_p"], figures["sigma_acc"] = noise["jitter_ps"] * 1e-12, noise["jitter_acc_ps"] * 1e-12
        print(f"jitter at code {code}, an estimate from .noise: sigma_P {noise['jitter_ps']:.1f} ps, "
              f"sigma_acc {noise['jitter_acc_ps']:.1f} ps", flush=True)
        return figures

    def duty(self):
        # sweep the sampler's phase across the ring, as the duty bench does
        folder, _ = self.run("duty", self.deck(DUTY_DECK))
        phases, _, captured, (ring_period, _, _) = duty.sweep(folder)
        print(f"duty sweep: {len(phases)} phases, d = {100 * captured:.2f} %, T_r = {ring_period * 1e12:.1f} ps",
              flush=True)
        return ring_period, captured

    def whole(self, code):
        controller = self.root / CONTROLLER
        if not controller.is_file():
            raise ngspice.SimulationError(f"{controller} is missing: run make rtl")
        _, text = self.run("whole", self.deck(WHOLE_DECK, code, whole_control(self.vdd)))
        value = whole_period(text)
        print(f"whole circuit at code {code}: {value * 1e9:.3f} ns", flush=True)
        return value


def main():
    bench = Bench()

    # simulate the blocks at the 10 MHz setting
    code = bench.trim_code()
    core = bench.core(code)
    ring_period, captured = bench.duty()
    circuit = bench.whole(code)

    # print the simulated figures, then the model
    print(f"simulated on corner {bench.corner} (the jitter an estimate from .noise):")
    for name, value in block_figures(code, core, ring_period, captured, circuit).items():
        print(f"{name} = {value:.6g}")
    print(f"every figure below is from the model, on the block simulations of corner {bench.corner}; "
          f"the bits are {RELEASED_BITS} samples of a jittered ring at decimation {RELEASED}")
    for name, value in model_figures(core, ring_period, captured, circuit, bench.seed).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, duty.DutyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
