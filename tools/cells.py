"""Device tables of the five leaf cells."""

# Each device: (name, symbol, pins, parameters, reason). Symbols without a
# folder are the kit's sky130_fd_pr ones; pin names are the symbol's own.

def mos(name, symbol, drain, gate, source, body, width, length, reason, fingers=1):
    pins = dict(D=drain, G=gate, S=source, B=body)
    return (name, symbol, pins, dict(W=width, L=length, nf=fingers, mult=1), reason)


def high_po(name, plus, minus, width, length, reason):
    return (name, 'res_high_po', dict(P=plus, M=minus, B='vss'), dict(W=width, L=length, mult=1), reason)


def generic_po(name, plus, minus, width, length, reason):
    return (name, 'res_generic_po', dict(P=plus, M=minus), dict(W=width, L=length, mult=1), reason)


def poly_load(name, net, width, length, reason):
    return (name, 'poly_load.sym', dict(top=net, sub='vss'), dict(W=width, L=length), reason)


def pnp(name, emitter, reason):
    return (name, 'pnp_05v5', dict(emitter=emitter, base='vss', collector='vss'),
            dict(model='pnp_05v5_W3p40L3p40', m=1), reason)


# core

CORE_PORTS = ['vdd', 'vss', 'gate', 'tap_a', 'tap_b', 'bias', 'sense',
              's0', 's1', 's2', 's3', 's4', 's5', 'out_1v0', 'out_0v6']

MIRROR = 'pfet_01v8_lvt'
CASCODE = 'pfet_01v8_lvt'
DEGENERATION_L = 1537.5     # 500 kohm at W = 1
R1_HIGH_L = 4413            # 503 kohm at W = 2.85
R1_GENERIC_L = 39400        # 777 kohm at W = 2.5
LSB_L = 2.59                # 410 ohm at W = 2.85

core = []

# mirror units, 0.5 uA each
for leg, drain, count in (('a', 'ca', 4), ('b', 'cb', 4), ('o', 'co', 4), ('bi', 'bias', 2)):
    for unit in range(1, count + 1):
        suffix = f'{leg}{unit}'
        core.append(high_po(f'RD{suffix.upper()}', 'vdd', f'd{suffix}', 1, DEGENERATION_L,
                            '500k degeneration, 0.25 V at 0.5 uA'))
        core.append(mos(f'MM{suffix.upper()}', MIRROR, drain, 'gate', f'd{suffix}', 'vdd', 20, 20,
                        'unit 0.5 uA, 400 um2 for matching'))
core.append(high_po('RDSE', 'vdd', 'dse', 1, 3075.9, '1M, same 0.25 V drop at half a unit'))
core.append(mos('MMSE', MIRROR, 'cse', 'gate', 'dse', 'vdd', 10, 20, 'half unit, 0.25 uA for the start-up sense'))

# cascodes and their bias
for leg, source, drain in (('A', 'ca', 'a'), ('B', 'cb', 'b'), ('O', 'co', 'out_1v0')):
    core.append(mos(f'MC{leg}', CASCODE, drain, 'vcasc', source, 'vdd', 8, 2,
                    'cascode, W/L 4 leaves 0.1 V Vov; gives the output leg r_out for PSRR and drift'))
core.append(mos('MCSE', CASCODE, 'sense', 'vcasc', 'cse', 'vdd', 2, 2,
                'sense leg cascoded too, so it starves with legs A and B and never trips the start-up alone'))
core.append(mos('MF', 'nfet_03v3_nvt', 'vdd', 'gate', 'fs', 'vss', 2, 0.9,
                'native follower: vcasc follows the mirror gate without loading it'))
core.append(high_po('RFS', 'fs', 'vcasc', 1, 1229.9, '400k adds 0.2 V of shift, mirror Vsd 0.3 V at ss -40 C'))
core.append(mos('MCS', 'nfet_01v8', 'vcasc', 'bias', 'vss', 'vss', 0.5, 8,
                '0.5 uA follower current mirrored from the amplifier bias diode'))
core.append(high_po('RCB', 'vcasc', 'vss', 0.35, 10768.5, '10M keeps the follower biased before the bias leg conducts'))

