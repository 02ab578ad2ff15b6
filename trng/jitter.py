"""White jitter estimate of the oscillator core"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice, noise, rawfile

THRESHOLD_RESISTORS = re.compile(r"^onoise_r\.xnthresh\..*_thermal$")
# The parts of each device's noise: they add in power to the total, which the
# devices' own totals do not above about 100 MHz
PART = re.compile(r"^onoise(?:\.m\.(?P<mos>.+)\.msky130_fd_pr__\w+\.(?P<mospart>\w+)"
                  r"|_r\.(?P<res>.+)\.r(?:body|head)_(?P<respart>thermal|1overf)"
                  r"|_(?P<plain>r\w+?)_(?P<plainpart>thermal|1overf))$")
# Only the threshold network and the comparator earn credit. The bias moves the
# thresholds and the pump currents together, so its noise partly cancels in the
# period, and the bench reference and drivers are not part of the IP.
CREDITED = re.compile(r"^(xnthresh|xncomp)\.")
LOOP = ["loop_t_du_ns", "loop_t_dl_ns", "slope_up_v_per_us", "slope_down_v_per_us", "cth_upper_ff", "cth_lower_ff"]
# The resistors cannot give a passive node more than kT/C. The I_S3 cascode
# and the comparator input make this node slightly active (up to 13.5 % over
# in power at the fast corner's upper trip point), so 50 % in power is
# allowed, which still refuses a factor of 2.
KTC_MARGIN = 1.5


def spectra(path):
    """White input-referred power density and the threshold resistors' share, in V^2/Hz."""
    vectors = rawfile.read(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"{path} has no {name}")
    frequency, output, referred = vectors["frequency"], vectors["onoise_spectrum"], vectors["inoise_spectrum"]
    if np.any(referred <= 0) or np.any(output <= 0):
        raise ValueError(f"{path} holds a zero noise density")
    gain = (output / referred) ** 2
    resistors = [value for name, value in vectors.items() if THRESHOLD_RESISTORS.match(name)]
    parts = list(device_parts(vectors))
    if not resistors or not any(part == "1overf" for _, part, _ in parts):
        raise ValueError(f"{path} has no flicker or no threshold resistor contributions: was pts_per_summary given?")
    every = np.sum([value ** 2 for _, _, value in parts], axis=0)
    if np.max(np.abs(every / output ** 2 - 1)) > 0.01:
        raise ValueError(f"{path}: the device contributions do not add up to the total noise")
    white = np.sum([value ** 2 for device, part, value in parts if part != "1overf" and CREDITED.match(device)], axis=0) / gain
    share = np.sum(np.asarray(resistors) ** 2, axis=0) / gain
    return frequency, white, share


def device_parts(vectors):
    """(device path, part, density) for every noise part of every device."""
    for name, value in vectors.items():
        match = PART.match(name)
        if match:
            groups = match.groupdict()
            kind = next(kind for kind in ("mos", "res", "plain") if groups[kind])
            yield groups[kind], groups[f"{kind}part"], value


def estimate(folder, temperature):
    log = folder / "run.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    loop = dict(zip(LOOP, ngspice.need(ngspice.measures(log.read_text()), *LOOP)))
    figures = {}
    sigmas = {}
    for side, delay in (("upper", "loop_t_du_ns"), ("lower", "loop_t_dl_ns")):
        frequency, white, share = spectra(folder / f"noise_{side}.raw")
        sigmas[side] = noise.sigma_x(frequency, white, loop[delay] * 1e-9)
        shared = noise.integrate(frequency, share)
        bound = noise.ktc(loop[f"cth_{side}_ff"] * 1e-15, temperature)
        figures[f"sigma_{side}_uv"] = sigmas[side] * 1e6
        figures[f"resistor_noise_{side}_uv"] = np.sqrt(shared) * 1e6
        figures[f"ktc_{side}_uv"] = np.sqrt(bound) * 1e6
        if shared > KTC_MARGIN * bound:
            raise ValueError(f"the threshold resistors give {np.sqrt(shared) * 1e6:.0f} uV at the {side} trip point, "
                             f"above sqrt({KTC_MARGIN:g} kT/C) = {np.sqrt(KTC_MARGIN * bound) * 1e6:.0f} uV")

    slopes = (loop["slope_up_v_per_us"] * 1e6, loop["slope_down_v_per_us"] * 1e6)
    figures["jitter_ps"] = 1e12 * noise.sigma_p(sigmas["upper"], sigmas["lower"], *slopes)
    figures["jitter_acc_ps"] = 1e12 * noise.sigma_acc(sigmas["upper"], sigmas["lower"], *slopes)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(temperature):
        raise ValueError("SIGNOFF_TEMP is not set")
    print(f"white jitter from {folder}, an estimate from .noise at both trip points", flush=True)
    for name, value in estimate(folder, temperature).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, ngspice.SimulationError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
