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

TEMPERATURES = np.union1d(np.arange(-40, 126, 5), [27])
LOOP_TEMPERATURES = np.union1d(np.arange(-40, 126, 15), [27])
CHECK_TEMPERATURES = (-40, 27, 125)
DEFAULT_CODE = 16
FAILING_MV = 1e6
KEEP_APART = ('vss', 'vdd', 'a', 'b', 'out_1v0')
NETWORK_NODES = {'r1a': 'tap_a', 'r1b': 'tap_b', 'r0': 's0', 'string': 'out_0v6'}


class NetlistError(ValueError):
    """A netlist that the block runs cannot split."""


# Netlist reading

def read_subcircuits(path):
    """Return {name: (ports, device lines)} with continuation lines joined."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith('+') and joined:
            joined[-1] += ' ' + line[1:]
        else:
            joined.append(line)

    cells = {}
    name = None
    for line in joined:
        tokens = line.split()
        if not tokens or tokens[0].startswith('*'):
            continue
        keyword = tokens[0].lower()
        if keyword == '.subckt':
            name, body = tokens[1], []
            ports = [port for port in tokens[2:] if '=' not in port]
        elif keyword == '.ends':
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    return cells


def device(line):
    """Return (name, nodes, model, parameters) of one instance line."""
    tokens = line.split()
    for index, token in enumerate(tokens[1:], start=1):
        if token.startswith('sky130_fd_pr__'):
            return tokens[0], tokens[1:index], token, tokens[index + 1:]
    raise NetlistError(f'no kit device on line: {line[:80]}')


def parameter(parameters, key):
    for item in parameters:
        name, _, value = item.partition('=')
        if name.lower() == key:
            return float(value.strip("'").replace('k', 'e3'))
    raise NetlistError(f'no {key} in {" ".join(parameters)[:80]}')


def strip_size(model_name, parameters):
    """Return a poly strip's drawn width and length in um."""
    fixed = re.search(r'_(\d+)p(\d+)$', model_name)
    width = float(f'{fixed[1]}.{fixed[2]}') if fixed else parameter(parameters, 'w')
    return width, parameter(parameters, 'l')


def split_core(body):
    """Split the core into Q1, the Q2 units, its four resistor networks and the rest."""
    parts = defaultdict(list)
    resistors = []
    for line in body:
        if line[0] in 'cC':
            continue
        name, nodes, model_name, _ = device(line)
        if 'pnp' in model_name:
            if nodes[2] == 'a':
                parts['q1'].append(line)
            elif nodes[2] == 's5':
                parts['q2'].append(line)
        elif 'res_' in model_name:
            resistors.append((line, nodes[:2]))
        else:
            parts['mirror'].append(line)

    # Group strips through their inner nodes
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for _, ends in resistors:
        inner = [node for node in ends if node not in KEEP_APART]
        for node in inner[1:]:
            parent[root(node)] = root(inner[0])

    for line, ends in resistors:
        inner = [node for node in ends if node not in KEEP_APART]
        home = root(inner[0]) if inner else None
        for network, node in NETWORK_NODES.items():
            if home is not None and node in parent and home == root(node):
                parts[network].append(line)
                break
        else:
            parts['mirror'].append(line)

    if len(parts['q1']) != 1 or not parts['q2']:
        raise NetlistError(f"expected one Q1 and several Q2 units, found {len(parts['q1'])} and {len(parts['q2'])}")
    for network in NETWORK_NODES:
        if not parts[network]:
            raise NetlistError(f'no strips found for {network}')
    return parts


def lift(body, ports, mapping, prefix):
    """Return a subcircuit's lines at the top level, its nodes renamed."""
    lines = []
    for line in body:
        if line[0] in 'cC':
            continue
        name, nodes, model_name, parameters = device(line)
        renamed = [mapping[node] if node in mapping else f'{prefix}{node}' for node in nodes]
        lines.append(' '.join([f'X{prefix}{name[1:]}', *renamed, model_name, *parameters]))
    return lines


def with_probes(lines, prefix):
    """Put a zero-volt source at each MOS gate and at each strip's first end."""
    probed, probes = [], []
    for index, line in enumerate(lines):
        name, nodes, model_name, parameters = device(line)
        if 'fet' in model_name:
            position = 1
        elif 'res_' in model_name:
            position = 0
        else:
            probed.append(line)
            continue
        source = f'v{prefix}{index}'
        inner = f'{prefix}{index}_probe'
        nodes = list(nodes)
        original = nodes[position]
        nodes[position] = inner
        probed.append(' '.join([name, *nodes, model_name, *parameters]))
        probed.append(f'{source} {inner} {original} dc 0')
        probes.append((source, name, model_name, parameters, original, nodes))
    return probed, probes


