"""Netlist reader"""

import re
import shlex
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / 'build/xschem'
CELLS = ['bandgap_core', 'bandgap_amp', 'bandgap_startup', 'bandgap_trim', 'bandgap_range']
KIT = 'sky130_fd_pr__'

# pin order of each kit device, by model name without a fixed-width suffix
PINS = {
    'res_high_po': ['M', 'P', 'B'],
    'res_generic_po': ['M', 'P'],
    'pnp_05v5_W3p40L3p40': ['collector', 'base', 'emitter'],
    'cap_mim_m3_1': ['c0', 'c1'],
}
MOS_PINS = ['D', 'G', 'S', 'B']
FIXED_WIDTH = re.compile(r'_(\d+)p(\d+)$')
SCALE = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'f': 1e-15}
NUMBER = re.compile(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*', re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist line that the reader cannot take."""


def spice_number(text):
    """Read a SPICE number with its scale suffix (1.0506k, 20u, 3e-15)."""
    match = NUMBER.fullmatch(text.strip().strip("'"))
    if not match:
        raise NetlistError(f'not a number: {text!r}')
    return float(match[1]) * SCALE.get((match[2] or '').lower(), 1.0)


class Device:
    """One kit instance: name without the X prefix, model without the kit prefix."""

    def __init__(self, name, model, nodes, parameters):
        self.name = name
        self.model = model
        self.nodes = list(nodes)
        self.parameters = parameters
        base = FIXED_WIDTH.sub('', model)
        if 'fet' in model:
            order = MOS_PINS
        elif base in PINS:
            order = PINS[base]
        else:
            raise NetlistError(f'{name}: no pin order for {KIT}{model}')
        if len(order) != len(self.nodes):
            raise NetlistError(f'{name}: {len(self.nodes)} nodes for {KIT}{model}, which has {len(order)}')
        self.nets = dict(zip(order, self.nodes))

    def value(self, key):
        """Return a parameter as written, matching its name in any case."""
        for name, value in self.parameters.items():
            if name.lower() == key.lower():
                return value
        raise NetlistError(f'{self.name}: no parameter {key}')

    def number(self, key):
        return spice_number(self.value(key))

    @property
    def width(self):
        """Drawn width in um, from the parameter or from a fixed-width model name."""
        fixed = FIXED_WIDTH.search(self.model)
        if fixed and 'res_' in self.model:
            return float(f'{fixed[1]}.{fixed[2]}')
        return self.number('w')

    @property
    def length(self):
        return self.number('l')

    def line(self, name=None, nodes=None, model=None, extra=''):
        """Return the instance line, with its name, nodes or model replaced."""
        words = [f'X{self.name if name is None else name}', *(self.nodes if nodes is None else nodes),
                 f'{KIT}{self.model}' if model is None else model]
        for key, value in self.parameters.items():
            plain = re.fullmatch(r'[-+\w.]+', value)
            words.append(f'{key}={value}' if plain else f"{key}='{value}'")
        return ' '.join(words) + (f' {extra}' if extra else '')


class Cell:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = []
        self.capacitors = []

    def __iter__(self):
        return iter((self.ports, self.devices))


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith('+'):
            if not lines:
                raise NetlistError('continuation line before any line')
            lines[-1] += ' ' + line[1:]
        elif line.strip() and not line.lstrip().startswith('*'):
            lines.append(line)
    return lines


def read_cells(path):
    """Return every subcircuit of a netlist file as {name: Cell}.

    Kit devices may have named or positional parameters and nodes; wire
    capacitors are kept apart; any other element stops the reader.
    """
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f'{path} is missing')

    cells, cell = {}, None
    for number, line in enumerate(logical_lines(path.read_text()), start=1):
        words = shlex.split(line)
        keyword = words[0].lower()
        if keyword == '.subckt':
            cell = Cell(words[1], [word for word in words[2:] if '=' not in word])
        elif keyword == '.ends':
            if cell is None:
                raise NetlistError(f'{path}: .ends outside a subcircuit')
            cells[cell.name] = cell
            cell = None
        elif keyword.startswith('.'):
            if cell is not None:
                raise NetlistError(f'{path}: {words[0]} inside {cell.name}')
        elif cell is None:
            raise NetlistError(f'{path}: element {words[0]} outside a subcircuit')
        elif keyword[0] == 'x':
            cell.devices.append(parse_instance(words, path))
        elif keyword[0] == 'c' and len(words) == 4:
            cell.capacitors.append((words[0], words[1], words[2], spice_number(words[3])))
        else:
            raise NetlistError(f'{path}: cannot read {line[:80]!r} in {cell.name}')
    if cell is not None:
        raise NetlistError(f'{path}: {cell.name} has no .ends')
    return cells


def parse_instance(words, path):
    index = next((k for k, word in enumerate(words) if word.startswith(KIT)), None)
    if index is None:
        raise NetlistError(f'{path}: {words[0]} is no kit device')
    parameters = {}
    for word in words[index + 1:]:
        key, equals, value = word.partition('=')
        if not equals:
            raise NetlistError(f'{path}: {words[0]} has a parameter without a value: {word}')
        parameters[key] = value
    return Device(words[0][1:], words[index][len(KIT):], words[1:index], parameters)


def read(cell, folder=NETLISTS):
    """Return the ports and the devices of one cell netlisted by xschem, in netlist order."""
    path = Path(folder) / f'{cell}.spice'
    if not path.exists():
        raise FileNotFoundError(f'{path} is missing; run make netlists first')
    cells = read_cells(path)
    if cell not in cells:
        raise NetlistError(f'{path} holds no subcircuit {cell}')
    return tuple(cells[cell])
