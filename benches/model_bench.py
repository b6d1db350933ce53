#!/usr/bin/env python3
"""Block runs for the model, and the model against the transistor circuit."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# Keep the linear algebra on one thread, as each ngspice run is
os.environ.setdefault('OPENBLAS_NUM_THREADS', '1')
os.environ.setdefault('OMP_NUM_THREADS', '1')

import numpy as np

from bandgap import model, ngspice
from bandgap.model import Errors

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'tools'))
import netlist  # noqa: E402
from netlist import NetlistError  # noqa: E402

TEMPERATURES = np.union1d(np.arange(-40, 126, 5), [27])
LOOP_TEMPERATURES = np.union1d(np.arange(-40, 126, 15), [27])
CHECK_TEMPERATURES = (-40, 27, 125)
DEFAULT_CODE = 16
FAILING_MV = 1e6
KEEP_APART = ('vss', 'vdd', 'a', 'b', 'out_1v0')
NETWORK_NODES = {'r1a': 'tap_a', 'r1b': 'tap_b', 'r0': 's0', 'string': 'out_0v6'}


# Splitting the core

def split_core(cell):
    """Split the core into Q1's units, the Q2 units, its four resistor networks and the rest."""
    parts = defaultdict(list)
    resistors = []
    for device in cell.devices:
        if 'pnp' in device.model:
            emitter = device.nets['emitter']
            if emitter == 'a':
                parts['q1'].append(device)
            elif emitter == 's5':
                parts['q2'].append(device)
            elif set(device.nodes) != {'vss'}:
                raise NetlistError(f'pnp {device.name} has its emitter on {emitter}')
        elif 'res_' in device.model:
            resistors.append(device)
        else:
            parts['mirror'].append(device)

    # Group strips through their inner nodes
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    def inner(device):
        return [node for node in (device.nets['M'], device.nets['P']) if node not in KEEP_APART]

    for device in resistors:
        nodes = inner(device)
        for node in nodes[1:]:
            parent[root(node)] = root(nodes[0])

    for device in resistors:
        nodes = inner(device)
        home = root(nodes[0]) if nodes else None
        for network, node in NETWORK_NODES.items():
            if home is not None and node in parent and home == root(node):
                parts[network].append(device)
                break
        else:
            parts['mirror'].append(device)

    if not parts['q1'] or not parts['q2']:
        raise NetlistError(f"expected units of Q1 and Q2, found {len(parts['q1'])} and {len(parts['q2'])}")
    for network in NETWORK_NODES:
        if not parts[network]:
            raise NetlistError(f'no strips found for {network}')
    return parts


def plain(cell):
    """Rename nodes with brackets, which ngspice's control language reads as indices."""
    cell.devices = [netlist.Device(device.name, device.model, [re.sub(r'[][]', '_', node) for node in device.nodes],
                                   device.parameters) for device in cell.devices]
    return cell


def lift(cell, mapping, prefix):
    """Return a subcircuit's devices at the top level, their names and inner nodes prefixed."""
    return [netlist.Device(f'{prefix}{device.name}', device.model,
                           [mapping.get(node, f'{prefix}{node}') for node in device.nodes], device.parameters)
            for device in cell.devices]


def ported(cell, nodes):
    if len(cell.ports) != len(nodes):
        raise NetlistError(f'{cell.name} has {len(cell.ports)} ports, {len(nodes)} expected')
    return dict(zip(cell.ports, nodes))


def with_probes(devices, prefix):
    """Put a zero-volt source at each MOS gate and at each strip's first end.

    Returns the lines and, for each probe, (source, device, probed node, nodes).
    """
    probed, probes = [], []
    for index, device in enumerate(devices):
        if 'fet' in device.model:
            position = 1
        elif 'res_' in device.model:
            position = 0
        else:
            probed.append(device.line())
            continue
        source = f'v{prefix}{index}'
        nodes = list(device.nodes)
        original = nodes[position]
        nodes[position] = f'{prefix}{index}_probe'
        probed.append(device.line(nodes=nodes))
        probed.append(f'{source} {nodes[position]} {original} dc 0')
        probes.append((source, device, original, nodes))
    return probed, probes


# Deck running

def block_deck(header, title, lines, control, nominal=False):
    """Return a block deck; nominal turns the kit's mismatch off after the models."""
    text = [f'* {title}', f'.include {header}']
    if nominal:
        text.append('.param MC_MM_SWITCH=0')
    text += lines + ['vvss vss 0 dc 0', '.options num_threads=1 reltol=1e-5 abstol=1e-14 vntol=1e-8',
                     '.control', 'set numdgt=10', control, '.endc', '.end', '']
    return '\n'.join(text)