# bipolar pair, 8:1
core.append(pnp('Q1', 'a', 'one unit'))
for unit in 'abcdefgh':
    core.append(pnp(f'Q2{unit.upper()}', 's5', 'one of eight units, each its own instance for mismatch'))

# R1A and R1B, split at the midpoint
for leg, top, tap in (('A', 'a', 'tap_a'), ('B', 'b', 'tap_b')):
    for half, plus, minus in (('T', top, tap), ('B', tap, 'vss')):
        core.append(high_po(f'R1{leg}{half}H', plus, minus, 2.85, R1_HIGH_L,
                            'high_po share 0.6 of the half conductance'))
        core.append(generic_po(f'R1{leg}{half}G', plus, minus, 2.5, R1_GENERIC_L,
                               'generic share f near 0.4 of the half conductance (777k); 2 um halves the poly CD term'))
        for end, net in (('P', plus), ('M', minus)):
            if net != 'vss':
                core.append(poly_load(f'CP{leg}{half}{end}', net, 2.5, R1_GENERIC_L / 2,
                                      'estimated substrate load of half the generic strip'))

# R0 and its trim segments, counted in LSB units
core.append(high_po('R0', 'b', 's0', 2.85, 446.2, '51.0k fixed part of R0; with the default code 10001 it sets the PTAT share for a flat typical curve'))
for bit in range(5):
    units = 2 ** bit
    nodes = [f's{bit}'] + [f't{bit}_{index}' for index in range(1, units)] + [f's{bit + 1}']
    for index in range(units):
        core.append(high_po(f'RT{bit}_{index}', nodes[index], nodes[index + 1], 2.85, LSB_L,
                            f'LSB unit, 438 ohm with its head, {units} in segment {bit}'))

# output string
string = ['out_1v0', 'o1', 'out_0v6', 'o3', 'o4', 'vss']
for index in range(5):
    core.append(high_po(f'RS{index + 1}', string[index], string[index + 1], 1, 296.4,
                        '96.4k unit; five set 1.000 V at the 2.07 uA leg current, tap three units up'))

# wire loads
for net, cap_ff in (('gate', 50), ('vcasc', 30), ('a', 30), ('b', 30), ('tap_a', 30),
                    ('tap_b', 30), ('out_1v0', 30), ('out_0v6', 20)):
    core.append(poly_load(f'CW_{net.upper()}', net, 10, round(cap_ff / 1.06, 1),
                          f'estimated wire load, {cap_ff} fF'))

# amplifier

AMP_PORTS = ['vdd', 'vss', 'inp', 'inn', 'out', 'bias']
amp = [
    mos('MNB', 'nfet_01v8', 'bias', 'bias', 'vss', 'vss', 1, 8, 'diode for the 1 uA bias leg of the core'),
    high_po('RF', 'bias', 'biasf', 0.35, 4307, '4M with CF, a 5 kHz filter'),
    mos('MCF1', 'nfet_01v8', 'vss', 'biasf', 'vss', 'vss', 20, 20,
        'MOS capacitor; filters the second-stage sink to break the local positive loop through the bias leg'),
    mos('MCF2', 'nfet_01v8', 'vss', 'biasf', 'vss', 'vss', 20, 20, 'second half of the filter capacitor'),
    mos('MNM', 'nfet_01v8', 'pb', 'bias', 'vss', 'vss', 0.5, 8, '0.5 uA into the PMOS bias diode'),
    mos('MPD', 'pfet_01v8_lvt', 'pb', 'pb', 'vdd', 'vdd', 2, 8, 'PMOS bias diode'),
    mos('MPT', 'pfet_01v8_lvt', 'tail', 'pb', 'vdd', 'vdd', 6, 8, 'tail 1.5 uA, lvt so it saturates at ss 1.62 V'),
]
for side, drain, gate in (('1', 'n1', 'inn'), ('2', 'n2', 'inp')):
    for part in 'ABCD':
        amp.append(mos(f'M{side}{part}', 'pfet_01v8_lvt', drain, gate, 'tail', 'vdd', 20, 20,
                       'pair, 1600 um2 a side: the lvt pfet has 10.9 mV um of Vt mismatch'))
