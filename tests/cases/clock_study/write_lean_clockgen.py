#!/usr/bin/env python3
# Leaner clock generator for the clock study

# Size roles: NMOS width, PMOS width and length (um), as in tool/clockgen.tcl
ROLES = {'logic': (0.3, 0.6, 0.13), 'nor2': (0.3, 1.0, 0.13), 'nor3': (0.3, 1.5, 0.13),
         'driver': (0.6, 1.2, 0.13), 'slow': (0.15, 0.15, 3.0), 'damp': (0.15, 0.15, 0.5),
         'hold': (0.15, 0.15, 0.3), 'gap_cap': (2.5, 0, 2.5)}

# Gates: name, gate, size role, inputs, output
GATES = [('I0', 'inv', 'logic', ['clk'], 'clkb'),
         ('N1', 'nor2', 'nor2', ['clkb', 'd2'], 'q1'), ('N2', 'nor2', 'nor2', ['clk', 'd1'], 'q2'),
         ('A1', 'inv', 'logic', ['q1'], 'q1i'), ('A2', 'nor2', 'nor2', ['q1i', 'pl'], 'p1an'),
         ('A3', 'inv', 'hold', ['p1an'], 'p1ab'), ('A4', 'inv', 'driver', ['p1ab'], 'p1a'),
         ('V1', 'inv', 'damp', ['p1a'], 'a1'), ('B1', 'inv', 'logic', ['a1'], 'e1'),
         ('B2', 'inv', 'driver', ['a1'], 'p1'), ('B3', 'inv', 'driver', ['e1'], 'p1b'),
         ('D1', 'inv', 'slow', ['e1'], 'x1'), ('D2', 'ncap', 'gap_cap', ['x1'], ''),
         ('D3', 'inv', 'damp', ['x1'], 'd1'),
         ('C1', 'inv', 'logic', ['q2'], 'q2i'), ('C2', 'inv', 'driver', ['q2i'], 'p2'),
         ('C3', 'inv', 'driver', ['q2'], 'p2b'),
         ('E1', 'inv', 'slow', ['q2'], 'y1'), ('E2', 'ncap', 'gap_cap', ['y1'], ''),
         ('E3', 'inv', 'damp', ['y1'], 'd2'),
         ('L1', 'nor3', 'nor3', ['clkb', 'q1', 'p2'], 'pln'), ('L2', 'inv', 'logic', ['pln'], 'pl1'),
         ('L3', 'inv', 'driver', ['pl1'], 'pl')]


def device(name, kind, drain, gate, source, width, length):
    bulk = 'vss' if kind == 'n' else 'vdd'
    return f'X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind}mos w={width}u l={length}u ng=1 m=1'


def expand(name, kind, role, inputs, output):
    wn, wp, length = ROLES[role]
    if kind == 'ncap':
        return [device(name, 'n', 'vss', inputs[0], 'vss', wn, length)]
    lines = []
    upper = 'vdd'
    for index, net in enumerate(inputs):
        lines.append(device(f'{name}_N{index}', 'n', output, net, 'vss', wn, length))
        lower = output if index == len(inputs) - 1 else f'{name}_m{index}'
        lines.append(device(f'{name}_P{index}', 'p', lower, net, upper, wp, length))
        upper = lower
    return lines


# Write the subcircuit under the study's name
lines = ['* Leaner clock generator of 54 transistors, schematic netlist',
         '* Written by write_lean_clockgen.py; the advance stage is one 0.15/0.5 um inverter.',
         '.subckt study_phases vdd vss p1 p1b p1a p2 p2b pl clk']
for gate in GATES:
    lines += expand(*gate)
lines.append('.ends')
with open('lean_clockgen_54.spice', 'w') as output:
    output.write('\n'.join(lines) + '\n')
print(f'lean_clockgen_54.spice: {sum(1 for line in lines if line.startswith("X"))} transistors')
