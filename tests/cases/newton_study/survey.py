#!/usr/bin/env python3
# Stop survey of the drop bench under one integration setting

import concurrent.futures
import json
import os
import random
import re
import shutil
import subprocess
import sys

# Passive corners follow the MOS corner, as in signoff/brownout.limits.toml
CORNERS = {
    'tt_0': ('tt', 'typ', 'typ', 0), 'tt_85': ('tt', 'typ', 'typ', 85),
    'ss_0': ('ss', 'wcs', 'wcs', 0), 'ss_85': ('ss', 'wcs', 'wcs', 85),
    'ff_0': ('ff', 'bcs', 'bcs', 0), 'ff_85': ('ff', 'bcs', 'bcs', 85),
    'sf_0': ('sf', 'typ', 'typ', 0), 'sf_85': ('sf', 'typ', 'typ', 85),
    'fs_0': ('fs', 'typ', 'typ', 0), 'fs_85': ('fs', 'typ', 'typ', 85)}
USAGE = '''usage: survey.py RUN_FOLDER OUT "OPTIONS" CEILING RUNS [JOBS]
RUN_FOLDER is a tt_85 run folder that signoff sim wrote. RUNS lists corners and mismatch
samples such as ss_0_s3, each optionally followed by /r for the netlist's lines in another
order. PHASES=FILE replaces the clock generator by the subcircuit study_phases of FILE.'''


def deck(source, run, options, ceiling):
    """Write one run's deck from the tt_85 deck."""
    text = open(os.path.join(source, 'run.sp')).read()
    corner, _, sample = run.split('/')[0].partition('_s')
    mos, res, cap, temp = CORNERS[corner]
    if sample:
        mos, res, cap = mos + '_mismatch', res + '_mismatch', cap + '_mismatch'
        text = text.replace('cornerMOShv.lib mos_tt', f'cornerMOShv.lib mos_{mos}')
        text = text.replace('cornerHBT.lib hbt_typ', 'cornerHBT.lib hbt_typ_mismatch')
        text = text.replace('.option seed=1 ', f'.option seed={sample} ')
    for old, new in ((' mos_tt\n', f' mos_{mos}\n'), (' res_typ\n', f' res_{res}\n'),
                     (' cap_typ\n', f' cap_{cap}\n'), ('.temp 85\n', f'.temp {temp}\n')):
        if old not in text:
            raise SystemExit(f'survey: {source}/run.sp has no "{old.strip()}"')
        text = text.replace(old, new, 1)
    text, found = re.subn(r'^option .*$', 'option ' + options, text, count=1, flags=re.M)
    text, ceilings = re.subn(r'^(tran 1n \$&stop_time 0 )\S+( uic)$', rf'\g<1>{ceiling}\g<2>', text,
                             count=1, flags=re.M)
    if not found or not ceilings:
        raise SystemExit(f'survey: {source}/run.sp has no option or tran line to change')
    return text.replace('\nlet finished', '\nrusage all\nlet finished', 1)


def cells(source, run):
    """Write one run's cells, with the study phases and the line order that it asks for."""
    lines = open(os.path.join(source, 'cells.spice')).read().split('\n')
    phases = os.environ.get('PHASES')
    start = next(i for i, line in enumerate(lines) if line.startswith('.subckt brownout '))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith('.ends'))
    body = lines[start + 1:end]
    if phases:
        # Drop the clock generator's transistors and the capacitors on its nets
        kept = []
        for line in body:
            nets = line.split()[1:5] if line[:1] == 'X' else line.split()[1:3]
            if line[:1] in 'XC' and ('sg13_lv' in line or line[0] == 'C') and any(n.startswith('x3_') for n in nets):
                continue
            kept.append(line)
        body = kept + ['Xstudy vdd vss p1 p1b p1a p2 p2b pl clk study_phases']
    if run.endswith('/r'):
        # Put the device lines in another order, fixed by the run's name
        devices = [line for line in body if line[:1] in 'XCR']
        others = [line for line in body if line[:1] not in 'XCR']
        random.Random(run).shuffle(devices)
        body = others + devices
    text = lines[:start + 1] + body + lines[end:]
    if phases:
        text.append(open(phases).read())
    return '\n'.join(text)


def simulate(arguments):
    """Run one deck and read whether it stopped, its time and its figures."""
    source, out, options, ceiling, run = arguments
    folder = os.path.join(out, run.replace('/', '_'))
    os.makedirs(folder, exist_ok=True)
    open(os.path.join(folder, 'run.sp'), 'w').write(deck(source, run, options, ceiling))
    open(os.path.join(folder, 'cells.spice'), 'w').write(cells(source, run))
    kit = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'ngspice', '.spiceinit')
    shutil.copy(kit, folder)
    command = 'cd "$FOLDER" && /usr/bin/time -f "user %U" ngspice -b run.sp > run.log 2>&1'
    subprocess.run(command, shell=True, env=dict(os.environ, PDK='ihp-sg13g2', FOLDER=folder), check=False)
    log = open(os.path.join(folder, 'run.log')).read()
    user = re.search(r'^user (\S+)$', log, re.M)
    if not user:
        raise SystemExit(f'survey: {folder}/run.log has no user time')
    stop = re.search(r'Timestep too small; time = (\S+),', log)
    points = re.search(r'Accepted timepoints = (\d+)', log)
    figures = re.findall(r'^assert_us\s*=\s*(\S+)', log, re.M)
    if not stop and len(figures) != 8:
        raise SystemExit(f'survey: {folder} neither stopped nor printed eight assert_us')
    return dict(run=run, stop=float(stop.group(1)) if stop else None, user=float(user.group(1)),
                points=int(points.group(1)) if points else None, assert_us=[float(x) for x in figures])


# Run the survey and print the stopped runs and the mean time of the others
if len(sys.argv) not in (6, 7):
    print(USAGE)
    sys.exit(2)
source, out, options, ceiling, runs = sys.argv[1:6]
jobs = int(sys.argv[6]) if len(sys.argv) == 7 else os.cpu_count()
print(f'survey: {len(runs.split(","))} runs with "{options}" and a {ceiling} ceiling in {out}', flush=True)
with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
    results = list(pool.map(simulate, [(source, out, options, ceiling, run) for run in runs.split(',')]))
json.dump(results, open(os.path.join(out, 'survey.json'), 'w'), indent=1)
stopped = [r for r in results if r['stop'] is not None]
finished = [r for r in results if r['stop'] is None]
print(f'stopped {len(stopped)} of {len(results)}: ' + ', '.join(f'{r["run"]} at {r["stop"] * 1e6:.3f} us' for r in stopped))
if finished:
    print(f'finished runs: mean user time {sum(r["user"] for r in finished) / len(finished):.1f} s, '
          f'mean accepted points {sum(r["points"] for r in finished) / len(finished):.0f}')
