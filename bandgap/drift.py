"""Box-method temperature drift."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class SweepError(ValueError):
    """A temperature sweep that cannot give a trustworthy drift figure."""


def read_sweep(path):
    """Read a sweep file and return (temps_c, volts) as numpy arrays.

    Every data line holds a temperature in °C and an output voltage in volts,
    separated by whitespace. Blank lines and lines starting with '#' are
    skipped. Any other line must parse as exactly two finite numbers.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"{path}: cannot read sweep ({error.strerror})") from error

    temps = []
    volts = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue

        fields = stripped.split()
        if len(fields) != 2:
            raise SweepError(
                f"{path}:{line_number}: expected 2 columns, found {len(fields)}: {stripped!r}"
            )
        try:
            temp, volt = float(fields[0]), float(fields[1])
        except ValueError:
            raise SweepError(f"{path}:{line_number}: not a number pair: {stripped!r}") from None
        if not (math.isfinite(temp) and math.isfinite(volt)):
            raise SweepError(f"{path}:{line_number}: non-finite value: {stripped!r}")

        temps.append(temp)
        volts.append(volt)

    return np.array(temps, dtype=float), np.array(volts, dtype=float)


def _curve(temps_c, volts):
    """Return the temperatures and voltages as arrays of one curve of at least 3 points."""
    temps = np.asarray(temps_c, dtype=float)
    values = np.asarray(volts, dtype=float)
    if temps.ndim != 1 or values.ndim != 1:
        raise SweepError("temperatures and voltages must be one-dimensional")
    if temps.size != values.size:
        raise SweepError(f"{temps.size} temperatures but {values.size} voltages")
    if temps.size < 3:
        raise SweepError(f"only {temps.size} points, at least 3 are needed")
    return temps, values


def box_drift_ppm(temps_c, volts, t_min=-40.0, t_max=125.0, t_ref=27.0, max_step=5.0):
    """Return the box-method temperature coefficient in ppm/°C.

    TC = (Vmax - Vmin) / (Vref * (t_max - t_min)) * 1e6, with Vmax and Vmin
    taken over every point of the sweep and Vref linearly interpolated at
    t_ref. The sweep must start at or below t_min, end at or above t_max and
    have no temperature step wider than max_step. SweepError is raised for a
    sweep that fails any of these checks, has a repeated voltage between
    adjacent points, or gives a Vref that is not positive.
    """
    # Check shape and values
    temps, values = _curve(temps_c, volts)
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise SweepError("sweep contains a non-finite value")
    if not t_min < t_max:
        raise SweepError(f"t_min {t_min} must be below t_max {t_max}")

    # Check temperature order and coverage
    steps = np.diff(temps)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise SweepError(
            f"temperatures not strictly increasing at point {index + 2} "
            f"({temps[index]:g} then {temps[index + 1]:g} °C)"
        )
    if temps[0] > t_min:
        raise SweepError(f"sweep starts at {temps[0]:g} °C, above t_min {t_min:g} °C")
    if temps[-1] < t_max:
        raise SweepError(f"sweep ends at {temps[-1]:g} °C, below t_max {t_max:g} °C")

    # Allow 1e-9 relative over max_step, because temperatures read back from a
    # file carry rounding error.
    limit = max_step * (1.0 + 1e-9)
    if np.any(steps > limit):
        index = int(np.argmax(steps > limit))
        raise SweepError(
            f"step of {steps[index]:g} °C between {temps[index]:g} and "
            f"{temps[index + 1]:g} °C exceeds max_step {max_step:g} °C"
        )

    # Treat an exact repeat as an error, because a simulator that fails to
    # converge can repeat its last voltage and hide the true extreme.
    repeats = np.diff(values) == 0
    if np.any(repeats):
        index = int(np.argmax(repeats))
        raise SweepError(
            f"voltage {values[index]:.10g} V repeated at {temps[index]:g} and "
            f"{temps[index + 1]:g} °C"
        )

    # Interpolate the reference voltage
    if not temps[0] <= t_ref <= temps[-1]:
        raise SweepError(f"t_ref {t_ref:g} °C lies outside the sweep")
    v_ref = float(np.interp(t_ref, temps, values))
    if not v_ref > 0:
        raise SweepError(f"Vref at {t_ref:g} °C is {v_ref:.10g} V, must be positive")

    return float((values.max() - values.min()) / (v_ref * (t_max - t_min)) * 1e6)


def slope_at(temps_c, volts, at=27.0):
    """Return the slope at `at` °C of a quadratic fit, in ppm/°C of the fitted value there.

    V(T) = c0 + c1 (T - at) + c2 (T - at)^2 is fitted by least squares, so the
    slope is c1 / c0 * 1e6. The points may come in any order, but at least 3
    distinct temperatures around `at` are needed, every value must be finite
    and the fitted value at `at` positive. SweepError is raised otherwise.
    """
    # Check shape and values
    temps, values = _curve(temps_c, volts)
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values)) and math.isfinite(at)):
        raise SweepError("points contain a non-finite value")
    distinct = np.unique(temps)
    if distinct.size != temps.size:
        raise SweepError(f"temperatures repeat: {sorted(temps.tolist())}")
    if not distinct[0] <= at <= distinct[-1]:
        raise SweepError(f"{at:g} °C lies outside the points, {distinct[0]:g} to {distinct[-1]:g} °C")

    # Fit around the slope's temperature
    c0, c1, _ = np.polynomial.polynomial.polyfit(temps - at, values, 2)
    if not c0 > 0:
        raise SweepError(f"fitted value at {at:g} °C is {c0:.10g} V, must be positive")
    return float(c1 / c0 * 1e6)


def box_drift_from_file(path, **kw):
    """Read a sweep file and return its box-method drift in ppm/°C."""
    temps, volts = read_sweep(path)
    try:
        return box_drift_ppm(temps, volts, **kw)
    except SweepError as error:
        raise SweepError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bandgap.drift",
        description="Box-method drift of VREF measured over -40 to 125 C.")
    parser.add_argument("file", help="text file of 'temperature_c vref_volts' lines, '#' for comments")
    arguments = parser.parse_args(argv)

    try:
        temps, volts = read_sweep(arguments.file)
        print(f"read {temps.size} points from {arguments.file}", file=sys.stderr)
        drift = box_drift_ppm(temps, volts)
    except SweepError as error:
        message = str(error)
        if not message.startswith(str(arguments.file)):
            message = f"{arguments.file}: {message}"
        print(f"bandgap.drift: {message}", file=sys.stderr)
        return 1

    low, high = int(np.argmin(volts)), int(np.argmax(volts))
    print(f"drift_ppm = {drift:.3f}")
    print(f"vref_min_v = {volts[low]:.6f} at {temps[low]:g} C")
    print(f"vref_max_v = {volts[high]:.6f} at {temps[high]:g} C")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
