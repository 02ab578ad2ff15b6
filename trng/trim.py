"""Trim code search"""

import math


def nearest_code(measure, target, codes=16):
    """The code whose measured value lies nearest the target, for a value that rises with the code.

    measure(code) runs one simulation. Both end codes are measured, the code
    for the target is interpolated between them, and the search then steps
    from there until two adjacent codes bracket the target, so a nearly linear
    trim takes four simulations. Returns (code, {code: value}).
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
    if value(low) >= value(high):
        raise ValueError(f"the value does not rise from code {low} to {high}")
    if target <= value(low):
        best = low
    elif target >= value(high):
        best = high
    else:
        code = round(low + (target - value(low)) / (value(high) - value(low)) * (high - low))
        code = min(max(code, low + 1), high - 1)
        for _ in range(codes):
            if value(code) < target:
                if value(code + 1) >= target:
                    break
                code += 1
            else:
                if value(code - 1) < target:
                    code -= 1
                    break
                code -= 1
        best = code if abs(value(code) - target) <= abs(value(code + 1) - target) else code + 1
    ordered = [seen[code] for code in sorted(seen)]
    if any(later < earlier for earlier, later in zip(ordered, ordered[1:])):
        raise ValueError(f"the value does not rise with the code: {dict(sorted(seen.items()))}")
    return best, seen
