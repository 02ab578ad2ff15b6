"""Datasheet plots

Draws the datasheet's PNGs from the run folders of one `signoff run` of
signoff/trng.toml (default build/signoff/trng/spec, as `.ci/run` leaves them).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from trng import duty, jitter, waves  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TARGET = Path("doc")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def figures(path):
    """Every "name = number" line of a log, by name."""
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def save(figure, name, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path = TARGET / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}")


def period_against_code(root):
    # read the codes that each corner's trim search simulated at 27 C, 1.8 V
    figure, axes = plt.subplots(figsize=(5.2, 3.2))
    for corner in CORNERS:
        points = []
        for log in sorted((root / "period" / corner).glob("code[0-9][0-9].log")):
            values = figures(log)
            edges = [values[f"stage0_edge{edge}_s"] for edge in (2, 3, 4)]
            points.append((int(log.stem[4:]), 1e9 * (edges[-1] - edges[0]) / 2))
        if not points:
            raise SystemExit(f"plots: no trim runs for {corner}")
        codes, periods = zip(*points)
        axes.plot(codes, periods, "o-", label=corner)
    axes.axhline(100, color="grey", linewidth=0.8)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("period at 27 C, 1.8 V (ns)")
    axes.legend(fontsize=8)
    save(figure, "period_trim.png", "Period against the trim code, codes of the trim search (extracted core)")


def entropy_against_decimation(root):
    figure, axes = plt.subplots(figsize=(5.2, 3.2))
    for corner in CORNERS:
        values = figures(root / "model" / corner / "command.log")
        decimations = np.arange(1, 17)
        axes.plot(decimations, [values[f"hmin_d{d}"] for d in decimations], "o-", markersize=3, label=corner)
    axes.axhline(0.9, color="grey", linewidth=0.8)
    axes.axvline(10, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("decimation D")
    axes.set_ylabel("H_min (bit per raw bit)")
    axes.set_ylim(0, 1.05)
    axes.legend(fontsize=8)
    save(figure, "hmin_decimation.png", "Min-entropy against decimation (model, on block simulations)")


def noise_density(root):
    figure, axes = plt.subplots(figsize=(5.2, 3.2))
    for corner in CORNERS:
        for side, style in (("upper", "-"), ("lower", "--")):
            frequency, white, _ = jitter.spectra(root / "jitter" / corner / f"noise_{side}.raw")
            axes.loglog(frequency, 1e9 * np.sqrt(white), style, label=f"{corner} {side}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("credited white density (nV/rtHz)")
    axes.legend(fontsize=7, ncol=2)
    save(figure, "noise_density.png", "Credited noise at the trip points (.noise, extracted core, code 6)")


def start_up(root):
    names = ["v(en)", "v(ck_slow)", "v(valid)", "v(bit)"]
    columns = waves.load(root / "system" / "tt" / "system.txt", names)
    time = columns["time"] * 1e6
    keep = time < 2.6
    figure, rows = plt.subplots(len(names), 1, sharex=True, figsize=(5.6, 3.6))
    for axes, name in zip(rows, names):
        axes.plot(time[keep], columns[name][keep], linewidth=0.8)
        axes.set_ylabel(name[2:-1].upper(), fontsize=8)
        axes.set_yticks([])
    rows[-1].set_xlabel("time (us)")
    save(figure, "start_up.png", "Start-up from EN to the first bits at DEC = 1, tt (system bench, extracted core)")


def duty_sweep(root):
    figure, axes = plt.subplots(figsize=(5.2, 3.2))
    for offset, corner in enumerate(CORNERS):
        phases, bits, captured, _ = duty.sweep(root / "duty" / corner)
        order = np.argsort(phases)
        axes.step(phases[order], bits[order] + 1.5 * offset, where="post",
                  label=f"{corner}, d = {100 * captured:.2f} %")
    axes.set_xlabel("CK_SAMPLE phase in the ring period")
    axes.set_ylabel("RAW (offset by corner)")
    axes.set_yticks([])
    axes.legend(fontsize=8, loc="upper right")
    save(figure, "duty_sweep.png", "Captured duty: RAW against the clock's phase (schematic ring and sampler)")


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/trng/spec")
    print(f"plots: reading {root}")
    period_against_code(root)
    entropy_against_decimation(root)
    noise_density(root)
    start_up(root)
    duty_sweep(root)


if __name__ == "__main__":
    main()
