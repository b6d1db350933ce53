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
DEGENERATION_L = 460.6      # 150 kohm at W = 1
R1_HIGH_L = 4413            # 503 kohm at W = 2.85
R1_GENERIC_L = 31328        # 755 kohm at W = 2
LSB_L = 2.59                # 410 ohm at W = 2.85

core = []

# mirror units, 1 uA each
for leg, drain, count in (('a', 'ca', 2), ('b', 'cb', 2), ('o', 'co', 2), ('bi', 'bias', 1)):
    for unit in range(1, count + 1):
        suffix = f'{leg}{unit}' if count > 1 else leg
        core.append(high_po(f'RD{suffix.upper()}', 'vdd', f'd{suffix}', 1, DEGENERATION_L,
                            '150k degeneration, 0.15 V at 1 uA, for 0.5 % leg matching'))
        core.append(mos(f'MM{suffix.upper()}', MIRROR, drain, 'gate', f'd{suffix}', 'vdd', 8, 8,
                        'unit 1 uA, W/L 1 keeps Vov near 0.16 V so it saturates at ss 1.62 V; 64 um2 for matching'))
core.append(high_po('RDSE', 'vdd', 'dse', 1, 1845.2, '600k, same 0.15 V drop at a quarter unit'))
core.append(mos('MMSE', MIRROR, 'cse', 'gate', 'dse', 'vdd', 2, 8, 'quarter unit, 0.25 uA for the start-up sense'))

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
        core.append(generic_po(f'R1{leg}{half}G', plus, minus, 2, R1_GENERIC_L,
                               'generic share f near 0.4 of the half conductance (777k); 2 um halves the poly CD term'))
        for end, net in (('P', plus), ('M', minus)):
            if net != 'vss':
                core.append(poly_load(f'CP{leg}{half}{end}', net, 2, R1_GENERIC_L / 2,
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
FINGERS = 'ABCDEFGH'
PAIR_W, PAIR_L = 400, 4                 # four a side, 6400 um2
LOAD_W, LOAD_L = 40, 10                 # four a device, 1600 um2
LOAD_R_L = 5262                         # 600 kohm at W = 2.85
MIRROR_W, MIRROR_L = 20, 20             # eight a device, 3200 um2
MIRROR_R_L = 6573                       # 750 kohm at W = 2.85

amp = [
    mos('MNB', 'nfet_01v8', 'bias', 'bias', 'vss', 'vss', 1, 8, 'diode for the 1 uA bias leg of the core'),
    high_po('RF', 'bias', 'biasf', 0.35, 4307, '4M with CF, a 5 kHz filter'),
    mos('MCF1', 'nfet_01v8', 'vss', 'biasf', 'vss', 'vss', 20, 20,
        'MOS capacitor; filters the second-stage sink to break the local positive loop through the bias leg'),
    mos('MCF2', 'nfet_01v8', 'vss', 'biasf', 'vss', 'vss', 20, 20, 'second half of the filter capacitor'),
    mos('MNM', 'nfet_01v8', 'pb', 'bias', 'vss', 'vss', 0.5, 16, '0.25 uA into the PMOS bias diode'),
    mos('MPD', 'pfet_01v8_lvt', 'pb', 'pb', 'vdd', 'vdd', 20, 8, 'PMOS bias diode'),
    mos('MPT1', 'pfet_01v8_lvt', 'tail', 'pb', 'vdd', 'vdd', 40, 8,
        'tail 1 uA; W/L 10 keeps it in weak inversion, saturated on the 0.26 V that the pair leaves at ss, 1.62 V, -40 C'),
    mos('MPT2', 'pfet_01v8_lvt', 'tail', 'pb', 'vdd', 'vdd', 40, 8, 'second half of the tail'),

    # tail boost while the pair is off
    mos('MBP', 'pfet_01v8_lvt', 'bd', 'pb', 'vdd', 'vdd', 1, 8, 'about 20 nA detector load'),
    mos('MBD', 'nfet_01v8', 'bd', 'n1', 'vss', 'vss', 0.42, 1,
        'detects the load diode off, so the boost runs only while the pair draws no current'),
    mos('MBF', 'nfet_03v3_nvt', 'vdd', 'bd', 'tail', 'vss', 2, 0.9,
        'native follower charges the pair wells on the tail, about 30 pF, within microseconds of start-up'),
]

# input pair, wells on the common source
for side, drain, gate in (('1', 'n1', 'inn'), ('2', 'n2', 'inp')):
    for finger in FINGERS[:4]:
        amp.append(mos(f'M{side}{finger}', 'pfet_01v8', drain, gate, 'tail', 'tail', PAIR_W, PAIR_L,
                       'pair, 6400 um2 a side for 0.10 mV sigma; W/L 400 in weak inversion puts the tail at '
                       '1.36 V at ss, 1.62 V, -40 C; well on the tail keeps vdd off the taps'))

# NMOS loads, each in its own p-well on its source
for name, drain, gate in (('M3', 'n1', 'n1'), ('M4', 'n2', 'n2'), ('M6', 'y', 'n1'), ('M7', 'n3', 'n2')):
    source = f'r{name[1]}'
    for finger in FINGERS[:4]:
        amp.append(mos(f'{name}{finger}', 'nfet_01v8', drain, gate, source, source, LOAD_W, LOAD_L,
                       'load, 1600 um2; body on source puts the gate capacitance across the degeneration, '
                       'so the mirror pole stays near 150 kHz'))
    amp.append(high_po(f'R{name[1]}', source, 'vss', 2.85, LOAD_R_L,
                       '600k, 0.31 V at tt: cuts the load share of the offset by about eight; '
                       'limited by the pair drain at ff, 125 C'))

# PMOS mirror, each device in its own n-well on its source
for name, drain, gate in (('M8', 'n3', 'n3'), ('M9', 'y', 'n3')):
    source = f'r{name[1]}'
    for finger in FINGERS[:8]:
        amp.append(mos(f'{name}{finger}', 'pfet_01v8_lvt', drain, gate, source, source, MIRROR_W, MIRROR_L,
                       'mirror, 3200 um2, pole near 90 kHz; W/L 1 keeps the diode saturated at ff, 125 C'))
    amp.append(high_po(f'R{name[1]}', 'vdd', source, 2.85, MIRROR_R_L,
                       '750k, 0.39 V at tt; larger starves the load drains at ss, 1.62 V, -40 C'))

# output stage on vdd
amp += [
    mos('MCL', 'nfet_01v8', 'vdd', 'n3', 'y', 'vss', 0.42, 4,
        'holds y up while the mirror is still off at start-up, so the output stage cannot lift the gate'),
    mos('M10L', 'pfet_01v8_lvt', 's10', 'pb', 'vdd', 'vdd', 100, 4,
        'limits the output to about 2 uA so the start-up pull-down wins; 15 mV in normal operation'),
    mos('M10', 'pfet_01v8', 'out', 'y', 's10', 'vdd', 40, 2,
        'weak inversion, 13 uS at 0.7 uA, for the output pole with about 25 pF of mirror gates'),
    mos('M11', 'nfet_01v8', 'out', 'biasf', 'r11', 'vss', 7, 8, '0.7 uA sink'),
    high_po('R11', 'r11', 'vss', 1.41, 1083, '250k degeneration'),
    ('CC', 'cap_mim_m3_1', dict(c0='y', c1='cz'), dict(W=50, L=50, MF=1),
     '5 pF Miller capacitor; loop crosses near 35 kHz'),
    high_po('RZ', 'cz', 'out', 0.69, 2331,
            '1.1M zero near the tap poles; on the output side, because its substrate capacitance on y '
            'would stop the gate following vdd'),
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
