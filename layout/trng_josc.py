"""Oscillator core layout"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trng_comp  # noqa: E402
import trng_pump  # noqa: E402
import trng_thresh  # noqa: E402

LEAVES = {"trng_pump": trng_pump, "trng_thresh": trng_thresh, "trng_comp": trng_comp}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)

    # write each leaf to its own GDS
    for name, module in LEAVES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        canvas = module.draw(layout)
        box = canvas.cell.dbbox()
        path = folder / f"{name}.gds"
        layout.write(str(path))
        print(f"layout: {path}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