# Deck running

def block_deck(header, netlist, title, lines, control):
    text = [f'* {title}', f'.include {header}']
    if netlist:
        text.append(f'.include {netlist}')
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


# Block runs

def run_pnps(header, parts, folder):
    """Sweep Q1 and the Q2 units at equal emitter currents over temperature."""
    lines = parts['q1'] + parts['q2'] + [
        'iq1 0 sense1 dc 1u', 'vsense1 sense1 a dc 0', 'fq2 0 s5 vsense1 1']
    control = ['set wr_singlescale']
    for temperature in TEMPERATURES:
        control += [f'option temp={temperature}', 'dc iq1 0.15u 3.9u 0.025u',
                    f'wrdata pnp_{temperature}.txt v(a) v(s5)', 'destroy all']
    ngspice.run(block_deck(header, None, 'pnp block', lines, '\n'.join(control)), folder, 'block_pnp')
    rows = []
    for temperature in TEMPERATURES:
        for current, v_a, v_s5 in read_columns(folder / f'pnp_{temperature}.txt', 3):
            rows.append([current, float(temperature), v_a, v_s5])
    write_table(folder / 'block_pnp.txt', 'emitter_current_a temperature_c vbe_q1_v vbe_q2_v', rows)
    print(f'model: pnp block, {len(parts["q2"])} Q2 units, {len(rows)} points', file=sys.stderr)


def run_strips(header, parts, folder):
    """Give every strip of R1A, R1B, R0 and the output string its value over temperature."""
    lines, probes = [], []
    for network in NETWORK_NODES:
        probed, network_probes = with_probes(parts[network], network)
        lines += probed
        probes += [(network, *probe) for probe in network_probes]
    lines += ['va a 0 dc 0.6', 'vb b 0 dc 0.6', 'vs5 s5 0 dc 0.55', 'vout out_1v0 0 dc 1.0']

    control = []
    for temperature in TEMPERATURES:
        control += [f'option temp={temperature}', 'op']
        for network, source, name, model_name, parameters, plus, nodes in probes:
            control.append(f'echo "strip {temperature} $&v({plus}) $&v({nodes[1]}) $&i({source})"')
        control.append('destroy all')
    output = ngspice.run(block_deck(header, None, 'strip block', lines, '\n'.join(control)), folder, 'block_strips')
    values = echoed(output, 'strip', len(probes) * len(TEMPERATURES))

    rows = []
    for index, (temperature, plus_volts, minus_volts, current) in enumerate(values):
        network, source, name, model_name, parameters, plus, nodes = probes[index % len(probes)]
        width, length = strip_size(model_name, parameters)
        kind = 'generic' if 'generic' in model_name else 'high'
        # The probe's current runs from its minus node into the strip
        rows.append([network, name, plus, nodes[1], kind, width, length, temperature,
                     (minus_volts - plus_volts) / current])
    write_table(folder / 'block_strips.txt',
                'network device plus minus kind width_um length_um temperature_c resistance_ohm', rows)
    print(f'model: strip block, {len(probes)} strips', file=sys.stderr)


def run_trim(header, cells, parts, corner, folder, vdd):
    """Measure R0 with its trim switches at every code over temperature."""
    ports, body = cells['bandgap_trim']
    lines = parts['r0'] + lift(body, ports, dict(zip(ports, ['vss', 's0', 's1', 's2', 's3', 's4', 's5',
                                                                't0', 't1', 't2', 't3', 't4'])), 'trim_')
    lines += ['vb b 0 dc 0.6', 'vs5 s5 0 dc 0.55'] + [f'vt{bit} t{bit} 0 dc 0' for bit in range(5)]
    control = []
    for temperature in TEMPERATURES:
        v_b = corner.vbe(1, 1e-6, temperature)
        drop = model.delta_vbe(corner, temperature, 1e-6)
        control += [f'option temp={temperature}', f'alter vb dc={v_b:.6f}', f'alter vs5 dc={v_b - drop:.6f}']
        for code in range(32):
            control += [f'alter vt{bit} dc={vdd if code >> bit & 1 else 0}' for bit in range(5)]
            control += ['op', f'echo "r0 {code} {temperature} $&v(b) $&v(s5) $&i(vs5)"', 'destroy all']
    output = ngspice.run(block_deck(header, None, 'trim block', lines, '\n'.join(control)), folder, 'block_trim')
    rows = [[int(code), temperature, (v_b - v_s5) / current]
            for code, temperature, v_b, v_s5, current in echoed(output, 'r0', 32 * len(TEMPERATURES))]
    write_table(folder / 'block_trim.txt', 'code temperature_c r0_ohm', rows)
    print('model: trim block, 32 codes', file=sys.stderr)