def read_columns(path, count):
    """Read a wrdata file with count columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f'{path.name}: {error}') from None
    if table.shape[1] != count or not table.shape[0]:
        raise ngspice.SimulationError(f'{path.name}: {table.shape} values, {count} columns expected')
    return table


def echoed(output, tag, count):
    """Return the rows that the control script echoed under tag."""
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith(tag + ' ')]
    if len(rows) != count:
        raise ngspice.SimulationError(f'{tag}: {len(rows)} rows printed, {count} expected')
    try:
        return [[float(value) for value in row] for row in rows]
    except ValueError:
        raise ngspice.SimulationError(f'{tag}: a row does not read as numbers') from None


def write_table(path, header, rows):
    path.write_text(f'# {header}\n' + '\n'.join(' '.join(f'{value:.10g}' if isinstance(value, float) else str(value)
                                                          for value in row) for row in rows) + '\n')
    return path


# The kit's pnp unit and its two mismatch draws

class KitPnp:
    """The kit's pnp unit as its model file writes it, read through the header."""

    NAME = 'sky130_fd_pr__pnp_05v5_W3p40L3p40'
    DRAW = re.compile(r'\b(mm_is|mm_bf)\s*=\s*\{([\d.]+)\*(\w+)\*mismatch_factor\*MC_MM_SWITCH'
                      r'\*AGAUSS\(0,1\.0,1\)/sqrt\(mult\)\}')
    # DC and temperature terms of a diode-connected unit's V_BE
    DC_TERMS = ('is', 'xti', 'bf', 'ise', 'ne', 'nf', 'eg', 'xtb', 'tnf1', 'tnf2', 'ikf', 're', 'rb')

    def __init__(self, header):
        self.text = None
        values = {}
        for path in included(header):
            text = Path(path).read_text()
            for name, value in re.findall(r'^\+\s*(sw_mm_\w+)\s*=\s*([-+.\deE]+)', text, re.MULTILINE):
                values[name] = float(value)
            block = re.search(rf'^\.subckt\s+{self.NAME}\b.*?^\.ends\b[^\n]*', text, re.MULTILINE | re.DOTALL)
            if block:
                self.text = block[0]
        if self.text is None:
            raise NetlistError(f'{self.NAME} not found through {header}')

        # Scale each draw for a unit of mult 1
        factor = header_parameter(header, 'mismatch_factor')
        self.sigma, self.switch = {}, {}
        for name, scale, switch in self.DRAW.findall(self.text):
            if switch not in values:
                raise NetlistError(f'kit switch {switch} not found through {header}')
            self.sigma[name] = float(scale) * values[switch] * factor
            self.switch[name] = switch
        if set(self.sigma) != {'mm_is', 'mm_bf'}:
            raise NetlistError(f'{self.NAME}: expected the mm_is and mm_bf draws, found {sorted(self.sigma)}')

        # Find the card's terms and the draw that each takes
        card = self.text[self.text.index('.model'):]
        self.card = {name.lower(): value for name, value in
                     re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", card)}
        self.drawn = {}
        for name, value in self.card.items():
            found = set(re.findall(r'\bmm_(?:is|bf)\b', value))
            if len(found) > 1:
                raise NetlistError(f'{self.NAME}: {name} takes both draws')
            if found:
                self.drawn[name] = found.pop()
        if set(self.drawn) != set(model.PNP_TERMS):
            raise NetlistError(f'{self.NAME}: draws on {sorted(self.drawn)}, the model takes {sorted(model.PNP_TERMS)}')
        self.undrawn = [name for name in self.DC_TERMS if name in self.card and name not in self.drawn]
        self.xti = float(re.fullmatch(r"'([\d.]+)\*\(\s*1\+mm_is\)'", self.card['xti'])[1])
        self.tref = self.number('tref')
        self.emission = self.number('nf')

    def number(self, name):
        """Return a card term that is a product of numbers and the unit's own .param values."""
        head = self.text[:self.text.index('.model')]
        constants = dict(re.findall(r'(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$', head, re.MULTILINE | re.IGNORECASE))
        value = 1.0
        for factor in self.card[name].strip("'").split('*'):
            factor = constants.get(factor.strip(), factor.strip())
            try:
                value *= float(factor)
            except ValueError:
                raise NetlistError(f'{self.NAME}: cannot evaluate {name} = {self.card[name]}') from None
        return value

    def moved(self, name='pnp_moved'):
        """Return the unit as a subcircuit in which each drawn term adds its own TERM_shift to its draw."""
        shifts = ' '.join(f'{term}_shift=0' for term in model.PNP_TERMS)
        text, count = re.subn(rf'^\.subckt\s+{self.NAME}\s+c b e mult=1',
                              f'.subckt {name} c b e mult=1 {shifts}', self.text, flags=re.MULTILINE)
        model_name = re.search(r'^Q\S+\s+c b e c (\S+)', text, re.MULTILINE)
        if count != 1 or not model_name:
            raise NetlistError(f'{self.NAME}: cannot move its draws')
        head, card = text.split('.model', 1)
        for term, draw in self.drawn.items():
            card, count = re.subn(rf"(\b{term}\s*=\s*'[^']*?)\b{draw}\b", rf'\1({draw}+{term}_shift)', card,
                                  flags=re.IGNORECASE)
            if count != 1:
                raise NetlistError(f'{self.NAME}: cannot move the draw of {term}')
        text = (head + '.model' + card).replace(model_name[1], f'{name}_model')
        return re.sub(rf'^\.ends\s+{self.NAME}', f'.ends {name}', text, flags=re.MULTILINE)


def included(header):
    return re.findall(r'^\.include\s+(\S+)', Path(header).read_text(), re.MULTILINE)


def header_parameter(header, name):
    found = re.findall(rf'^\.param\s+{name}\s*=\s*([-+.\deE]+)\s*$', Path(header).read_text(),
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise NetlistError(f'{header}: {len(found)} values of {name}')
    return float(found[0])


# Block runs

PNP_SHIFT = 4.0      # sigmas, each way
PNP_SOURCES = tuple(f'{side}_{term}' for side in ('q1', 'q2') for term in model.PNP_TERMS)


def run_pnps(header, parts, folder, temperatures=TEMPERATURES):
    """Sweep Q1 and the Q2 units at equal emitter currents over temperature."""
    lines = [device.line() for device in parts['q1'] + parts['q2']]
    lines += ['iq1 0 sense1 dc 1u', 'vsense1 sense1 a dc 0', 'fq2 0 s5 vsense1 1']
    control = ['set wr_singlescale']
    for temperature in temperatures:
        control += [f'option temp={temperature}', 'dc iq1 0.15u 3.9u 0.025u',
                    f'wrdata pnp_{temperature}.txt v(a) v(s5)', 'destroy all']
    ngspice.run(block_deck(header, 'pnp block', lines, '\n'.join(control)), folder, 'block_pnp')
    rows = []
    for temperature in temperatures:
        for current, v_a, v_s5 in read_columns(folder / f'pnp_{temperature}.txt', 3):
            rows.append([current, float(temperature), v_a, v_s5])
    write_table(folder / 'block_pnp.txt', 'emitter_current_a temperature_c vbe_q1_v vbe_q2_v', rows)
    print(f'model: pnp block, {len(parts["q1"])} Q1 and {len(parts["q2"])} Q2 units, {len(rows)} points',
          file=sys.stderr)


def run_pnp_draws(header, parts, folder, kit):
    """Give the V_BE change per unit of each side's mean draw of each drawn term.

    ngspice evaluates a .param that calls AGAUSS again at every use, so each
    term that names mm_is or mm_bf takes a draw of its own. For each term,
    two copies of both arrays with that term's draw moved up and down by
    PNP_SHIFT sigmas in every unit are swept as the pnp block is, on a
    coarser current grid.
    """
    lines, probes, copies = [kit.moved()], [], []
    lines += ['iq1 0 sense1 dc 1u', 'vsense1 sense1 0 dc 0']
    units = [(device, 'a') for device in parts['q1']] + [(device, 's5') for device in parts['q2']]
    for term in model.PNP_TERMS:
        for sign, way in ((1, 'up'), (-1, 'down')):
            copy = f'{term}_{way}'
            shift = sign * PNP_SHIFT * kit.sigma[kit.drawn[term]]
            for device, emitter in units:
                nodes = [f'{node}_{copy}' if node == emitter else node for node in device.nodes]
                lines.append(device.line(name=f'{copy}_{device.name}', nodes=nodes, model='pnp_moved',
                                         extra=f'{term}_shift={shift:.6e}'))
            lines += [f'f{copy}_a 0 a_{copy} vsense1 1', f'f{copy}_s5 0 s5_{copy} vsense1 1']
            probes += [f'v(a_{copy})', f'v(s5_{copy})']
            copies.append(copy)

    control = ['set wr_singlescale']
    for temperature in TEMPERATURES:
        control += [f'option temp={temperature}', 'dc iq1 0.15u 3.9u 0.125u',
                    f'wrdata draws_{temperature}.txt {" ".join(probes)}', 'destroy all']
    ngspice.run(block_deck(header, 'pnp draws block', lines, '\n'.join(control)), folder, 'block_pnp_draws')

    rows = []
    for temperature in TEMPERATURES:
        for current, *values in read_columns(folder / f'draws_{temperature}.txt', 1 + len(probes)):
            moved = dict(zip(copies, np.reshape(values, (-1, 2))))
            row = [current, float(temperature)]
            for term in model.PNP_TERMS:
                step = 2 * PNP_SHIFT * kit.sigma[kit.drawn[term]]
                row += list((moved[f'{term}_up'] - moved[f'{term}_down']) / step)
            rows.append(row)
    columns = ' '.join(f'{term}_q1_v {term}_q2_v' for term in model.PNP_TERMS)
    write_table(folder / 'block_pnp_draws.txt', f'emitter_current_a temperature_c {columns} '
                '(V_BE change per unit of the mean draw of each term on each side)', rows)
    print(f'model: pnp draws block, {", ".join(model.PNP_TERMS)} each moved by {PNP_SHIFT:g} sigma each way',
          file=sys.stderr)


def run_strips(header, parts, folder, temperatures=TEMPERATURES, nominal=False):
    """Give every strip of R1A, R1B, R0 and the output string its value over temperature."""
    lines, probes = [], []
    for network in NETWORK_NODES:
        probed, network_probes = with_probes(parts[network], network)
        lines += probed
        probes += [(network, *probe) for probe in network_probes]
    lines += ['va a 0 dc 0.6', 'vb b 0 dc 0.6', 'vs5 s5 0 dc 0.55', 'vout out_1v0 0 dc 1.0']

    control = []
    for temperature in temperatures:
        control += [f'option temp={temperature}', 'op']
        for network, source, device, plus, nodes in probes:
            control.append(f'echo "strip {temperature} $&v({plus}) $&v({nodes[1]}) $&i({source})"')
        control.append('destroy all')
    output = ngspice.run(block_deck(header, 'strip block', lines, '\n'.join(control), nominal), folder, 'block_strips')
    values = echoed(output, 'strip', len(probes) * len(temperatures))

    rows = []
    for index, (temperature, plus_volts, minus_volts, current) in enumerate(values):
        network, source, device, plus, nodes = probes[index % len(probes)]
        kind = 'generic' if 'generic' in device.model else 'high'
        # The probe's current runs from its minus node into the strip
        rows.append([network, device.name, plus, nodes[1], kind, device.width, device.length, temperature,
                     (minus_volts - plus_volts) / current])
    write_table(folder / 'block_strips.txt',
                'network device plus minus kind width_um length_um temperature_c resistance_ohm', rows)
    print(f'model: strip block, {len(probes)} strips', file=sys.stderr)


def run_trim(header, cells, parts, corner, folder, vdd, temperatures=TEMPERATURES, codes=range(32), nominal=False):
    """Measure R0 with its trim switches at each code over temperature."""
    trim = cells['bandgap_trim']
    lines = [device.line() for device in parts['r0']]
    switches = lift(trim, ported(trim, ['vss', 's0', 's1', 's2', 's3', 's4', 's5', 't0', 't1', 't2', 't3', 't4']),
                    'trim_')
    lines += [device.line() for device in switches]
    lines += ['vb b 0 dc 0.6', 'vs5 s5 0 dc 0.55'] + [f'vt{bit} t{bit} 0 dc 0' for bit in range(5)]
    control = []
    for temperature in temperatures:
        v_b = corner.vbe(1, 1e-6, temperature)
        drop = model.delta_vbe(corner, temperature, 1e-6)
        control += [f'option temp={temperature}', f'alter vb dc={v_b:.6f}', f'alter vs5 dc={v_b - drop:.6f}']
        for code in codes:
            control += [f'alter vt{bit} dc={vdd if code >> bit & 1 else 0}' for bit in range(5)]
            control += ['op', f'echo "r0 {code} {temperature} $&v(b) $&v(s5) $&i(vs5)"', 'destroy all']
    output = ngspice.run(block_deck(header, 'trim block', lines, '\n'.join(control), nominal), folder, 'block_trim')
    rows = [[int(code), temperature, (v_b - v_s5) / current]
            for code, temperature, v_b, v_s5, current in echoed(output, 'r0', len(codes) * len(temperatures))]
    write_table(folder / 'block_trim.txt', 'code temperature_c r0_ohm', rows)
    print(f'model: trim block, codes {min(codes)} to {max(codes)}', file=sys.stderr)


def loop_lines(cells, parts, vdd, amplifier_free=True):
    """Return the mirror, the amplifier and the start-up at the top level, with probes.

    Without amplifier_free, a source holds the amplifier's output, which
    otherwise swings from rail to rail while the mirror gate is swept.
    """
    amp_cell, start_cell = cells['bandgap_amp'], cells['bandgap_startup']
    amp = lift(amp_cell, ported(amp_cell, ['vdd', 'vss', 'tap_b', 'tap_a', 'amp_out', 'bias']), 'amp_')
    startup = lift(start_cell, ported(start_cell, ['vdd', 'vss', 'gate', 'sense', 'tap_a']), 'su_')
    mirror, mirror_probes = with_probes(parts['mirror'], 'pm')
    amp, amp_probes = with_probes(amp, 'pa')
    lines = mirror + amp + [device.line() for device in startup] + [
        f'vvdd vdd 0 dc {vdd}', 'vgate gate 0 dc 0 ac 0', 'va a 0 dc 0.6', 'vb b 0 dc 0.6', 'vout out_1v0 0 dc 1.0',
        'vta tap_a 0 dc 0.3', 'vd tap_b tap_a dc 0 ac 0',
        'ha sense_a 0 va 1', 'hb sense_b 0 vb 1', 'hout sense_out 0 vout 1']
    if not amplifier_free:
        lines.append(f'vamp amp_out 0 dc {vdd / 2}')
    return lines, mirror_probes, amp_probes


def bias_lines(point, corner):
    """Return alter lines that put the drains and taps at the loop's point."""
    k_a = corner.networks(point.temperature)['r1a'][1]
    return [f'alter va dc={point.v_a:.6f}', f'alter vb dc={point.v_b:.6f}',
            f'alter vout dc={point.vref_1v0:.6f}', f'alter vta dc={k_a * point.v_a:.6f}']


def run_mirror(header, cells, parts, corner, folder, vdd):
    """Sweep the mirror gate with the drains at the loop's voltages."""
    lines, _, _ = loop_lines(cells, parts, vdd, amplifier_free=False)
    control = ['set wr_singlescale']
    for temperature in LOOP_TEMPERATURES:
        point = model.solve(corner, temperature, DEFAULT_CODE)
        control += [f'option temp={temperature}'] + bias_lines(point, corner)
        # Sweep down from the legs' off state, which converges without stepping
        control += [f'dc vgate {vdd - 0.15:.3f} {vdd - 1.3:.3f} -0.004',
                    f'wrdata mirror_{temperature}.txt i(va) i(vb) i(vout)', 'destroy all']
    ngspice.run(block_deck(header, 'mirror block', lines, '\n'.join(control)), folder, 'block_mirror')

    # Keep the part of the sweep where leg A conducts
    rows = []
    for temperature in LOOP_TEMPERATURES:
        for gate, leg_a, leg_b, leg_out in read_columns(folder / f'mirror_{temperature}.txt', 4):
            if leg_a > 0.1e-6:
                rows.append([float(temperature), gate, leg_a, leg_b, leg_out])
    write_table(folder / 'block_mirror.txt', 'temperature_c gate_v leg_a_a leg_b_a leg_out_a', rows)
    print('model: mirror block', file=sys.stderr)


def run_amplifier(header, cells, parts, corner, folder, vdd):
    """Find the amplifier's input offset where its output sits at the loop's gate voltage."""
    lines, _, _ = loop_lines(cells, parts, vdd)
    control = ['set wr_singlescale']
    gates = {}
    for temperature in LOOP_TEMPERATURES:
        point = model.solve(corner, temperature, DEFAULT_CODE)
        gates[temperature] = point.gate
        control += [f'option temp={temperature}', f'alter vgate dc={point.gate:.6f}'] + bias_lines(point, corner)

        # Sweep down, which converges without stepping where the upward sweep needs it
        control += ['dc vd 1.5m -1.5m -5u', f'wrdata amp_{temperature}.txt v(amp_out)', 'destroy all']
    ngspice.run(block_deck(header, 'amplifier block', lines, '\n'.join(control)), folder, 'block_amp')

    table = []
    for temperature in LOOP_TEMPERATURES:
        inputs, outputs = read_columns(folder / f'amp_{temperature}.txt', 2).T
        gate = gates[temperature]
        crossings = np.nonzero(np.diff(np.sign(outputs - gate)))[0]
        if len(crossings) != 1:
            raise ngspice.SimulationError(f'amplifier block: output crosses the gate voltage {len(crossings)} times '
                                          f'at {temperature} C')
        index = crossings[0]
        slope = (outputs[index + 1] - outputs[index]) / (inputs[index + 1] - inputs[index])
        offset = inputs[index] + (gate - outputs[index]) / slope
        table.append([float(temperature), offset, slope])
    write_table(folder / 'block_amp.txt', 'temperature_c offset_v gain_v_per_v', table)
    print(f'model: amplifier block, offset at 27 C {dict((row[0], row[1]) for row in table)[27.0] * 1e6:.1f} uV',
          file=sys.stderr)


# Mismatch and noise at the corner's temperature

def kit_coefficients(header):
    """Read the kit's mismatch switches from the model files the header includes."""
    coefficients = {}
    for path in included(header):
        if path.endswith('models_global.spice'):
            text = Path(path).read_text()
            for name, value in re.findall(r'^\+\s*(sw_mm_\w+)\s*=\s*([-+.\deE]+)', text, re.MULTILINE):
                coefficients[name] = float(value)
    for name in ('sw_mm_sky130_fd_pr__res_generic_po', 'sw_mm_sky130_fd_pr__res_high_po'):
        if name not in coefficients:
            raise NetlistError(f'kit coefficient {name} not found through {header}')
    return coefficients


def vth_sigma(coefficients, device):
    key = f'sw_mm_vth0_{netlist.KIT}{device.model}'
    if key not in coefficients:
        return None
    return coefficients[key] / np.sqrt(device.number('w') * device.number('l'))


def strip_sigma(coefficients, kind, width, length):
    kind = 'generic_po' if 'generic' in kind else 'high_po'
    return coefficients[f'sw_mm_sky130_fd_pr__res_{kind}'] / np.sqrt(width * length)


def run_small_signal(header, cells, parts, corner, folder, vdd, temperature):
    """Transfer from each device's mismatch to the loop, and the blocks' noise at 1 kHz."""
    lines, mirror_probes, amp_probes = loop_lines(cells, parts, vdd)
    point = model.solve(corner, temperature, DEFAULT_CODE)
    offset = corner.offset(temperature)
    control = [f'option temp={temperature}', f'alter vgate dc={point.gate:.6f}', f'alter vd dc={offset:.7e}']
    control += bias_lines(point, corner)
    control += ['op', 'echo "op $&v(amp_out) $&i(va)"', 'destroy all',
                'tf v(amp_out) vd', 'echo "gain $&transfer_function"', 'destroy all']
    for source, *_ in mirror_probes + amp_probes:
        for output in ('v(amp_out)', 'i(va)', 'i(vb)', 'i(vout)'):
            control += [f'tf {output} {source}', f'echo "tf {source} {output} $&transfer_function"', 'destroy all']

    # Noise of the amplifier at its input and of each leg's current
    control += ['alter vd ac=1', 'noise v(amp_out) vd dec 1 1k 1k', 'setplot noise1',
                'echo "noise amplifier $&inoise_spectrum"', 'destroy all', 'alter vd ac=0', 'alter vgate ac=1']
    for leg in ('a', 'b', 'out'):
        control += [f'noise v(sense_{leg}) vgate dec 1 1k 1k', 'setplot noise1',
                    f'echo "noise leg_{leg} $&onoise_spectrum"', 'destroy all']

    # Voltage across each probed strip, to scale its mismatch
    control += ['op']
    for source, device, original, nodes in mirror_probes + amp_probes:
        if 'res_' in device.model:
            control.append(f'echo "strip {source} $&v({original}) $&v({nodes[1]})"')
    output = ngspice.run(block_deck(header, 'small-signal block', lines, '\n'.join(control)),
                         folder, 'block_small_signal')

    gain = echoed(output, 'gain', 1)[0][0]
    transfers = {}
    for line in output.splitlines():
        if line.startswith('tf '):
            _, source, output_name, value = line.split()
            transfers[(source, output_name)] = float(value)
    strip_volts = {}
    for line in output.splitlines():
        if line.startswith('strip '):
            _, source, plus, minus = line.split()
            strip_volts[source] = float(plus) - float(minus)
    noise = {}
    for line in output.splitlines():
        if line.startswith('noise '):
            _, name, value = line.split()
            noise[name] = float(value)
    if len(noise) != 4:
        raise ngspice.SimulationError(f'small-signal block: {len(noise)} noise figures, 4 expected')

    # One sigma of each device as changes of the model's terms
    coefficients = kit_coefficients(header)
    rows = []
    skipped = []
    for source, device, original, nodes in mirror_probes + amp_probes:
        if 'fet' in device.model:
            sigma = vth_sigma(coefficients, device)
            if sigma is None:
                skipped.append(f'{device.name} ({device.model})')
                continue
            volts = sigma
        else:
            volts = strip_volts[source] * strip_sigma(coefficients, device.model, device.width, device.length)
        try:
            values = [transfers[(source, output)] * volts for output in ('v(amp_out)', 'i(va)', 'i(vb)', 'i(vout)')]
        except KeyError:
            raise ngspice.SimulationError(f'small-signal block: no transfer for {source}') from None
        rows.append([device.name, values[0] / gain,
                     values[1] / point.current_a, values[2] / point.current_a, values[3] / point.current_a])
    write_table(folder / 'block_mismatch.txt', 'device offset_v leg_a_rel leg_b_rel leg_out_rel', rows)
    write_table(folder / 'block_noise.txt', 'source density', [[name, value] for name, value in noise.items()])
    if skipped:
        print(f'model: the kit gives no threshold mismatch for {", ".join(skipped)}, left out of the spread',
              file=sys.stderr)
    return coefficients


def mismatch_sources(corner, folder, coefficients, kit, units, code, temperature):
    """Return one sigma of every source as model Errors.

    units holds the unit counts of Q1 and Q2. Each side's pnp error is the
    mean of its units' independent draws.
    """
    sources = {}

    # Mirror and amplifier devices
    for name, offset, leg_a, leg_b, leg_out in model.read_rows(folder / 'block_mismatch.txt', [str] + [float] * 4):
        sources[name] = Errors(offset=offset, leg_b=leg_b - leg_a, leg_out=leg_out - leg_a)

    # Each strip of the four networks
    for name, strip in corner.strips.items():
        sigma = strip_sigma(coefficients, strip.kind, strip.width, strip.length)
        sources[name] = Errors(**model.strip_terms(corner, temperature, {name: sigma}, code))

    # Add every drawn term of Q1's units and of the Q2 units
    for side, count in zip(('q1', 'q2'), units):
        for term in model.PNP_TERMS:
            sources[f'{side}_{term}'] = Errors(**{f'{term}_{side}': kit.sigma[kit.drawn[term]] / np.sqrt(count)})
    return sources


def shared_draw_sources(kit, units):
    """Return the pnps' sources with one draw for all the terms that name it, as the model file reads."""
    sources = {}
    for side, count in zip(('q1', 'q2'), units):
        for draw in ('mm_is', 'mm_bf'):
            sigma = kit.sigma[draw] / np.sqrt(count)
            sources[f'{side}_{draw}'] = Errors(**{f'{term}_{side}': sigma for term in model.PNP_TERMS
                                                  if kit.drawn[term] == draw})
    return sources


def pnp_terms(corner, kit, units, folder):
    """Print one unit's one-sigma change of V_BE from each kit draw, and check the analytic form.

    A unit's draws are independent, so the terms of one draw add in power.
    The analytic form of the IS and XTI terms is -n V_T and -XTI V_T
    ln(T / TREF) per unit of draw, with the card's NF as n. It leaves out
    the non-ideal base current, which takes its own share of the forced
    emitter current, so the two differ by a few percent of V_T.
    """
    rows, worst = [], 0.0
    for check in CHECK_TEMPERATURES:
        point = model.solve(corner, check, DEFAULT_CODE)
        thermal = model.thermal_voltage(check)
        for column, side, current in ((1, 'q1', point.current_q1), (2, 'q2', point.current_q2)):
            count = units[column - 1]
            per_draw = {term: corner.drawn(column, current, check, Errors(**{f'{term}_{side}': 1.0}))
                        for term in model.PNP_TERMS}
            per_unit = {term: value * kit.sigma[kit.drawn[term]] / count for term, value in per_draw.items()}
            rows.append([side, float(check)] + [per_unit[term] * 1e6 for term in model.PNP_TERMS])
            for name, draw in (('is', 'mm_is'), ('beta', 'mm_bf')):
                power = sum(value ** 2 for term, value in per_unit.items() if kit.drawn[term] == draw)
                print(f'{side}_unit_{name}_{label(check)}_uv = {np.sqrt(power) * 1e6:.5f}')

            analytic = {'is': -kit.emission * thermal,
                        'xti': -kit.xti * thermal * np.log((check + model.KELVIN) / (kit.tref + model.KELVIN))}
            for term, value in analytic.items():
                worst = max(worst, abs(per_draw[term] - value) / thermal)
            print(f'model: {side} at {check:4d} C per unit of draw, IS term {per_draw["is"] * 1e3:.3f} mV '
                  f'(analytic {analytic["is"] * 1e3:.3f}), XTI term {per_draw["xti"] * 1e3:.3f} mV '
                  f'(analytic {analytic["xti"] * 1e3:.3f}), BF {per_draw["bf"] * 1e3:.3f}, '
                  f'ISE {per_draw["ise"] * 1e3:.3f}, VAF {per_draw["vaf"] * 1e3:.3f} mV', file=sys.stderr)
    write_table(folder / 'pnp_terms.txt', 'side temperature_c ' + ' '.join(f'{term}_uv' for term in model.PNP_TERMS)
                + ' (one unit, one sigma)', rows)
    print(f'model: IS and XTI terms against their analytic form, largest difference {worst * 100:.2f} % of V_T',
          file=sys.stderr)


def label(temperature):
    return f'm{-temperature:g}' if temperature < 0 else f'{temperature:g}'


def run_pnp_noise(header, parts, corner, folder, temperature):
    """Noise of Q1's and the Q2 units' V_BE at the loop's currents, at 1 kHz."""
    point = model.solve(corner, temperature, DEFAULT_CODE)
    lines = [device.line() for device in parts['q1'] + parts['q2']]
    lines += [f'iq1 0 a dc {point.current_q1:.6e} ac 0', f'iq2 0 s5 dc {point.current_q2:.6e} ac 0']
    control = [f'option temp={temperature}', 'alter iq1 ac=1', 'noise v(a) iq1 dec 1 1k 1k', 'setplot noise1',
               'echo "noise q1 $&onoise_spectrum"', 'destroy all', 'alter iq1 ac=0', 'alter iq2 ac=1',
               'noise v(s5) iq2 dec 1 1k 1k', 'setplot noise1', 'echo "noise q2 $&onoise_spectrum"']
    output = ngspice.run(block_deck(header, 'pnp noise block', lines, '\n'.join(control)),
                         folder, 'block_pnp_noise')
    rows = [[name, float(value)] for name, value in re.findall(r'^noise (q[12]) (\S+)$', output, re.MULTILINE)]
    if len(rows) != 2:
        raise ngspice.SimulationError(f'pnp noise block: {len(rows)} figures, 2 expected')
    with (folder / 'block_noise.txt').open('a') as handle:
        handle.write(''.join(f'{name} {value:.10g}\n' for name, value in rows))


def noise_sources(corner, folder, code, temperature):
    """Return every noise source at 1 kHz as model Errors per sqrt(Hz)."""
    noise = {name: value for name, value in model.read_rows(folder / 'block_noise.txt', [str, float])}
    point = model.solve(corner, temperature, code)
    sources = {
        'amplifier': Errors(offset=noise['amplifier']),
        'leg_a': Errors(leg_b=-noise['leg_a'] / point.current_a, leg_out=-noise['leg_a'] / point.current_a),
        'leg_b': Errors(leg_b=noise['leg_b'] / point.current_a),
        'leg_out': Errors(leg_out=noise['leg_out'] / (point.ratio_out * point.current_a)),
        'q1': Errors(vbe_q1=noise['q1']),
        'q2': Errors(vbe_q2=noise['q2']),
    }
    for name, relative in model.strip_noise(corner, point, temperature).items():
        sources[name] = Errors(**model.strip_terms(corner, temperature, {name: relative}, code))
    return sources


# Transistor circuit

def transistor_points(header, netlist, folder):
    """Start the whole reference up at each check temperature, both ranges."""
    points = {}
    for range_select in (0, 1):
        values = ngspice.start_up(header, netlist, folder, f'transistors_range{range_select}',
                                  range_select, DEFAULT_CODE, CHECK_TEMPERATURES)
        for (temperature, vref), (_, following) in zip(values, values[1:]):
            if vref == following:
                raise ngspice.SimulationError(f'range {range_select}: vref repeats {vref} V after {temperature} C')
        for temperature, vref in values:
            points[(range_select, temperature)] = vref
    return points


def main():
    header, netlist_path, folder = ngspice.signoff_paths()
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    temperature = float(os.environ.get('SIGNOFF_TEMP', '27'))
    cells = {name: plain(cell) for name, cell in netlist.read_cells(netlist_path).items()}
    for name in ('bandgap_core', 'bandgap_amp', 'bandgap_startup', 'bandgap_trim'):
        if name not in cells:
            raise NetlistError(f'{netlist_path} holds no {name}')
    parts = split_core(cells['bandgap_core'])
    units = (len(parts['q1']), len(parts['q2']))
    kit = KitPnp(header)
    print(f'model: the kit draws no mismatch for the pnp terms {", ".join(kit.undrawn)}; they are left out',
          file=sys.stderr)

    # Block runs, each at the loop's point from the ones before
    run_pnps(header, parts, folder)
    run_pnp_draws(header, parts, folder, kit)
    run_strips(header, parts, folder)
    corner = model.Corner(folder, amplifier=False, mirror=False, trim=False)
    run_trim(header, cells, parts, corner, folder, vdd)
    corner = model.Corner(folder, amplifier=False, mirror=False)
    run_mirror(header, cells, parts, corner, folder, vdd)
    corner = model.Corner(folder, amplifier=False)
    run_amplifier(header, cells, parts, corner, folder, vdd)
    corner = model.Corner(folder)
    coefficients = run_small_signal(header, cells, parts, corner, folder, vdd, temperature)
    run_pnp_noise(header, parts, corner, folder, temperature)

    # Untrimmed output, model against transistors
    transistors = transistor_points(header, netlist_path, folder)
    worst = 0.0
    for check in CHECK_TEMPERATURES:
        point = model.solve(corner, check, DEFAULT_CODE)
        for range_select, predicted in ((0, point.vref_1v0), (1, point.vref_0v6)):
            measured = transistors[(range_select, check)]
            error = (predicted - measured) * 1000
            worst = max(worst, abs(error))
            print(f'model: range {range_select} at {check:4d} C model {predicted * 1000:9.3f} mV '
                  f'transistors {measured * 1000:9.3f} mV error {error:+.3f} mV', file=sys.stderr)
    low, high = ngspice.vref_window(0, DEFAULT_CODE, ngspice.mismatch_sample())
    window = low <= transistors[(0, 27)] <= high

    # Terms and predictions
    at_corner = model.solve(corner, temperature, DEFAULT_CODE)
    excess = (model.delta_vbe(corner, 27, at_corner.current_q1)
              - model.thermal_voltage(27) * np.log(units[1] / units[0])) * 1000
    lsb = (model.solve(corner, 27, DEFAULT_CODE + 1).vref_1v0 - model.solve(corner, 27, DEFAULT_CODE).vref_1v0) * 1000
    code = model.trim(corner)
    tc_1v0, tc_0v6 = model.drift(corner, code)
    sources = mismatch_sources(corner, folder, coefficients, kit, units, DEFAULT_CODE, 27)
    parts_sigma, sigma, slopes = model.split_spread(corner, sources, DEFAULT_CODE, whole=PNP_SOURCES)
    density_1v0, density_0v6 = model.noise_density(corner, temperature, DEFAULT_CODE,
                                                   noise_sources(corner, folder, DEFAULT_CODE, temperature))

    print(f'error_mv = {worst if window else FAILING_MV:.4f}')
    print(f'delta_vbe_excess_mv = {excess:.4f}')
    print(f'offset_uv = {corner.offset(temperature) * 1e6:.3f}')
    print(f'ratio_out = {at_corner.ratio_out:.6f}')
    print(f'trim_step_mv = {lsb:.4f}')
    print(f'trim_code = {code}')
    print(f'tc_1v0_ppm = {tc_1v0:.4f}')
    print(f'tc_0v6_ppm = {tc_0v6:.4f}')
    print(f'sigma_1v0_mv = {sigma * 1000:.4f}')
    for name, value, slope in zip(('flat', 'ctat', 'ptat', 'pnp'), parts_sigma, slopes):
        print(f'sigma_{name}_mv = {value * 1000:.4f}')
        print(f'slope_{name}_ppm = {slope:.4f}')
    print(f'slope_trimmed_ppm = {np.sqrt(np.sum(slopes ** 2)):.4f}')

    # Draw every source for the slope at 27 C before trim and the drift after trim
    pnp_terms(corner, kit, units, folder)
    nominal = [model.solve(corner, check, DEFAULT_CODE).vref_1v0 for check in model.SLOPE_TEMPERATURES]
    every = model.mismatch_slopes(corner, sources, DEFAULT_CODE)
    print(f'slope_27_ppm = {model.slope_ppm(model.SLOPE_TEMPERATURES, nominal):.4f}')
    print(f'slope_27_mean_ppm = {every.mean():.4f}')
    print(f'slope_27_sigma_ppm = {every.std(ddof=1):.4f}')
    is_terms = [name for name in PNP_SOURCES if kit.drawn[name.split('_')[1]] == 'mm_is']
    beta_terms = [name for name in PNP_SOURCES if name not in is_terms]
    for share, names in (('pnp', PNP_SOURCES), ('pnp_is', is_terms), ('pnp_beta', beta_terms)):
        shared = model.mismatch_slopes(corner, sources, DEFAULT_CODE, only=names)
        print(f'slope_27_{share}_sigma_ppm = {shared.std(ddof=1):.4f}')

    # Repeat with one draw for the terms that name it, as the model file reads
    shared = model.mismatch_slopes(corner, shared_draw_sources(kit, units), DEFAULT_CODE)
    print(f'slope_27_pnp_one_draw_sigma_ppm = {shared.std(ddof=1):.4f}')
    drifts = model.mismatch_drift(corner, sources, DEFAULT_CODE)
    print(f'mismatch_drift_mean_ppm = {drifts.mean():.4f}')
    print(f'mismatch_drift_over_30_pct = {100 * np.mean(drifts > 30):.3f}')
    print(f'noise_1v0_uv = {density_1v0 * 1e6:.4f}')
    print(f'noise_0v6_uv = {density_0v6 * 1e6:.4f}')


if __name__ == '__main__':
    try:
        main()
    except (ngspice.SimulationError, model.BlockError, NetlistError, ValueError) as failure:
        sys.exit(f'model bench: {failure}')
