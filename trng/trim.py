"""Trim code search"""

import math


def nearest_code(measure, target, codes=16):
    """The code whose measured value lies nearest the target, for a value that rises with the code.

    measure(code) runs one simulation. The search bisects for the first code at or
    above the target and then compares it with the code below, so it simulates
    about log2(codes) + 2 times. Returns (code, {code: value}).
    """
    seen = {}

    def value(code):
        if code not in seen:
            result = measure(code)
            if result is None or not math.isfinite(result):
                raise ValueError(f"code {code} gave no value")
            seen[code] = result
        return seen[code]

    low, high = 0, codes - 1
    if value(low) > value(high):
        raise ValueError(f"the value falls from code {low} to {high}")
    if value(high) < target:
        return high, seen
    while low < high:
        middle = (low + high) // 2
        if value(middle) >= target:
            high = middle
        else:
            low = middle + 1
    best = low
    if best > 0 and abs(value(best - 1) - target) <= abs(value(best) - target):
        best -= 1
    ordered = [seen[code] for code in sorted(seen)]
    if any(later < earlier for earlier, later in zip(ordered, ordered[1:])):
        raise ValueError(f"the value does not rise with the code: {dict(sorted(seen.items()))}")
    return best, seen
