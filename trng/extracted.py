"""Drawn leaves in the simulated netlists"""

import sys
from pathlib import Path

LEAVES = ("trng_pump", "trng_thresh", "trng_comp")


def leaves_in(path):
    """Leaf name to True where its subcircuit follows Magic's extraction header, False where it is a schematic."""
    lines = Path(path).read_text().splitlines()
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in LEAVES:
            header = lines[index - 1] if index else ""
            found[words[1]] = header.strip() == f"* {words[1]}, extracted by Magic"
    return found


def check(folder):
    """Every run folder's cells.spice: (runs seen, runs holding a leaf as a schematic)."""
    runs = sorted(Path(folder).glob("*/*/cells.spice"))
    if not runs:
        raise ValueError(f"no cells.spice under {folder}")
    schematic = []
    leaves = 0
    for path in runs:
        found = leaves_in(path)
        leaves += len(found)
        schematic += [f"{path.parent}: {name}" for name, extracted in found.items() if not extracted]
    if not leaves:
        raise ValueError(f"no drawn leaf in any cells.spice under {folder}")
    return len(runs), schematic


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m trng.extracted SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        runs, schematic = check(argv[1])
    except (OSError, ValueError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    for item in schematic:
        print(f"extracted: {item} is simulated from its schematic", file=sys.stderr)
    print(f"extracted: {runs} runs read, {len(schematic)} drawn leaves simulated from a schematic")
    return 1 if schematic else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
