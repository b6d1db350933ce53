"""Box-method drift tests."""

from pathlib import Path

import numpy as np
import pytest

from bandgap.drift import SweepError, box_drift_from_file, box_drift_ppm, read_sweep, slope_at

CASES = Path(__file__).resolve().parent / "cases"
TEMPS = np.arange(-40.0, 126.0, 5.0)


# Note that a vertex at 42.5 °C places the 40 and 45 °C samples at exactly the
# same voltage, which the repeat check cannot tell from a stalled simulator.
@pytest.mark.xfail(
    strict=True,
    raises=SweepError,
    reason="V(40) equals V(45) exactly for a parabola centred on 42.5 degC, "
    "and box_drift_ppm rejects equal adjacent voltages as a repeated simulator value",
)
def test_parabola_file():
    # Compute the expected TC for VREF = 1 + a * (T - 42.5)^2 with a < 0
    a = -2e-6
    v_max = 1.0 + a * 2.5**2
    v_min = 1.0 + a * 82.5**2
    v_ref = 1.0 + a * (0.6 * 17.5**2 + 0.4 * 12.5**2)
    expected = (v_max - v_min) / (v_ref * 165.0) * 1e6

    tc = box_drift_from_file(CASES / "parabola.txt")
    print(f"parabola: {tc:.9f} ppm/degC, expected {expected:.9f}")
    assert tc == pytest.approx(expected, rel=1e-9)


def test_offset_parabola_file():
    # Compute the expected TC for VREF = 1 + a * (T - 41)^2 with a < 0
    a = -2e-6
    v_max = 1.0 + a * 1.0**2
    v_min = 1.0 + a * 84.0**2
    v_ref = 1.0 + a * (0.6 * 16.0**2 + 0.4 * 11.0**2)
    expected = (v_max - v_min) / (v_ref * 165.0) * 1e6

    tc = box_drift_from_file(CASES / "parabola_offset.txt")
    print(f"offset parabola: {tc:.9f} ppm/degC, expected {expected:.9f}")
    assert tc == pytest.approx(expected, rel=1e-9)


def test_parabola_file_columns():
    temps, volts = read_sweep(CASES / "parabola.txt")
    print(f"parabola: read {temps.size} points")
    np.testing.assert_array_equal(temps, TEMPS)
    assert volts[0] == pytest.approx(1.0 - 2e-6 * 82.5**2, rel=1e-12)


@pytest.mark.parametrize("slope", [60e-6, -60e-6])
def test_straight_line(slope):
    # Check that both slope signs give the same positive TC
    volts = 1.2 + slope * (TEMPS - 27.0)
    tc = box_drift_ppm(TEMPS, volts)
    print(f"line {slope:+.0e} V/degC: {tc:.9f} ppm/degC")
    assert tc == pytest.approx(50.0, rel=1e-9)


def test_interior_minimum():
    # Place the minimum at 80 degC so that only the maximum sits at an end
    b = 1e-6
    volts = 1.0 + b * (TEMPS - 80.0) ** 2
    expected = b * 120.0**2 / ((1.0 + b * (0.6 * 55.0**2 + 0.4 * 50.0**2)) * 165.0) * 1e6

    tc = box_drift_ppm(TEMPS, volts)
    print(f"interior minimum: {tc:.9f} ppm/degC, expected {expected:.9f}")
    assert tc == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled.txt", r"garbled\.txt:23: .*timestep too small"),
        ("missing.txt", r"missing\.txt: cannot read sweep"),
        ("stops_at_120.txt", r"stops_at_120\.txt: sweep ends at 120 °C, below t_max 125 °C"),
        ("gap_10.txt", r"gap_10\.txt: step of 10 °C between 60 and 70 °C"),
        ("repeated.txt", r"repeated\.txt: voltage .* repeated at 65 and 70 °C"),
        ("out_of_order.txt", r"out_of_order\.txt: temperatures not strictly increasing .*65 then 60"),
    ],
)
def test_bad_file(name, message):
    with pytest.raises(SweepError, match=message) as caught:
        box_drift_from_file(CASES / name)
    print(f"{name}: {caught.value}")