for name, drain, gate in (('M3', 'n1', 'n1'), ('M4', 'n2', 'n2'), ('M6', 'y', 'n1'), ('M7', 'n3', 'n2')):
    amp.append(mos(name, 'nfet_01v8_lvt', drain, gate, f'r{name[1]}', 'vss', 8, 8,
                   'lvt keeps the pair drains low at ff 125 C'))
    amp.append(high_po(f'R{name[1]}', f'r{name[1]}', 'vss', 1, 460.6,
                       '150k degeneration cuts this mirror share of the input offset by four'))
for name, drain, gate in (('M8', 'n3', 'n3'), ('M9', 'y', 'n3')):
    amp.append(mos(f'{name}T', 'pfet_01v8_lvt', f'm{name[1]}', gate, 'vdd', 'vdd', 4, 20,
                   'two in series, L 40 in strong inversion, for low gm/I and matching'))
    amp.append(mos(f'{name}B', 'pfet_01v8_lvt', drain, gate, f'm{name[1]}', 'vdd', 4, 20, 'lower half of the stack'))
amp += [
    mos('M10T', 'pfet_01v8_lvt', 'm10', 'y', 'vdd', 'vdd', 10.67, 20,
        'vdd-referenced output stage holds the mirror gate on vdd above the dominant pole'),
    mos('M10B', 'pfet_01v8_lvt', 'out', 'y', 'm10', 'vdd', 10.67, 20, 'lower half, 2.67 times the M8 stack'),
    mos('M11', 'nfet_01v8', 'out', 'biasf', 'vss', 'vss', 2, 8, '2 uA sink, sets the second pole'),
    high_po('RZ', 'y', 'cz', 1, 1229.9, '400k puts the zero near the core tap poles'),
    ('CC', 'cap_mim_m3_1', dict(c0='cz', c1='out'), dict(W=40, L=40, MF=1),
     '3.3 pF Miller capacitor, 55 kHz loop crossing'),
]

# start-up

STARTUP_PORTS = ['vdd', 'vss', 'gate', 'sense', 'tap_a']
startup = [
    mos('MREP', 'pfet_01v8_lvt', 'rep', 'rep', 'sense', 'sense', 10, 2,
        'replica diode, ten unit fingers; its Vsg cancels that of MCMP', fingers=10),
    high_po('RS', 'rep', 'vss', 0.35, 1937.7,
            '1.8M sense drop; releases once Q1 takes about a fifth of leg A, at any current'),
    mos('MCMP', 'pfet_01v8_lvt', 'det', 'tap_a', 'sense', 'sense', 1, 2,
        'comparator, one unit finger, the same model bin as the replica; only its gate touches the tap'),
    high_po('RB', 'vdd', 'nb', 0.35, 21537, '20M reference, about 60 nA'),
    mos('MNB', 'nfet_01v8', 'nb', 'nb', 'vss', 'vss', 4, 2, 'reference diode, four fingers', fingers=4),
    mos('MNRA', 'nfet_01v8', 'det', 'nb', 'vss', 'vss', 1, 2,
        'comparator load, a quarter of the reference: no release below 15 nA of sense current'),
    mos('MNU', 'nfet_01v8', 'pu', 'nb', 'vss', 'vss', 1, 2, 'PMOS bias, a quarter of the reference'),
    mos('MPU0', 'pfet_01v8', 'pu', 'pu', 'vdd', 'vdd', 1, 1, 'PMOS bias diode'),
    mos('MPL', 'pfet_01v8', 'nt', 'pu', 'vdd', 'vdd', 2, 1, 'gain stage load, two fingers', fingers=2),
    mos('MK2', 'nfet_01v8', 'nt', 'det', 'vss', 'vss', 2, 1, 'gain stage'),
    mos('MIP', 'pfet_01v8', 'tr', 'nt', 'vdd', 'vdd', 0.42, 0.5, 'trip inverter'),
    mos('MIN', 'nfet_01v8', 'tr', 'nt', 'vss', 'vss', 0.42, 0.5, 'trip inverter'),
    mos('MPU1', 'pfet_01v8', 'up', 'pu', 'vdd', 'vdd', 1, 1, 'kick charge current, one finger'),
    mos('MSU', 'pfet_01v8', 'kick', 'tr', 'up', 'vdd', 1, 0.5, 'charge switch'),
    mos('MSD', 'nfet_01v8', 'kick', 'tr', 'dn', 'vss', 1, 0.5, 'discharge switch'),
    mos('MNDN', 'nfet_01v8', 'dn', 'nb', 'vss', 'vss', 1, 2, 'kick discharge current, one finger'),
    ('CK', 'cap_mim_m3_1', dict(c0='kick', c1='vss'), dict(W=20, L=20, MF=1),
     '0.8 pF; kick ramps at about 18 mV/us either way, so the amplifier can take over at release'),
    mos('MPX', 'pfet_01v8', 'nx', 'pu', 'vdd', 'vdd', 1, 1, 'precharge level bias'),
    mos('MNX2', 'nfet_01v8', 'nx', 'nx', 'nx1', 'vss', 1, 2, 'precharge level, two diodes'),
    mos('MNX1', 'nfet_01v8', 'nx1', 'nx1', 'vss', 'vss', 1, 2, 'precharge level, two diodes'),
    mos('MPF', 'pfet_01v8', 'f0', 'pu', 'vdd', 'vdd', 8, 1, 'fast precharge, eight fingers', fingers=8),
    mos('MSF', 'pfet_01v8', 'f', 'tr', 'f0', 'vdd', 1, 0.5, 'precharge switch'),
    mos('MSX', 'nfet_01v8', 'f', 'nx', 'kick', 'vss', 1, 2,
        'follower stops the precharge one Vgs up, just below where MPD conducts'),
    mos('MPD', 'nfet_01v8', 'gate', 'kick', 'pds', 'vss', 2, 0.5,
        'sinks 1.8 to 3.2 times what the amplifier output can source'),
    high_po('RPD', 'pds', 'vss', 0.35, 21.5, '20k degeneration limits the pull-down'),
]

