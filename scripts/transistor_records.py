#!/usr/bin/env python3
import csv
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'model'))
import extract  # noqa: E402

RECORDS = ROOT / 'build' / 'records'
RUNS = RECORDS / 'runs'
CONFIG = ROOT / 'model' / 'records.toml'
CORNERS = ['typical', 'slow_cold', 'slow_hot', 'fast_hot']
MODES = ['fast', 'micro']
DIRECTIONS = ['falling', 'rising']
JOBS = '2'

# SIGNOFF SIM RUNS
# name, bench, sweep label, number of runs, extra arguments
SIMULATIONS = [
    ('transfer', 'transfer', 'corner', 4, ['--corner', ','.join(CORNERS)]),
    ('current_temperature', 'idle_current', 'temperature', 5,
     ['--corner', 'typical', '--at', 'temp=-40,0,27,70,105']),
    ('current_corners', 'idle_current', 'corner', 4, ['--corner', ','.join(CORNERS)]),
    ('current_vdd', 'idle_current', 'vdd', 3,
     ['--corner', 'typical', '--at', 'vdd=3.0,3.3,3.6']),
]

FIGURE = re.compile(r'^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$')
CONDITIONS = re.compile(r'^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C')


def fail(message):
    sys.exit('transistor_records: ' + message)


def simulate(name, bench, expected, arguments):
    out = RUNS / name
    command = ['signoff', 'sim', str(CONFIG.relative_to(ROOT)), bench, '-j', JOBS,
               '--samples', '0', '--out', str(out.relative_to(ROOT))] + arguments
    print(' '.join(command), flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (RECORDS / (name + '.log')).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout[-3000:] + result.stderr[-3000:])
        fail('signoff sim %s exited with %d, log in %s.log' % (name, result.returncode, name))
    runs = out / 'spec' / bench
    folders = sorted(path for path in runs.iterdir() if path.is_dir()) if runs.is_dir() else []
    if len(folders) != expected:
        fail('signoff sim %s left %d runs in %s, expected %d'
             % (name, len(folders), runs.relative_to(ROOT), expected))
    print('  %d runs in %.0f s' % (len(folders), time.monotonic() - start), flush=True)
    return folders


def run_conditions(folder):
    first = (folder / 'run.sp').read_text().splitlines()[0]
    match = CONDITIONS.match(first)
    if not match:
        fail('no run conditions in %s/run.sp' % folder)
    return match.group(1), float(match.group(2)), float(match.group(3))


def printed_figures(folder):
    figures = {}
    for line in (folder / 'run.log').read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def extracted_cells(folder):
    cells = []
    for line in (folder / 'cells.spice').read_text().splitlines():
        if line.startswith('* ') and line.endswith(', extracted by Magic'):
            cells.append(line[2:].split(',')[0])
    return ' '.join(sorted(cells))


def need(figures, names, folder):
    missing = [name for name in names if name not in figures]
    if missing:
        fail('%s printed no %s' % (folder, ', '.join(missing)))
    return [figures[name] for name in names]


def read_wrdata(path, columns):
    """Rows of a wrdata file (scale and columns), at least 100 of them."""
    if not path.exists():
        fail('missing waveform file ' + str(path))
    try:
        rows = extract.table(path, columns)
    except ValueError as error:
        fail(str(error))
    if len(rows) < 100:
        fail('only %d points in %s' % (len(rows), path))
    return rows


def write_csv(name, header, rows):
    with open(RECORDS / name, 'w', newline='') as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print('wrote build/records/%s (%d rows)' % (name, len(rows)))


# TRANSFER CURVES
def transfer(folders):
    sweeps, thresholds = [], []
    corners = [folder.name for folder in folders]
    if sorted(corners) != sorted(CORNERS):
        fail('transfer runs %s, expected %s' % (corners, CORNERS))
    for folder in folders:
        figures = printed_figures(folder)
        vdd = run_conditions(folder)[1]
        for mode in MODES:
            falling, rising, hysteresis = need(
                figures, [mode + '_falling_v', mode + '_rising_v', mode + '_hysteresis_mv'], folder)
            thresholds.append((folder.name, mode, vdd, falling, rising, hysteresis,
                               extracted_cells(folder)))
            for direction in DIRECTIONS:
                path = folder / ('transfer_%s_%s.txt' % (mode, direction))
                for _, rail, reset in read_wrdata(path, 2):
                    sweeps.append((folder.name, mode, direction, '%.6f' % rail, '%.6g' % reset))
    write_csv('transfer_sweeps.csv', ['corner', 'mode', 'direction', 'rail_v', 'reset_v'], sweeps)
    write_csv('transfer_thresholds.csv',
              ['corner', 'mode', 'vdd', 'falling_v', 'rising_v', 'hysteresis_mv', 'extracted'],
              thresholds)


# SUPPLY CURRENT
def supply_current(runs):
    rows = []
    for sweep, folders in runs:
        for folder in folders:
            process, vdd, temp = run_conditions(folder)
            corner = folder.name.split('_temp_')[0].split('_vdd_')[0]
            fast, micro, divider = need(
                printed_figures(folder), ['fast_ua', 'micro_ua', 'divider_ua'], folder)
            rows.append((sweep, corner, process, vdd, temp, fast, micro, divider,
                         extracted_cells(folder), folder.name))
    write_csv('supply_current.csv',
              ['sweep', 'corner', 'process', 'vdd', 'temp_c', 'fast_ua', 'micro_ua',
               'divider_ua', 'extracted', 'run'], rows)


# BIAS START-UP
def bias_startup():
    command = ['scripts/blockbench.sh', 'benches/blocks/bias_startup.sp', 'typical']
    print(' '.join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (RECORDS / 'bias_startup.log').write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail('the bias start-up testbench exited with %d, log in bias_startup.log' % result.returncode)
    path = ROOT / 'build' / 'blocks' / 'bias_startup' / 'typical' / 'bias_startup.dat'
    rows = [['%.4g' % value for value in row] for row in read_wrdata(path, 7)]
    write_csv('bias_startup.csv', ['time_s', 'vdd_v', 'vbp_fast_v', 'vbn_fast_v', 'tail_fast_a',
                                   'vbp_micro_v', 'vbn_micro_v', 'tail_micro_a'], rows)


def main():
    RECORDS.mkdir(parents=True, exist_ok=True)
    bias_startup()
    results = {}
    for name, bench, sweep, expected, arguments in SIMULATIONS:
        results[name] = (sweep, simulate(name, bench, expected, arguments))
    transfer(results['transfer'][1])
    supply_current([results[name] for name in results if name.startswith('current_')])


if __name__ == '__main__':
    main()