@pytest.mark.parametrize(
    "temps, volts, message",
    [
        ([-40.0, 125.0], [1.0, 1.1], "only 2 points"),
        ([-40.0, 0.0, 125.0], [1.0, 1.1], "3 temperatures but 2 voltages"),
        ([-40.0, 0.0, 125.0], [1.0, float("nan"), 1.1], "non-finite"),
        ([-35.0, 0.0, 125.0], [1.0, 1.1, 1.2], "starts at -35"),
        ([-40.0, 27.0, 125.0], [-1.0, -0.5, 1.0], "must be positive"),
    ],
)
def test_bad_arrays(temps, volts, message):
    with pytest.raises(SweepError, match=message) as caught:
        box_drift_ppm(temps, volts, max_step=100.0)
    print(f"{message}: {caught.value}")


SLOPE_TEMPS = np.array([-40.0, 0.0, 27.0, 75.0, 125.0])


def test_slope_of_parabola():
    # Take VREF = 1 + a * (T - 41)^2 + b * (T - 27), whose slope at 27 degC is known
    a, b = -2e-6, 3e-6
    volts = 1.0 + a * (SLOPE_TEMPS - 41.0) ** 2 + b * (SLOPE_TEMPS - 27.0)
    value = 1.0 + a * 14.0**2
    expected = (b - 2 * a * 14.0) / value * 1e6

    slope = slope_at(SLOPE_TEMPS, volts)
    print(f"parabola: {slope:.9f} ppm/degC at 27 degC, expected {expected:.9f}")
    assert slope == pytest.approx(expected, rel=1e-9)


def test_slope_of_line_at_another_temperature():
    volts = 0.6 * (1 + 20e-6 * (SLOPE_TEMPS - 50.0))
    slope = slope_at(SLOPE_TEMPS, volts, at=50.0)
    print(f"line: {slope:.9f} ppm/degC at 50 degC")
    assert slope == pytest.approx(20.0, rel=1e-9)


def test_slope_in_any_order():
    volts = 1.0 - 2e-6 * (SLOPE_TEMPS - 41.0) ** 2
    order = np.array([4, 1, 3, 0, 2])
    forward = slope_at(SLOPE_TEMPS, volts)
    shuffled = slope_at(SLOPE_TEMPS[order], volts[order])
    backward = slope_at(SLOPE_TEMPS[::-1], volts[::-1])
    print(f"orders: {forward:.12f}, {shuffled:.12f}, {backward:.12f} ppm/degC")
    assert shuffled == pytest.approx(forward, rel=1e-12)
    assert backward == pytest.approx(forward, rel=1e-12)


@pytest.mark.parametrize(
    "temps, volts, message",
    [
        ([-40.0, 125.0], [1.0, 1.1], "only 2 points"),
        ([-40.0, 27.0, 125.0], [1.0, 1.1], "3 temperatures but 2 voltages"),
        ([-40.0, 27.0, 75.0, 125.0], [1.0, float("nan"), 1.0, 1.1], "non-finite"),
        ([-40.0, float("inf"), 75.0, 125.0], [1.0, 1.0, 1.0, 1.1], "non-finite"),
        ([-40.0, 27.0, 27.0, 125.0], [1.0, 1.01, 1.02, 1.1], "temperatures repeat"),
        ([30.0, 75.0, 125.0], [1.0, 1.01, 1.02], "outside the points"),
        ([-40.0, 27.0, 125.0], [-1.0, -1.0, -1.0], "must be positive"),
        ([[-40.0, 27.0, 125.0]], [[1.0, 1.0, 1.0]], "one-dimensional"),
    ],
)
def test_slope_bad_points(temps, volts, message):
    with pytest.raises(SweepError, match=message) as caught:
        slope_at(temps, volts)
    print(f"{message}: {caught.value}")
