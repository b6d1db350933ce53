"""Trim code search."""

import math


class TrimError(ValueError):
    """A trim response that is not finite or not strictly increasing."""


def search_code(measure, target, lowest=0, highest=31):
    """Return (code, value) for the trim code whose VREF is nearest target.

    measure(code) must return VREF in volts, and VREF must rise strictly with
    code. The search measures both end codes, bisects towards the crossing
    and then compares the two codes on either side of it. Every code is
    measured at most once, so codes 0 to 31 need at most 7 calls.

    A target below measure(lowest) or above measure(highest) gives that end
    code and its value. When target lies exactly midway between two codes,
    the tie is broken toward the lower code.

    TrimError is raised when a measured value is not finite, when two codes
    give the same value, or when the measured values do not rise with code.
    """
    if not math.isfinite(target):
        raise TrimError(f"target {target!r} is not finite")
    if highest < lowest:
        raise TrimError(f"highest code {highest} is below lowest code {lowest}")

    seen = {}

    def value_at(code):
        if code in seen:
            return seen[code]

        value = float(measure(code))
        if not math.isfinite(value):
            raise TrimError(f"code {code}: measured value {value!r} is not finite")

        # Check order against every code seen so far
        for other, other_value in seen.items():
            if other_value == value:
                raise TrimError(f"codes {other} and {code} both give {value!r} V")
            if (other < code) != (other_value < value):
                raise TrimError(
                    f"VREF does not rise with code: code {other} gives {other_value!r} V, "
                    f"code {code} gives {value!r} V"
                )

        seen[code] = value
        return value

    # Measure both ends before clamping, so that a reversed trim is caught.
    low_value = value_at(lowest)
    high_value = value_at(highest)
    if target <= low_value:
        return lowest, low_value
    if target >= high_value:
        return highest, high_value

    # Bisect with value_at(low) < target < value_at(high)
    low, high = lowest, highest
    while high - low > 1:
        middle = (low + high) // 2
        middle_value = value_at(middle)
        if middle_value == target:
            return middle, middle_value
        if middle_value < target:
            low = middle
        else:
            high = middle

    # Pick the nearer neighbour, lower code on a tie
    if target - seen[low] <= seen[high] - target:
        return low, seen[low]
    return high, seen[high]