# trim

TRIM_PORTS = ['vss', 's0', 's1', 's2', 's3', 's4', 's5', 'trim0', 'trim1', 'trim2', 'trim3', 'trim4']
trim = [
    mos(f'MT{bit}', 'nfet_01v8_lvt', f's{bit}', f'trim{bit}', f's{bit + 1}', 's5', 100, 0.15,
        'W 100 and body on s5 (isolated p-well) keep R_on near 20 ohm and its supply and temperature '
        'dependence small at ss, -40 C', fingers=10)
    for bit in range(5)
]

# range select

RANGE_PORTS = ['vdd', 'vss', 'range', 'in_1v0', 'in_0v6', 'vref']
range_select = [
    mos('MIP', 'pfet_01v8', 'range_b', 'range', 'vdd', 'vdd', 1, 0.5, 'inverter'),
    mos('MIN', 'nfet_01v8', 'range_b', 'range', 'vss', 'vss', 0.5, 0.5, 'inverter'),
    mos('MP1', 'pfet_01v8_lvt', 'in_1v0', 'range', 'vref', 'vdd', 2, 0.35,
        'lvt: 1.0 V passes with 0.3 V overdrive at ss -40 C'),
    mos('MN1', 'nfet_01v8_lvt', 'in_1v0', 'range_b', 'vref', 'vss', 1, 0.15, 'nfet half of the 1.000 V gate'),
    mos('MP6', 'pfet_01v8_lvt', 'in_0v6', 'range_b', 'vref', 'vdd', 2, 0.35, 'pfet half of the 0.600 V gate'),
    mos('MN6', 'nfet_01v8_lvt', 'in_0v6', 'range', 'vref', 'vss', 1, 0.15, '0.6 V passes with V_GS 1.0 V'),
]

CELLS = {
    'bandgap_core': (CORE_PORTS, core),
    'bandgap_amp': (AMP_PORTS, amp),
    'bandgap_startup': (STARTUP_PORTS, startup),
    'bandgap_trim': (TRIM_PORTS, trim),
    'bandgap_range': (RANGE_PORTS, range_select),
}
