"""Trim code search."""

import argparse
import math
import sys
from pathlib import Path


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


# Tester's command line

TARGET_VOLTS = 1.000
CODES = range(32)
EXIT_FAILED = 1
EXIT_MEASURE_NEXT = 3


class MissingCode(LookupError):
    """A code that the search needs and the file does not hold."""


def pin_levels(code):
    """Return the levels of trim4..trim0 for code, as a string of five digits."""
    return format(code, '05b')


def read_codes(path):
    """Read a file of 'code vref_volts' lines and return {code: volts}.

    Blank lines and lines starting with '#' are skipped. Every other line must
    hold a code from 0 to 31 and a finite voltage, and no code may repeat.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"{path}: cannot read measurements ({error.strerror})") from error

    values = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue

        where = f"{path}:{line_number}"
        fields = stripped.split()
        if len(fields) != 2:
            raise TrimError(f"{where}: expected 2 columns, found {len(fields)}: {stripped!r}")
        try:
            code, volts = int(fields[0]), float(fields[1])
        except ValueError:
            raise TrimError(f"{where}: not a code and a voltage: {stripped!r}") from None
        if code not in CODES:
            raise TrimError(f"{where}: code {code} is outside 0 to 31")
        if not math.isfinite(volts):
            raise TrimError(f"{where}: voltage is not finite: {stripped!r}")
        if code in values:
            raise TrimError(f"{where}: code {code} is given twice")
        values[code] = volts

    # Check the whole response, not only the codes that the search visits
    ordered = sorted(values.items())
    for (low, low_volts), (high, high_volts) in zip(ordered, ordered[1:]):
        if not high_volts > low_volts:
            raise TrimError(
                f"{path}: VREF does not rise with code: code {low} gives {low_volts!r} V, "
                f"code {high} gives {high_volts!r} V"
            )
    return values


def search_file(values, target=TARGET_VOLTS):
    """Run search_code on measured values; raise MissingCode for the codes it needs next."""

    def measure(code):
        if code not in values:
            raise MissingCode(code)
        return values[code]

    try:
        return search_code(measure, target, CODES[0], CODES[-1])
    except MissingCode as missing:
        code = missing.args[0]
        # The search takes both end codes before anything else
        needed = [code]
        if code == CODES[0] and CODES[-1] not in values:
            needed.append(CODES[-1])
        raise MissingCode(*needed) from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bandgap.trim",
        description="Choose the trim code from VREF measured at 27 C on the 1.000 V range.")
    parser.add_argument("file", help="text file of 'code vref_volts' lines, '#' for comments")
    arguments = parser.parse_args(argv)

    try:
        values = read_codes(arguments.file)
        print(f"read {len(values)} codes from {arguments.file}", file=sys.stderr)
        code, volts = search_file(values)
    except MissingCode as missing:
        codes = list(missing.args)
        for needed in codes:
            print(f"next = {needed} (trim4..trim0 = {pin_levels(needed)})")
        if len(codes) == 1:
            wanted = f"code {codes[0]}, which {arguments.file} lacks; measure it"
        else:
            listed = " and ".join(str(needed) for needed in codes)
            wanted = f"codes {listed}, which {arguments.file} lacks; measure them"
        print(f"bandgap.trim: the search needs {wanted} and run again", file=sys.stderr)
        return EXIT_MEASURE_NEXT
    except TrimError as error:
        print(f"bandgap.trim: {error}", file=sys.stderr)
        return EXIT_FAILED

    print(f"code = {code}")
    print(f"trim4..trim0 = {pin_levels(code)}")
    print(f"vref_v = {volts:.6f}")
    print(f"error_mv = {(volts - TARGET_VOLTS) * 1000:+.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
