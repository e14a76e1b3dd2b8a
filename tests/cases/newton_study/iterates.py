#!/usr/bin/env python3
# Newton iterates from the probe's report

import re
import sys

# Read the probe's folder and the number of iterations to print
if len(sys.argv) not in (2, 3):
    print('usage: iterates.py PROBE_FOLDER [ITERATIONS]')
    sys.exit(2)
folder = sys.argv[1]
count = int(sys.argv[2]) if len(sys.argv) == 3 else 20

# Map each transistor to its nets; devices of a study cell X... keep its prefix
ports = {}
devices = {}
cell = None
for line in open(f'{folder}/cells.spice'):
    words = line.split()
    if not words:
        continue
    if words[0] == '.subckt':
        cell = words[1]
        ports[cell] = words[2:]
    elif words[0].startswith('X') and 'sg13_lv' in line:
        devices[(cell, words[0].lower())] = words[1:5]
    elif words[0].startswith('X') and cell == 'brownout' and words[-1] in ports:
        ports[words[0].lower()] = (words[-1], words[1:-1])

# Read the reported evaluations; a transistor seen again starts the next iteration
pattern = re.compile(r'probe \d+ t=(\S+) call=\d+ n\.xdut\.(\S+?)\.nsg13_lv_[np]mos d=(\S+) g=(\S+) s=(\S+) b=(\S+)')
iterations = []
current = {}
seen = set()
time = None
for line in open(f'{folder}/probe.log'):
    found = pattern.match(line)
    if not found:
        continue
    path = found.group(2).split('.')
    if len(path) == 1:
        nets = devices.get(('brownout', path[0]))
    else:
        cell, connections = ports.get(path[0], (None, None))
        inner = devices.get((cell, path[1]))
        nets = None
        if inner:
            nets = [connections[ports[cell].index(n)] if n in ports[cell] else f'{path[0]}.{n}' for n in inner]
    if nets is None:
        print(f'iterates: no transistor {found.group(2)} in {folder}/cells.spice')
        sys.exit(1)
    if path[-1] in seen or (time is not None and found.group(1) != time):
        iterations.append((time, current))
        current = {}
        seen = set()
    time = found.group(1)
    seen.add(path[-1])
    for net, value in zip(nets, found.group(3, 4, 5, 6)):
        current[net] = float(value)
iterations.append((time, current))
if len(iterations) < 2:
    print(f'iterates: the report in {folder} holds no Newton iteration')
    sys.exit(1)

# Print the nets that moved most in each iteration
previous = iterations[0][1]
for number, (time, values) in enumerate(iterations[:count]):
    moves = sorted(values, key=lambda n: -abs(values[n] - previous.get(n, values[n])))[:8]
    print(f'iteration {number} at {float(time):.6e} s: ' +
          ', '.join(f'{n} {previous.get(n, values[n]):.3g} -> {values[n]:.3g}' for n in moves))
    previous = values
