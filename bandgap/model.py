"""Banba bandgap model of errors and noise."""

import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from bandgap.drift import box_drift_ppm, slope_at
from bandgap.trim import search_code

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
AREA_RATIO = 8
TRIM_TEMPERATURE = 27.0
TARGET_1V0 = 1.000
SLOPE_TEMPERATURES = (-40.0, 0.0, 27.0, 75.0, 125.0)

# pnp model terms that take a mismatch draw, in the columns of block_pnp_draws.txt
PNP_TERMS = ('is', 'xti', 'bf', 'ise', 'vaf')


class BlockError(ValueError):
    """A block-run file that is missing or cannot be read."""


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + KELVIN) / CHARGE


def read_rows(path, types):
    """Read a whitespace table whose rows hold the given column types."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f'{path}: cannot read block run ({error.strerror})') from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith('#'):
            continue
        fields_ = line.split()
        if len(fields_) != len(types):
            raise BlockError(f'{path}:{number}: expected {len(types)} columns, found {len(fields_)}')
        try:
            row = [kind(value) for kind, value in zip(types, fields_)]
        except ValueError:
            raise BlockError(f'{path}:{number}: cannot read {line!r}') from None
        if any(isinstance(value, float) and not math.isfinite(value) for value in row):
            raise BlockError(f'{path}:{number}: value not finite in {line!r}')
        rows.append(row)
    if not rows:
        raise BlockError(f'{path}: no rows')
    return rows


# Resistor networks

def node_voltages(strips, plus, minus):
    """Return the voltage of every node of strips driven 1 V at plus, 0 V at minus.

    strips holds (node, node, ohms). Every other node floats.
    """
    inner = sorted({node for a, b, _ in strips for node in (a, b)} - {plus, minus})
    index = {node: position for position, node in enumerate(inner)}
    conductance = np.zeros((len(inner), len(inner)))
    source = np.zeros(len(inner))
    for a, b, ohms in strips:
        g = 1.0 / ohms
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += g
                if other in index:
                    conductance[index[node], index[other]] -= g
                elif other == plus:
                    source[index[node]] += g
    solved = np.linalg.solve(conductance, source) if inner else np.zeros(0)
    voltages = {node: solved[position] for node, position in index.items()}
    voltages.update({plus: 1.0, minus: 0.0})
    return voltages


def drive(strips, plus, minus, probe=None):
    """Return (resistance, probe voltage share) of strips driven plus to minus."""
    voltage = node_voltages(strips, plus, minus)
    current_out = 0.0
    for a, b, ohms in strips:
        if a == plus:
            current_out += (1.0 - voltage[b]) / ohms
        elif b == plus:
            current_out += (1.0 - voltage[a]) / ohms
    share = voltage[probe] if probe is not None else None
    return 1.0 / current_out, share


NETWORKS = {
    'r1a': ('a', 'vss', 'tap_a'),
    'r1b': ('b', 'vss', 'tap_b'),
    'r0': ('b', 's5', None),
    'string': ('out_1v0', 'vss', 'out_0v6'),
}


@dataclass
class Strip:
    network: str
    name: str
    plus: str
    minus: str
    kind: str
    width: float
    length: float


@dataclass(frozen=True)
class Errors:
    """Small changes of the model's terms, for mismatch and noise."""
    offset: float = 0.0      # V added to tap_b - tap_a
    leg_b: float = 0.0       # relative, leg B against leg A
    leg_out: float = 0.0     # relative, output leg against leg A
    vbe_q1: float = 0.0      # V
    vbe_q2: float = 0.0      # V
    is_q1: float = 0.0       # mean draw of IS over Q1's units, relative
    is_q2: float = 0.0
    xti_q1: float = 0.0      # mean draw of XTI, relative
    xti_q2: float = 0.0
    bf_q1: float = 0.0       # mean draw of BF, relative
    bf_q2: float = 0.0
    ise_q1: float = 0.0      # mean draw of ISE, relative, with the sign of the kit's (1 - draw)
    ise_q2: float = 0.0
    vaf_q1: float = 0.0      # mean draw of VAF, the same way
    vaf_q2: float = 0.0
    r1a: float = 0.0         # relative
    k_a: float = 0.0         # relative
    r1b: float = 0.0
    k_b: float = 0.0
    r0: float = 0.0
    r_out: float = 0.0
    k_out: float = 0.0


