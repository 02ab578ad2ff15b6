"""Trim code search"""

import math


def nearest_code(measure, target, start, step, codes=16):
    """The code whose measured value lies nearest the target, for a value that rises with the code.

    measure(code) runs one simulation. The search measures the start code,
    jumps to the code that the expected change per code (step) predicts for
    the target, and then walks one code at a time until two adjacent codes
    bracket the target or an end code is reached. With a good start and step
    a nearly linear trim takes two simulations; a poor step costs more, not a
    worse code. Returns (code, {code: value}).
    """
    if step <= 0:
        raise ValueError(f"the step per code must be positive, not {step}")
    seen = {}
    low, high = 0, codes - 1

    def value(code):
        if code not in seen:
            result = measure(code)
            if result is None or not math.isfinite(result):
                raise ValueError(f"code {code} gave no value")
            seen[code] = result
        return seen[code]

    code = min(max(start, low), high)
    code = min(max(code + round((target - value(code)) / step), low), high)
    # The walk never turns: it goes down while the value is at or above the
    # target, and up while the next code's value is still below it.
    for _ in range(codes + 1):
        if value(code) >= target:
            if code == low:
                best = low
                break
            code -= 1
            if value(code) >= target:
                continue
        elif code == high:
            best = high
            break
        elif value(code + 1) < target:
            code += 1
            continue
        best = code if abs(value(code) - target) <= abs(value(code + 1) - target) else code + 1
        break
    else:
        raise ValueError(f"no code brackets the target: {dict(sorted(seen.items()))}")
    ordered = [seen[code] for code in sorted(seen)]
    if any(later < earlier for earlier, later in zip(ordered, ordered[1:])):
        raise ValueError(f"the value does not rise with the code: {dict(sorted(seen.items()))}")
    return best, seen
