"""xschem netlist reader"""

import shlex
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / 'build/xschem'
CELLS = ['bandgap_core', 'bandgap_amp', 'bandgap_startup', 'bandgap_trim', 'bandgap_range']

# pin order of each kit device as xschem netlists it
PINS = {
    'res_high_po': ['M', 'P', 'B'],
    'res_generic_po': ['M', 'P'],
    'pnp_05v5_W3p40L3p40': ['collector', 'base', 'emitter'],
    'cap_mim_m3_1': ['c0', 'c1'],
}
MOS_PINS = ['D', 'G', 'S', 'B']


class Device:
    def __init__(self, name, model, nets, parameters):
        self.name = name
        self.model = model
        self.nets = nets
        self.parameters = parameters

    def number(self, key):
        return float(self.parameters.get(key, self.parameters.get(key.lower())))


def read(cell, folder=NETLISTS):
    """Return the ports and the devices of one cell, in netlist order, named without the X prefix."""
    path = Path(folder) / f'{cell}.spice'
    if not path.exists():
        raise FileNotFoundError(f'{path} is missing; run make netlists first')

    # Join continuation lines, because xschem wraps long instance lines
    text = path.read_text().replace('\n+', ' ')
    ports, devices = None, []
    for line in text.splitlines():
        words = shlex.split(line)
        if not words:
            continue
        if words[0].lower() == '.subckt':
            ports = words[2:]
        elif words[0][0] in 'Xx':
            index = next(k for k, word in enumerate(words) if word.startswith('sky130_fd_pr__'))
            model = words[index][len('sky130_fd_pr__'):]
            order = MOS_PINS if 'fet' in model else PINS[model]
            parameters = dict(word.split('=', 1) for word in words[index + 1:])
            devices.append(Device(words[0][1:], model, dict(zip(order, words[1:index])), parameters))
    return ports, devices