# Block runs of one corner

class Corner:
    """The block runs of one corner, read from their files."""

    def __init__(self, folder, amplifier=True, mirror=True, trim=True, draws=True):
        folder = Path(folder)

        # Q1 and the Q2 units
        rows = np.array(read_rows(folder / 'block_pnp.txt', [float] * 4))
        self.temperatures = np.unique(rows[:, 1])
        self.pnp = {}
        for temperature in self.temperatures:
            chosen = rows[rows[:, 1] == temperature]
            self.pnp[temperature] = (np.log(chosen[:, 0]), chosen[:, 2], chosen[:, 3])
        self.lowest_current = float(np.exp(max(table[0][0] for table in self.pnp.values())))
        self.highest_current = float(np.exp(min(table[0][-1] for table in self.pnp.values())))

        # V_BE change per unit of each side's mean draw of each term
        self.draws = None
        if draws:
            rows = np.array(read_rows(folder / 'block_pnp_draws.txt', [float] * (2 + 2 * len(PNP_TERMS))))
            self.draws = {}
            for temperature in self.temperatures:
                chosen = rows[np.isclose(rows[:, 1], temperature)]
                if not len(chosen):
                    raise BlockError(f'block_pnp_draws.txt: no rows at {temperature:g} C')
                self.draws[temperature] = (np.log(chosen[:, 0]), chosen[:, 2:])

        # Every strip over temperature
        self.strips = {}
        self.strip_values = {}
        for network, name, plus, minus, kind, width, length, temperature, ohms in read_rows(
                folder / 'block_strips.txt', [str] * 5 + [float] * 4):
            if network not in NETWORKS:
                raise BlockError(f'block_strips.txt: unknown network {network!r}')
            self.strips.setdefault(name, Strip(network, name, plus, minus, kind, width, length))
            self.strip_values.setdefault(temperature, {})[name] = ohms
        for temperature in self.temperatures:
            if temperature not in self.strip_values:
                raise BlockError(f'block_strips.txt: no strips at {temperature:g} C')

        # R0 with its trim switches
        self.r0_table = {}
        if trim:
            for code, temperature, ohms in read_rows(folder / 'block_trim.txt', [int, float, float]):
                self.r0_table[(code, temperature)] = ohms

        # Mirror ratios against leg A's current
        self.mirror_table = None
        if mirror:
            rows = np.array(read_rows(folder / 'block_mirror.txt', [float] * 5))
            self.mirror_table = {}
            for temperature in np.unique(rows[:, 0]):
                chosen = rows[rows[:, 0] == temperature]
                chosen = chosen[np.argsort(chosen[:, 2])]
                self.mirror_table[temperature] = chosen[:, 1:]

        self.leg_a_range = (0.0, math.inf)
        if self.mirror_table:
            self.leg_a_range = (max(table[:, 1].min() for table in self.mirror_table.values()),
                                min(table[:, 1].max() for table in self.mirror_table.values()))

        # Amplifier offset at the loop's own gate voltage
        self.offset_spline = None
        if amplifier:
            rows = np.array(read_rows(folder / 'block_amp.txt', [float] * 3))
            self.offset_spline = CubicSpline(rows[:, 0], rows[:, 1])

        self.network_cache = {}

    # pnps, by emitter current at a table temperature
    def vbe(self, column, current, temperature):
        log_current, vbe1, vbe2 = self.pnp[self.table_temperature(temperature)]
        values = vbe1 if column == 1 else vbe2
        if not log_current[0] <= math.log(current) <= log_current[-1]:
            raise BlockError(f'pnp current {current:.3g} A outside the block run')
        return float(np.interp(math.log(current), log_current, values))

    def drawn(self, column, current, temperature, errors):
        """Return the V_BE change of Q1 (column 1) or the Q2 units (2) for their mean draws."""
        amounts = [getattr(errors, f'{term}_q{column}') for term in PNP_TERMS]
        if not any(amounts):
            return 0.0
        if self.draws is None:
            raise BlockError('pnp draws asked for without block_pnp_draws.txt')
        log_current, table = self.draws[self.table_temperature(temperature)]
        if not log_current[0] <= math.log(current) <= log_current[-1]:
            raise BlockError(f'pnp current {current:.3g} A outside the draws block run')
        return sum(amount * float(np.interp(math.log(current), log_current, table[:, 2 * index + column - 1]))
                   for index, amount in enumerate(amounts) if amount)

    def table_temperature(self, temperature):
        match = self.temperatures[np.isclose(self.temperatures, temperature)]
        if not match.size:
            raise BlockError(f'no block run at {temperature:g} C')
        return match[0]

    # Network values of R1A, R1B, R0's strips and the output string
    def networks(self, temperature, changes=None):
        key = self.table_temperature(temperature)
        if changes is None and key in self.network_cache:
            return self.network_cache[key]
        values = dict(self.strip_values[key])
        for name, relative in (changes or {}).items():
            values[name] *= 1 + relative
        result = {}
        for network, (plus, minus, probe) in NETWORKS.items():
            strips = [(strip.plus, strip.minus, values[name])
                      for name, strip in self.strips.items() if strip.network == network]
            result[network] = drive(strips, plus, minus, probe)
        if changes is None:
            self.network_cache[key] = result
        return result

    def r0(self, code, temperature):
        key = (code, self.table_temperature(temperature))
        if key not in self.r0_table:
            raise BlockError(f'block_trim.txt: no R0 at code {code} and {temperature:g} C')
        return self.r0_table[key]

    # Mirror: leg B, output leg and gate against leg A's current
    def mirror(self, current_a, temperature):
        if self.mirror_table is None:
            return 1.0, 1.0, float('nan')
        temperatures = np.array(sorted(self.mirror_table))
        values = []
        for table_temperature in temperatures:
            gate, leg_a, leg_b, leg_out = self.mirror_table[table_temperature].T
            values.append([np.interp(current_a, leg_a, leg_b) / current_a,
                           np.interp(current_a, leg_a, leg_out) / current_a,
                           np.interp(current_a, leg_a, gate)])
        values = np.array(values)
        if temperatures.size == 1:
            return tuple(values[0])
        return tuple(float(value) for value in CubicSpline(temperatures, values)(temperature))

    def offset(self, temperature):
        return 0.0 if self.offset_spline is None else float(self.offset_spline(temperature))


