#!/usr/bin/env python3
# Clock generator study on the extracted monitor

import os
import re
import shutil
import subprocess
import sys

import numpy as np

# Read the drop run folder that signoff wrote, the phase sources (or "extracted"), the
# option line, the step ceiling and the output folder
if len(sys.argv) != 6:
    print('usage: run_study.py DROP_RUN_FOLDER PHASES OPTIONS CEILING OUT')
    sys.exit(2)
here = os.path.dirname(os.path.abspath(__file__))
source, phases, options, ceiling, out = sys.argv[1:6]

# Replace the clock generator's devices and wiring capacitors by the study's sources
cells = open(os.path.join(source, 'cells.spice')).read().split('\n')
kept = []
inside = False
for line in cells:
    if line.startswith('.subckt brownout '):
        inside = True
    if inside and phases != 'extracted' and line[:1] in ('X', 'C'):
        nets = line.split()[1:5] if line[0] == 'X' else line.split()[1:3]
        if ('sg13_lv' in line or line[0] == 'C') and any(n.startswith('x3_') for n in nets):
            continue
    if inside and line.startswith('.ends'):
        if phases != 'extracted':
            kept.append('Xstudy vdd vss p1 p1b p1a p2 p2b pl clk study_phases')
        inside = False
    kept.append(line)
if phases != 'extracted':
    kept.append(open(os.path.join(here, phases)).read())

# Run the first 8 us of the drop deck: three decisions at 1.2 V, the 1.0 V level, its return
deck = open(os.path.join(source, 'run.sp')).read()
deck = deck[:deck.index('.control')] + f""".control
set num_threads=1
{options}
tran 1n 8u 0 {ceiling} uic
wrdata wave.txt v(vdd) v(outp) v(outn) v(xdut.x4_q) v(bor_n)
rusage all
.endc
.end
"""
os.makedirs(out, exist_ok=True)
open(os.path.join(out, 'cells.spice'), 'w').write('\n'.join(kept))
open(os.path.join(out, 'run.sp'), 'w').write(deck.replace('v(outp)', 'v(xdut.outp)').replace('v(outn)', 'v(xdut.outn)'))
kit = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'ngspice', '.spiceinit')
shutil.copy(kit, out)
print(f'running {phases} with "{options}" at {ceiling} in {out}', flush=True)
with open(os.path.join(out, 'run.log'), 'w') as log:
    subprocess.run(['ngspice', '-b', 'run.sp'], cwd=out, stdout=log, stderr=subprocess.STDOUT,
                   env=dict(os.environ, PDK='ihp-sg13g2'), check=False)

# Report the run's cost and stop
log = open(os.path.join(out, 'run.log')).read()
for key in ('Total analysis time \\(seconds\\)', 'Total iterations', 'Accepted timepoints', 'Rejected timepoints'):
    found = re.search(key + r' = ([0-9.e+-]+)', log)
    print(f"{key.replace(chr(92), '')}: {found.group(1) if found else 'missing'}")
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
