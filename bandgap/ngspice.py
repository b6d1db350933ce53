"""ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Lines that void a run. A failed operating point falls back to a transient
# one without an error, so its note counts as a failure too.
FAILURE = re.compile(
    r'^(?:.*\berror\b.*|.*\bfatal\b.*|.*aborted.*|.*timestep too small.*|.*singular matrix.*'
    r'|.*stepping failed.*|.*transient op.*|.*no convergence.*|.* failed!?\s*$)',
    re.IGNORECASE | re.MULTILINE)

POINT = re.compile(r'^point\s+(\S+)\s*\n\s*vref_end\s*=\s*(\S+)\s*$', re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed something it should not have."""


def signoff_paths():
    """Return the header, netlist and run folder that signoff hands a command bench."""
    try:
        return (os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST'],
                Path(os.environ['SIGNOFF_DIR']))
    except KeyError as missing:
        raise SimulationError(f'{missing.args[0]} is not set; run this bench through signoff') from None


def pin_parameters(path=None):
    """Return the numeric .param values of the pin block, which holds the vref window."""
    path = Path(path or ROOT / 'benches/pins.inc')
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f'{path}: cannot read the pin block ({error.strerror})') from None
    values = {}
    for line in text.splitlines():
        if line.lower().startswith('.param'):
            for name, value in re.findall(r'(\w+)=([-+0-9.eE]+)(?=\s|$)', line):
                try:
                    values[name] = float(value)
                except ValueError:
                    raise SimulationError(f'{path}: .param {name}={value} is not a number') from None
    for name in ('default_code', 'window_corner', 'window_code', 'window_sample'):
        if name not in values:
            raise SimulationError(f'{path} has no .param {name}')
    return values


def vref_window(range_select, code, mismatch):
    """Return the (low, high) vref bounds in volts that the decks take from the pin block."""
    values = pin_parameters()
    target = 1.0 - 0.4 * range_select
    window = values['window_corner']
    if abs(code - values['default_code']) > 0.5:
        window += values['window_code']
    if mismatch:
        window += values['window_sample']
    return target * (1 - window), target * (1 + window)


def mismatch_sample(header=None):
    """Return True when the header that signoff hands the bench turns the kit's mismatch on."""
    # Read the same switch as the window of the decks
    path = Path(header or signoff_paths()[0])
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f'{path}: cannot read the header ({error.strerror})') from None
    switches = re.findall(r'^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$', text, re.IGNORECASE | re.MULTILINE)
    if not switches:
        raise SimulationError(f'{path} sets no MC_MM_SWITCH')
    try:
        return float(switches[-1]) > 0.5
    except ValueError:
        raise SimulationError(f'{path}: MC_MM_SWITCH is {switches[-1]!r}') from None


def deck(header, netlist, range_select, code, control):
    """Return a deck around the top level with the host chip's pin drivers."""
    return f"""* {Path(__file__).stem} run
.include {header}
.include {netlist}
.include {ROOT}/spice/dualrange_bandgap.spice
.param range_select={range_select} code={code}
.include {ROOT}/benches/pins.inc
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 dualrange_bandgap
vsupply source 0 pwl(0 0 10u {{vdd}})
.control
{control}
.endc
.end
"""


def startup_points(temperatures, after=()):
    """Return control lines that start the reference up at each temperature.

    The lines in after run at each point once vref is printed.
    """
    lines = ['set numdgt=12']
    for temperature in temperatures:
        lines += [f'option temp={temperature:g}',
                  'tran 0.5u 300u',
                  'let vref_end = v(vref)[length(v(vref)) - 1]',
                  f'echo "point {temperature:g}"',
                  'print vref_end',
                  *after,
                  'destroy all']
    return '\n'.join(lines)


def parse_points(output, expected):
    """Return the (temperature, vref) pairs printed by startup_points."""
    points = [(float(t), float(v)) for t, v in POINT.findall(output)]
    temperatures = [t for t, _ in points]
    if temperatures != [float(t) for t in expected]:
        raise SimulationError(f'expected points at {list(expected)}, got {temperatures}')
    return points


def start_up(header, netlist, folder, name, range_select, code, temperatures):
    """Start the whole reference up at each temperature and return (temperature, vref) pairs."""
    text = deck(header, netlist, range_select, code, startup_points(temperatures))
    return parse_points(run(text, folder, name), temperatures)


def run(text, folder, name):
    """Run one deck in folder and return its output; raise on any failure."""
    folder = Path(folder)
    path = folder / f'{name}.sp'
    path.write_text(text)
    result = subprocess.run(['ngspice', '-b', str(path)], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / f'{name}.log').write_text(output)
    if result.returncode != 0:
        raise SimulationError(f'{name}: ngspice exited with {result.returncode}')
    failure = FAILURE.search(output)
    if failure:
        raise SimulationError(f'{name}: {failure.group(0).strip()}')
    return output