# The loop's equations

@dataclass
class Point:
    temperature: float
    current_a: float
    current_q1: float
    current_q2: float
    v_a: float
    v_b: float
    gate: float
    vref_1v0: float
    vref_0v6: float
    r1a: float
    r1b: float
    r0: float
    r_out: float
    ratio_out: float


def solve(corner, temperature, code, errors=Errors()):
    """Solve the loop at one temperature and code and return its Point.

    Leg A:   I_A = I_Q1 + V_A / R1A,             V_A = V_BE1(I_Q1)
    Taps:    k_B V_B = k_A V_A + V_os
    Leg B:   m_B I_A = I_Q2 + V_B / R1B,         V_B = V_BE2(I_Q2) + I_Q2 R0
    Output:  VREF_1v0 = m_out I_A R_out,         VREF_0v6 = k_out VREF_1v0
    """
    networks = corner.networks(temperature)
    r1a = networks['r1a'][0] * (1 + errors.r1a)
    k_a = networks['r1a'][1] * (1 + errors.k_a)
    r1b = networks['r1b'][0] * (1 + errors.r1b)
    k_b = networks['r1b'][1] * (1 + errors.k_b)
    r_out = networks['string'][0] * (1 + errors.r_out)
    k_out = networks['string'][1] * (1 + errors.k_out)
    r0 = corner.r0(code, temperature) * (1 + errors.r0)
    v_os = corner.offset(temperature) + errors.offset

    def v_be1(current):
        return (corner.vbe(1, current, temperature) + errors.vbe_q1
                + corner.drawn(1, current, temperature, errors))

    def v_be2(current):
        return (corner.vbe(2, current, temperature) + errors.vbe_q2
                + corner.drawn(2, current, temperature, errors))

    def leg_a(current_a):
        current_q1 = brentq(lambda i: i + v_be1(i) / r1a - current_a, lowest, highest, xtol=1e-16)
        return current_q1, v_be1(current_q1)

    def leg_b_error(current_a):
        _, v_a = leg_a(current_a)
        v_b = (k_a * v_a + v_os) / k_b
        ratio_b = corner.mirror(current_a, temperature)[0] * (1 + errors.leg_b)
        current_q2 = ratio_b * current_a - v_b / r1b
        if current_q2 <= lowest:
            return -1.0
        if current_q2 >= highest:
            return 1.0
        return v_be2(current_q2) + current_q2 * r0 - v_b

    # Bracket leg A's current by Q1's range in the pnp block run and the mirror's sweep
    lowest, highest = corner.lowest_current, corner.highest_current
    low = max(lowest + v_be1(lowest) / r1a, corner.leg_a_range[0])
    high = min(highest + v_be1(highest) / r1a, corner.leg_a_range[1])
    current_a = brentq(leg_b_error, low, high, xtol=1e-15)
    current_q1, v_a = leg_a(current_a)
    v_b = (k_a * v_a + v_os) / k_b
    ratio_b, ratio_out, gate = corner.mirror(current_a, temperature)
    ratio_out *= 1 + errors.leg_out
    current_q2 = ratio_b * (1 + errors.leg_b) * current_a - v_b / r1b
    vref_1v0 = ratio_out * current_a * r_out
    return Point(temperature, current_a, current_q1, current_q2, v_a, v_b, gate,
                 vref_1v0, k_out * vref_1v0, r1a, r1b, r0, r_out, ratio_out)


