"""Trim code search tests."""

import math

import pytest

from bandgap.trim import TrimError, search_code


def vref(code):
    # Model VREF that follows 1/R, about 3 mV a code, 1.0 V at code 17
    return 0.55 + 0.45 / (1.0 - (code - 17) * 0.0067)


def counted(function):
    calls = []

    def measure(code):
        calls.append(code)
        return function(code)

    return measure, calls


def test_known_codes():
    assert search_code(vref, 1.0) == (17, 1.0)
    assert search_code(vref, 1.0015)[0] == 17
    assert search_code(vref, 1.0016)[0] == 18
    print(f"code 17 {vref(17):.6f} V, code 18 {vref(18):.6f} V")


@pytest.mark.parametrize("fraction, offset", [(0.3, 0), (0.7, 1)])
def test_between_codes(fraction, offset):
    # Walk every pair of adjacent codes
    for code in range(31):
        target = vref(code) + fraction * (vref(code + 1) - vref(code))
        found, value = search_code(vref, target)
        assert (found, value) == (code + offset, vref(code + offset)), target
    print(f"fraction {fraction}: all 31 intervals give code + {offset}")


def test_matches_exhaustive_search():
    for step in range(-50, 1151):
        target = 0.95 + step * 1e-4
        errors = [abs(vref(code) - target) for code in range(32)]
        assert search_code(vref, target)[0] == errors.index(min(errors)), target
    print("1201 targets agree with the exhaustive search")


def test_tie_goes_to_lower_code():
    # Round to a 2^-20 V grid so that the midpoint is an exact tie
    def measure(code):
        return round(vref(code) * 2**20) / 2**20

    target = (measure(9) + measure(10)) / 2
    assert target - measure(9) == measure(10) - target

    found, value = search_code(measure, target)
    print(f"tie at {target!r} V: code {found}")
    assert (found, value) == (9, measure(9))


@pytest.mark.parametrize("target, code", [(0.9, 0), (0.95398, 0), (1.04658, 31), (1.1, 31)])
def test_outside_range(target, code):
    found, value = search_code(vref, target)
    print(f"target {target} V: code {found}")
    assert (found, value) == (code, vref(code))


def test_call_count():
    worst = 0
    for step in range(-10, 111):
        measure, calls = counted(vref)
        search_code(measure, 0.95 + step * 1e-3)
        assert len(calls) == len(set(calls)), calls
        worst = max(worst, len(calls))
    print(f"at most {worst} measure calls")
    assert worst <= 8


def test_non_monotonic():
    def measure(code):
        return vref(31) + 0.01 if code == 15 else vref(code)

    with pytest.raises(TrimError, match="does not rise with code") as caught:
        search_code(measure, 1.0015)
    print(caught.value)


def test_decreasing():
    with pytest.raises(TrimError, match="does not rise with code") as caught:
        search_code(lambda code: vref(31 - code), 1.0)
    print(caught.value)


def test_repeated_value():
    # Repeat the previous result at code 15, as a stalled simulator would
    last = []

    def measure(code):
        value = last[-1] if code == 15 else vref(code)
        last.append(value)
        return value

    with pytest.raises(TrimError, match="codes 31 and 15 both give") as caught:
        search_code(measure, 1.0015)
    print(caught.value)


def test_nan():
    def measure(code):
        return math.nan if code == 15 else vref(code)

    with pytest.raises(TrimError, match="code 15: .* not finite") as caught:
        search_code(measure, 1.0015)
    print(caught.value)


def test_narrow_range():
    measure, calls = counted(vref)
    assert search_code(measure, 1.0, lowest=5, highest=5) == (5, vref(5))
    assert calls == [5]

    measure, calls = counted(vref)
    assert search_code(measure, 1.0, lowest=20, highest=25) == (20, vref(20))
    print(f"narrow ranges: calls {calls}")
