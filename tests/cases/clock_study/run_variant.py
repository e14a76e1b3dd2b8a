#!/usr/bin/env python3
# Flag latch study on a clock study folder

import os
import re
import shutil
import subprocess
import sys

import numpy as np

# Read the study folder that run_study.py wrote, the lines to add to brownout, the
# option line, the output folder and the devices to take out
if len(sys.argv) != 6:
    print('usage: run_variant.py STUDY_FOLDER LINES OPTIONS OUT DEVICES')
    sys.exit(2)
base, extra, options, out, devices = sys.argv[1:6]
drop = devices.split(',')

# Copy the folder and swap the latch's devices for the study's lines
if os.path.exists(out):
    shutil.rmtree(out)
shutil.copytree(base, out)
for name in ('wave.txt', 'run.log'):
    if os.path.exists(os.path.join(out, name)):
        os.remove(os.path.join(out, name))
lines = [line for line in open(extra).read().split('\n') if line and not line.startswith('*')]
kept = []
inside = False
found = set()
for line in open(os.path.join(base, 'cells.spice')).read().split('\n'):
    if line.startswith('.subckt brownout '):
        inside = True
    if inside and line.split()[:1] and line.split()[0] in drop:
        found.add(line.split()[0])
        continue
    if inside and line.startswith('.ends'):
        kept.extend(lines)
        inside = False
    kept.append(line)
if found != set(drop):
    print(f'devices not in the netlist: {" ".join(sorted(set(drop) - found))}')
    sys.exit(1)
open(os.path.join(out, 'cells.spice'), 'w').write('\n'.join(kept))

# Set the option line and run
deck = open(os.path.join(base, 'run.sp')).read()
deck, count = re.subn(r'^option .*$', options, deck, count=1, flags=re.M)
if count != 1:
    print('no option line in the deck')
    sys.exit(1)
open(os.path.join(out, 'run.sp'), 'w').write(deck)
print(f'running {extra} with "{options}" in {out}', flush=True)
with open(os.path.join(out, 'run.log'), 'w') as log:
    subprocess.run(['ngspice', '-b', 'run.sp'], cwd=out, stdout=log, stderr=subprocess.STDOUT,
                   env=dict(os.environ, PDK='ihp-sg13g2'), check=False)

# Report the cost and a stop
log = open(os.path.join(out, 'run.log')).read()
for key in ('Total analysis time \\(seconds\\)', 'Total iterations', 'Accepted timepoints', 'Rejected timepoints'):
    found_value = re.search(key + r' = ([0-9.e+-]+)', log)
    if not found_value:
        print(f"no figure {key.replace(chr(92), '')} in the log")
        sys.exit(1)
    print(f"{key.replace(chr(92), '')}: {found_value.group(1)}")
stop = re.search(r'Timestep too small; time = ([0-9.e+-]+)', log)
if stop:
    print(f'stopped at {stop.group(1)} s')
    sys.exit(1)

# Read the decision 30 ns and the flag 400 ns after every rising edge of clk
wave = np.loadtxt(os.path.join(out, 'wave.txt'))
time = wave[:, 0]
rail, outp, outn, flag = (wave[:, column] for column in (1, 3, 5, 7))
decisions = ''
states = ''
for cycle in range(1, 8):
    edge = cycle * 1e-6 + 100e-9
    half = 0.5 * np.interp(edge + 30e-9, time, rail)
    if np.interp(edge + 30e-9, time, outp) > half:
        decisions += 'P'
    elif np.interp(edge + 30e-9, time, outn) > half:
        decisions += 'N'
    else:
        decisions += '-'
    states += '1' if np.interp(edge + 400e-9, time, flag) > 0.5 * np.interp(edge + 400e-9, time, rail) else '0'
print(f'decisions: {decisions}')
print(f'flag asserted: {states}')