def loop_lines(cells, parts, vdd, amplifier_free=True):
    """Return the mirror, the amplifier and the start-up at the top level, with probes.

    Without amplifier_free, a source holds the amplifier's output, which
    otherwise swings from rail to rail while the mirror gate is swept.
    """
    amp_ports, amp_body = cells['bandgap_amp']
    amp = lift(amp_body, amp_ports, dict(zip(amp_ports, ['vdd', 'vss', 'tap_b', 'tap_a', 'amp_out', 'bias'])), 'amp_')
    start_ports, start_body = cells['bandgap_startup']
    startup = lift(start_body, start_ports, dict(zip(start_ports, ['vdd', 'vss', 'gate', 'sense', 'tap_a'])), 'su_')
    mirror, mirror_probes = with_probes(parts['mirror'], 'pm')
    amp, amp_probes = with_probes(amp, 'pa')
    lines = mirror + amp + startup + [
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
    ngspice.run(block_deck(header, None, 'mirror block', lines, '\n'.join(control)), folder, 'block_mirror')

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
    ngspice.run(block_deck(header, None, 'amplifier block', lines, '\n'.join(control)), folder, 'block_amp')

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
    """Read the kit's mismatch coefficients from the model files the header includes."""
    coefficients = {}
    for path in re.findall(r'^\.include\s+(\S+)', Path(header).read_text(), re.MULTILINE):
        if path.endswith(('models_global.spice', 'models_bjt.spice')):
            text = Path(path).read_text()
            for name, value in re.findall(r'^\+\s*(sw_mm_\w+)\s*=\s*([-+.\deE]+)', text, re.MULTILINE):
                coefficients[name] = float(value)
            block = re.search(r'^\.subckt\s+sky130_fd_pr__pnp_05v5_W3p40L3p40(.*?)^\.ends', text,
                              re.MULTILINE | re.DOTALL)
            if block:
                for name, factor, switch in re.findall(r'(mm_bf|mm_is)\s*=\s*\{([\d.]+)\*(\w+)', block[1]):
                    coefficients[f'pnp_{name}'] = (float(factor), switch)
    for name in ('sw_mm_sky130_fd_pr__res_generic_po', 'sw_mm_sky130_fd_pr__res_high_po', 'pnp_mm_is'):
        if name not in coefficients:
            raise NetlistError(f'kit coefficient {name} not found through {header}')
    return coefficients


def vth_sigma(coefficients, model_name, parameters):
    key = 'sw_mm_vth0_' + model_name
    if key not in coefficients:
        return None
    width, length = parameter(parameters, 'w'), parameter(parameters, 'l')
    return coefficients[key] / np.sqrt(width * length)


def strip_sigma(coefficients, model_name, width, length):
    kind = 'generic_po' if 'generic' in model_name else 'high_po'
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
    for source, name, model_name, parameters, original, nodes in mirror_probes + amp_probes:
        if 'res_' in model_name:
            control.append(f'echo "strip {source} $&v({original}) $&v({nodes[1]})"')
    output = ngspice.run(block_deck(header, None, 'small-signal block', lines, '\n'.join(control)),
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
    for source, name, model_name, parameters, original, nodes in mirror_probes + amp_probes:
        if 'fet' in model_name:
            sigma = vth_sigma(coefficients, model_name, parameters)
            if sigma is None:
                skipped.append(name)
                continue
            volts = sigma
        else:
            width, length = strip_size(model_name, parameters)
            volts = strip_volts[source] * strip_sigma(coefficients, model_name, width, length)
        try:
            values = [transfers[(source, output)] * volts for output in ('v(amp_out)', 'i(va)', 'i(vb)', 'i(vout)')]
        except KeyError:
            raise ngspice.SimulationError(f'small-signal block: no transfer for {source}') from None
        rows.append([name if source.startswith('pm') else f'amp.{name}', values[0] / gain,
                     values[1] / point.current_a, values[2] / point.current_a, values[3] / point.current_a])
    write_table(folder / 'block_mismatch.txt', 'device offset_v leg_a_rel leg_b_rel leg_out_rel', rows)
    write_table(folder / 'block_noise.txt', 'source density', [[name, value] for name, value in noise.items()])
    if skipped:
        print(f'model: no kit coefficient for {", ".join(skipped)}, left out of the spread', file=sys.stderr)
    return coefficients


def mismatch_sources(corner, folder, coefficients, code, temperature):
    """Return one sigma of every source as model Errors."""
    sources = {}

    # Mirror and amplifier devices
    for name, offset, leg_a, leg_b, leg_out in model.read_rows(folder / 'block_mismatch.txt', [str] + [float] * 4):
        sources[name] = Errors(offset=offset, leg_b=leg_b - leg_a, leg_out=leg_out - leg_a)

    # Each strip of the four networks
    for name, strip in corner.strips.items():
        sigma = strip_sigma(coefficients, strip.kind if strip.kind == 'generic' else 'high_po',
                            strip.width, strip.length)
        terms = model.strip_terms(corner, temperature, {name: sigma}, code)
        sources[name] = Errors(**terms)

    # Saturation current of Q1 against the Q2 units
    factor, switch = coefficients['pnp_mm_is']
    sigma = factor * coefficients[switch]
    units = corner.q2_units
    volts = model.thermal_voltage(temperature) * sigma
    sources['q1'] = Errors(vbe_q1=volts)
    sources['q2'] = Errors(vbe_q2=volts / np.sqrt(units))
    return sources


def run_pnp_noise(header, parts, corner, folder, temperature):
    """Noise of Q1's and the Q2 units' V_BE at the loop's currents, at 1 kHz."""
    point = model.solve(corner, temperature, DEFAULT_CODE)
    lines = parts['q1'] + parts['q2'] + [f'iq1 0 a dc {point.current_q1:.6e} ac 0',
                                         f'iq2 0 s5 dc {point.current_q2:.6e} ac 0']
    control = [f'option temp={temperature}', 'alter iq1 ac=1', 'noise v(a) iq1 dec 1 1k 1k', 'setplot noise1',
               'echo "noise q1 $&onoise_spectrum"', 'destroy all', 'alter iq1 ac=0', 'alter iq2 ac=1',
               'noise v(s5) iq2 dec 1 1k 1k', 'setplot noise1', 'echo "noise q2 $&onoise_spectrum"']
    output = ngspice.run(block_deck(header, None, 'pnp noise block', lines, '\n'.join(control)),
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
    header, netlist, folder = ngspice.signoff_paths()
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    temperature = float(os.environ.get('SIGNOFF_TEMP', '27'))
    cells = read_subcircuits(netlist)
    if 'bandgap_core' not in cells:
        raise NetlistError(f'{netlist} holds no bandgap_core')
    parts = split_core(cells['bandgap_core'][1])

    # Block runs, each at the loop's point from the ones before
    run_pnps(header, parts, folder)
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
    corner.q2_units = len(parts['q2'])

    # Untrimmed output, model against transistors
    transistors = transistor_points(header, netlist, folder)
    worst = 0.0
    for check in CHECK_TEMPERATURES:
        point = model.solve(corner, check, DEFAULT_CODE)
        for range_select, predicted in ((0, point.vref_1v0), (1, point.vref_0v6)):
            measured = transistors[(range_select, check)]
            error = (predicted - measured) * 1000
            worst = max(worst, abs(error))
            print(f'model: range {range_select} at {check:4d} C model {predicted * 1000:9.3f} mV '
                  f'transistors {measured * 1000:9.3f} mV error {error:+.3f} mV', file=sys.stderr)
    window = abs(transistors[(0, 27)] - 1.0) < 0.03 + 0.075 * (os.environ.get('SIGNOFF_SAMPLE', '0') not in ('', '0'))

    # Terms and predictions
    at_corner = model.solve(corner, temperature, DEFAULT_CODE)
    excess = (model.delta_vbe(corner, 27, at_corner.current_q1)
              - model.thermal_voltage(27) * np.log(model.Q2_UNITS)) * 1000
    lsb = (model.solve(corner, 27, DEFAULT_CODE + 1).vref_1v0 - model.solve(corner, 27, DEFAULT_CODE).vref_1v0) * 1000
    code = model.trim(corner)
    tc_1v0, tc_0v6 = model.drift(corner, code)
    sources = mismatch_sources(corner, folder, coefficients, DEFAULT_CODE, 27)
    parts_sigma, sigma, slopes = model.split_spread(corner, sources, DEFAULT_CODE)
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
    for name, value, slope in zip(('flat', 'ctat', 'ptat'), parts_sigma, slopes):
        print(f'sigma_{name}_mv = {value * 1000:.4f}')
        print(f'slope_{name}_ppm = {slope:.4f}')
    print(f'slope_ppm = {np.sqrt(np.sum(slopes ** 2)):.4f}')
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
