"""ngspice ASCII raw files"""

from pathlib import Path

import numpy as np


def read(path):
    """The vectors of a real ASCII raw file with one plot, by name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith(("Variables:", "Binary:")):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    if index == len(lines) or lines[index].startswith("Binary:"):
        raise ValueError(f"{path} is not an ASCII raw file")
    if "real" not in header.get("flags", ""):
        raise ValueError(f"{path} does not hold real vectors")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} does not say how many vectors and points it holds") from None
    names = []
    for line in lines[index + 1:index + 1 + count]:
        parts = line.split()
        if len(parts) < 2 or parts[0] != str(len(names)):
            raise ValueError(f"{path}: garbled vector line '{line}'")
        names.append(parts[1])
    start = index + 1 + count
    if start >= len(lines) or not lines[start].startswith("Values:"):
        raise ValueError(f"{path} has no values after its {count} vectors")
    numbers = " ".join(lines[start + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path} holds {len(numbers)} numbers, not {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path} has points out of order")
    return {name: table[:, column + 1] for column, name in enumerate(names)}