def first_order_vref(point, corner):
    """VREF = m_out R_out (V_BE1 / R1 + dV_BE / R0), the plan's form, for comparison."""
    delta_vbe = point.v_a - corner.vbe(2, point.current_q2, point.temperature)
    return point.ratio_out * point.r_out * (point.v_a / point.r1a + delta_vbe / point.r0)


def zero_slope_ratio(vbe_slope, ratio=AREA_RATIO):
    """R1 / R0 that cancels a V_BE falling by vbe_slope V/K with dV_BE = V_T ln(ratio)."""
    return vbe_slope * CHARGE / (BOLTZMANN * math.log(ratio))


def delta_vbe(corner, temperature, current):
    """Q1 against the Q2 units at equal emitter currents."""
    return corner.vbe(1, current, temperature) - corner.vbe(2, current, temperature)


# Predictions

def trim(corner, code_range=(0, 31)):
    """Return the code nearest 1.000 V at 27 C on the 1.000 V range."""
    code, _ = search_code(lambda code: solve(corner, TRIM_TEMPERATURE, code).vref_1v0,
                          TARGET_1V0, *code_range)
    return code


def sweep(corner, code, errors=Errors()):
    """Return temperatures and both ranges' outputs over the block runs' temperatures."""
    points = [solve(corner, temperature, code, errors) for temperature in corner.temperatures]
    return (corner.temperatures, np.array([p.vref_1v0 for p in points]),
            np.array([p.vref_0v6 for p in points]))


def drift(corner, code):
    temperatures, vref_1v0, vref_0v6 = sweep(corner, code)
    return box_drift_ppm(temperatures, vref_1v0), box_drift_ppm(temperatures, vref_0v6)


