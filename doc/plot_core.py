"""Plot of the oscillator core at typical

Generates doc/core_waveforms.png from the thresh bench's waveforms:
run `signoff sim signoff/trng.toml thresh --corner tt` first, then this script.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from trng import waves  # noqa: E402

SOURCE = Path("build/signoff/trng.sim.thresh/spec/thresh/tt/core.txt")
TARGET = Path("doc/core_waveforms.png")


def main():
    columns = waves.load(SOURCE, ["v(xjosc.ramp)", "v(xjosc.vth)", "v(ck_slow)"])
    time = columns["time"] * 1e9
    keep = time > 400

    # Draw ramp and threshold above, CK_SLOW below
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 3.6), height_ratios=[3, 1])
    top.plot(time[keep], columns["v(xjosc.ramp)"][keep], label="ramp")
    top.plot(time[keep], columns["v(xjosc.vth)"][keep], label="vth")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(time[keep], columns["v(ck_slow)"][keep], color="black")
    bottom.set_ylabel("CK_SLOW (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title("Oscillator core at typical, TRIM = 7 (schematic, thresh bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(TARGET, dpi=90)
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    main()
