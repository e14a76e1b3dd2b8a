#!/usr/bin/env python3
# Release write against the vref-gated pulls of the flag latch

import concurrent.futures
import json
import os
import re
import shutil
import subprocess
import sys

CORNERS = {
    'tt_0': ('tt', 'typ', 0), 'tt_85': ('tt', 'typ', 85), 'ss_0': ('ss', 'wcs', 0), 'ss_85': ('ss', 'wcs', 85),
    'ff_0': ('ff', 'bcs', 0), 'ff_85': ('ff', 'bcs', 85), 'sf_0': ('sf', 'typ', 0), 'sf_85': ('sf', 'typ', 85),
    'fs_0': ('fs', 'typ', 0), 'fs_85': ('fs', 'typ', 85)}
USAGE = '''usage: pull_study.py FLAG_CELL OUT QB_PULL_L BOR_N_PULL_L CASES [latch|flag]
FLAG_CELL is the extracted brownout_flag that signoff extract wrote. Its pulls are given
the lengths (um) and its detector's force is cut off the latch, so that every release
write reaches it. CASES lists corners and ss_0 samples (ss_0_s3). For each case the rail
is bisected for the highest level at which the released latch (or, with flag, bor_n) does
not stay released. Give the other pull a length of 200 um to leave it out.'''

# Deck of one trial: an assert write at the full rail, the rail lowered to the trial
# level, a release write at 1.2 us and the latch read 3 us later
DECK = '''* pull study at {case}, rail {rail} V
.lib {models}/cornerMOSlv.lib mos_{mos}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{res}
.option seed={seed} klu
.temp {temp}
.include cell.spice
Xdut vdd 0 bor_n hyst vref outp outn brownout_flag
Vdd vdd 0 pwl(0 0 0.1u 1.2 0.5u 1.2 0.6u {rail})
Vref vref 0 0.6
Vunitn unitn 0 pwl(0 0 0.2u 0 0.201u 1 0.221u 1 0.222u 0)
Vunitp unitp 0 pwl(0 0 1.2u 0 1.201u 1 1.221u 1 1.222u 0)
Boutn outn 0 V = v(vdd) * v(unitn)
Boutp outp 0 V = v(vdd) * v(unitp)
Cbor bor_n 0 50f
Chyst hyst 0 5f
.control
set num_threads=1
option method=gear trtol=1 rshunt=1e12
tran 1n 4.2u 0 2n uic
meas tran asserted find v(xdut.q) at=1.19u
meas tran q find v(xdut.q) at=4.2u
meas tran qb find v(xdut.qb) at=4.2u
meas tran flag find v(bor_n) at=4.2u
echo result $&asserted $&q $&qb $&flag
.endc
.end
'''


def cell(source, qb_pull, bor_pull, path):
    """Write the flag cell with the pulls' lengths and the detector's force cut off."""
    lines = []
    for line in open(source):
        words = line.split()
        if words and words[0].startswith('X') and 'sg13_lv_nmos' in line and words[2] == 'vref':
            nets = words[1:5]
            if 'qw' in nets or 'qb' in nets[:1]:
                line = re.sub(r' l=\S+', f' l={qb_pull}u', line)
            elif 'fw' in nets or nets[0] == 'bor_n':
                line = re.sub(r' l=\S+', f' l={bor_pull}u', line)
        if words and words[0].startswith('X') and words[2] in ('low', 'okay'):
            # Gates of the write devices, as in tests/faults/no_low_rail_guard.patch
            kind = 'nmos' if 'nmos' in line else 'pmos'
            off = {('nmos', 'low'): 'vss', ('pmos', 'okay'): 'vdd', ('nmos', 'okay'): 'vdd', ('pmos', 'low'): 'vss'}
            if words[1] in ('qb', 'q', 'rn', 'rp'):
                words[2] = off[(kind, words[2])]
                line = ' '.join(words) + '\n'
        lines.append(line)
    open(path, 'w').write(''.join(lines))


def trial(arguments):
    """Run one trial and return whether the flag stayed released."""
    folder, case, rail = arguments
    corner, _, sample = case.partition('_s')
    mos, res, temp = CORNERS[corner]
    if sample:
        mos, res = mos + '_mismatch', res + '_mismatch'
    models = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'ngspice', 'models')
    run = os.path.join(folder, f'{case}_{rail:.4f}')
    os.makedirs(run, exist_ok=True)
    open(os.path.join(run, 'run.sp'), 'w').write(DECK.format(case=case, rail=rail, models=models, mos=mos, res=res,
                                                            seed=sample or 1, temp=temp))
    shutil.copy(os.path.join(folder, 'cell.spice'), run)
    shutil.copy(os.path.join(models, '..', '.spiceinit'), run)
    result = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=run, capture_output=True, text=True,
                            env=dict(os.environ, PDK='ihp-sg13g2'))
    found = re.search(r'^result (\S+) (\S+) (\S+) (\S+)$', result.stdout, re.M)
    if not found:
        raise SystemExit(f'pull_study: {run} printed no result')
    asserted, q, qb, flag = (float(x) for x in found.groups())
    if asserted < rail / 2:
        raise SystemExit(f'pull_study: {run}: the assert write did not set the latch')
    return q < rail / 2 < qb, flag > rail / 2


def threshold(arguments):
    """Bisect the highest rail at which the released latch or bor_n does not stay released."""
    folder, case, parts = arguments
    found = {0: None, 1: None}
    for part in parts:
        low, high = 0.50, 0.90
        if trial((folder, case, high))[part] is False:
            found[part] = f'above {high}'
            continue
        if trial((folder, case, low))[part] is True:
            found[part] = f'below {low}'
            continue
        while high - low > 0.002:
            middle = (low + high) / 2
            if trial((folder, case, middle))[part]:
                high = middle
            else:
                low = middle
        found[part] = round(low, 4)
    return case, found[0], found[1]


if len(sys.argv) not in (6, 7):
    print(USAGE)
    sys.exit(2)
source, out, qb_pull, bor_pull, cases = sys.argv[1:6]
parts = {'latch': (0,), 'flag': (1,)}.get(sys.argv[6], None) if len(sys.argv) == 7 else (0, 1)
if parts is None:
    print(USAGE)
    sys.exit(2)
os.makedirs(out, exist_ok=True)
cell(source, float(qb_pull), float(bor_pull), os.path.join(out, 'cell.spice'))
print(f'pull_study: pulls of {qb_pull} um on qb and {bor_pull} um on bor_n, in {out}', flush=True)
with concurrent.futures.ProcessPoolExecutor(os.cpu_count()) as pool:
    results = list(pool.map(threshold, [(out, case, parts) for case in cases.split(',')]))
json.dump(results, open(os.path.join(out, 'thresholds.json'), 'w'))
for case, latch, flag in results:
    print(f'{case}: highest rail that does not stay released: latch {latch}, bor_n {flag}')