def sensitivities(corner, temperatures, code, step=1e-4):
    """Return d VREF / d term for every Errors field at each temperature, for both ranges.

    Each entry is an array of one row a temperature and one column a range
    (1.000 V, then 0.600 V).
    """
    def outputs(errors):
        points = [solve(corner, t, code, errors) for t in temperatures]
        return np.array([[p.vref_1v0, p.vref_0v6] for p in points])

    base = outputs(Errors())
    result = {}
    for item in fields(Errors):
        size = step * (1e-3 if item.name in ('offset', 'vbe_q1', 'vbe_q2') else 1.0)
        result[item.name] = (outputs(replace(Errors(), **{item.name: size})) - base) / size
    return result


def effect(gains, errors, output=0):
    """Return the change of one range's output that errors make, through gains."""
    return sum(gains[item.name][:, output] * getattr(errors, item.name) for item in fields(Errors))


def strip_terms(corner, temperature, changes, code):
    """Map relative strip changes to relative changes of the network terms."""
    base = corner.networks(temperature)
    moved = corner.networks(temperature, changes)
    terms = {}
    for network, (resistance_name, share_name) in {'r1a': ('r1a', 'k_a'), 'r1b': ('r1b', 'k_b'),
                                                    'r0': ('r0', None), 'string': ('r_out', 'k_out')}.items():
        terms[resistance_name] = moved[network][0] / base[network][0] - 1
        if share_name:
            terms[share_name] = moved[network][1] / base[network][1] - 1

    # R0's strips are only part of R0 with its switches
    terms['r0'] *= base['r0'][0] / corner.r0(code, temperature)
    return terms


def shapes(corner, temperatures, code):
    """Return the flat, CTAT and PTAT shapes over temperatures, each 1 at 27 C."""
    points = [solve(corner, t, code) for t in temperatures]
    at_trim = solve(corner, TRIM_TEMPERATURE, code)
    flat = np.ones(len(temperatures))
    ctat = np.array([p.v_a for p in points]) / at_trim.v_a
    ptat = (np.asarray(temperatures) + KELVIN) / (TRIM_TEMPERATURE + KELVIN)
    return np.vstack([flat, ctat, ptat]).T


def split_spread(corner, sources, code, whole=(), temperatures=(-40.0, 27.0, 125.0)):
    """Split the untrimmed spread into flat, CTAT and PTAT parts.

    sources maps a name to an Errors of one sigma. The sources named in
    whole have shapes of their own and form a fourth part unsplit. Returns
    the sigma of each part at 27 C in volts, the sigma in total, and the
    sigma of the slope that each part leaves after a one-point PTAT trim,
    in ppm/C.
    """
    temperatures = np.asarray(temperatures, dtype=float)
    gains = sensitivities(corner, temperatures, code)
    basis = shapes(corner, temperatures, code)
    trim_index = int(np.argmin(abs(temperatures - TRIM_TEMPERATURE)))
    span = temperatures[-1] - temperatures[0]
    vref = solve(corner, TRIM_TEMPERATURE, code).vref_1v0

    def trimmed_slope(curve):
        # A PTAT trim removes the error at 27 C along the PTAT shape
        left = curve - curve[trim_index] * basis[:, 2]
        return (left[-1] - left[0]) / span / vref * 1e6

    parts = np.zeros(4)
    slopes = np.zeros(4)
    total = 0.0
    for name, errors in sources.items():
        change = effect(gains, errors)
        total += change[trim_index] ** 2
        if name in whole:
            parts[3] += change[trim_index] ** 2
            slopes[3] += trimmed_slope(change) ** 2
            continue
        amounts = np.linalg.solve(basis, change)
        for part in range(3):
            slopes[part] += trimmed_slope(amounts[part] * basis[:, part]) ** 2
            parts[part] += amounts[part] ** 2
    return np.sqrt(parts), math.sqrt(total), np.sqrt(slopes)


def noise_density(corner, temperature, code, densities):
    """Return the output noise of both ranges in V/sqrt(Hz).

    densities maps a name to an Errors whose terms are per sqrt(Hz).
    Uncorrelated sources add in power, through the loop's DC gains.
    """
    gains = sensitivities(corner, [temperature], code)
    power_1v0 = sum(effect(gains, errors, 0)[0] ** 2 for errors in densities.values())
    power_0v6 = sum(effect(gains, errors, 1)[0] ** 2 for errors in densities.values())
    return math.sqrt(power_1v0), math.sqrt(power_0v6)


def strip_noise(corner, point, temperature):
    """Thermal noise of every strip as a relative change of its value, per sqrt(Hz)."""
    voltages = {'r1a': point.v_a, 'r1b': point.v_b, 'string': point.vref_1v0,
                'r0': point.v_b - corner.vbe(2, point.current_q2, temperature)}
    values = corner.strip_values[corner.table_temperature(temperature)]
    result = {}
    for network, (plus, minus, _) in NETWORKS.items():
        strips = [(s.plus, s.minus, values[name], name) for name, s in corner.strips.items() if s.network == network]
        share = strip_shares([(a, b, r) for a, b, r, _ in strips], plus, minus)
        for (a, b, ohms, name), fraction in zip(strips, share):
            volts = abs(fraction) * voltages[network]
            result[name] = math.sqrt(4 * BOLTZMANN * (temperature + KELVIN) * ohms) / volts
    return result


def strip_shares(strips, plus, minus):
    """Return the voltage across each strip with plus at 1 V and minus at 0 V."""
    voltage = node_voltages(strips, plus, minus)
    return [voltage[a] - voltage[b] for a, b, _ in strips]


def mismatch_drift(corner, sources, code, draws=4000, seed=1):
    """Return the box drift of the 1.000 V range after trim for random mismatch draws.

    Each draw sums every source at a normal random multiple of its sigma,
    moves the code by the whole LSBs of its error at 27 C, as the trim
    search does, and takes the box over the block runs' temperatures.
    """
    temperatures = corner.temperatures
    gains = sensitivities(corner, temperatures, code)
    curves = np.array([effect(gains, errors) for errors in sources.values()])
    trim_index = int(np.argmin(abs(temperatures - TRIM_TEMPERATURE)))

    # Output at the default code and one code up, over temperature
    _, nominal, _ = sweep(corner, code)
    _, stepped, _ = sweep(corner, code + 1)
    step = stepped - nominal

    generator = np.random.default_rng(seed)
    drifts = np.empty(draws)
    for draw in range(draws):
        curve = nominal + generator.standard_normal(len(curves)) @ curves
        codes = np.clip(np.round((TARGET_1V0 - curve[trim_index]) / step[trim_index]), -code, 31 - code)
        trimmed = curve + codes * step
        drifts[draw] = box_drift_ppm(temperatures, trimmed)
    return drifts


def slope_ppm(temperatures, values, at=TRIM_TEMPERATURE):
    """Return the slope at `at` of a quadratic fit, in ppm/C of the fitted value there.

    values may hold one curve a column, and then one slope a curve is returned.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        return slope_at(temperatures, values, at)
    return np.array([slope_at(temperatures, curve, at) for curve in values.T])


def mismatch_slopes(corner, sources, code, only=None, draws=4000, seed=1, temperatures=SLOPE_TEMPERATURES):
    """Return the untrimmed 1.000 V range's slope at 27 C for random draws of sources, in ppm/C.

    Each draw sums every source at a normal random multiple of its sigma.
    With only, the sources not named there are held at zero in the same
    draws, so that a share and the whole come from one set of numbers.
    """
    temperatures = np.asarray(temperatures, dtype=float)
    gains = sensitivities(corner, temperatures, code)
    curves = np.array([effect(gains, errors) for errors in sources.values()])
    nominal = np.array([solve(corner, temperature, code).vref_1v0 for temperature in temperatures])
    weights = np.random.default_rng(seed).standard_normal((draws, len(curves)))
    if only is not None:
        weights[:, [name not in only for name in sources]] = 0.0
    return slope_ppm(temperatures, (nominal + weights @ curves).T)
