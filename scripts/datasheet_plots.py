#!/usr/bin/env python3
import argparse
import csv
import io
import math
import statistics
import sys
import textwrap
from pathlib import Path

import klayout.db as db
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.ticker import NullFormatter, ScalarFormatter
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'layout'))
from view import styled_view  # noqa: E402

CORNERS = ['typical', 'slow_cold', 'slow_hot', 'fast_hot']
MODES = ['fast', 'micro']
MODE_TITLES = {'fast': 'Fast mode', 'micro': 'Micropower mode'}
COLOURS = {'typical': 'black', 'slow_cold': 'tab:blue', 'slow_hot': 'tab:red',
           'fast_hot': 'tab:orange'}
MARKERS = {'typical': 'o', 'slow_cold': 's', 'slow_hot': '^', 'fast_hot': 'D'}
FALLING_LIMITS = (1.065, 1.095)   # V
CURRENT_LIMITS = {'fast': 200.0, 'micro': 4.0}   # uA, typical corner
CELLS = ['preamp_stage1', 'preamp_stage2', 'preamp_stage3', 'preamp_stage4', 'comparator']

plt.rcParams.update({'font.size': 7, 'axes.titlesize': 8, 'legend.fontsize': 6,
                     'lines.linewidth': 1.0, 'lines.markersize': 4})


class InputError(Exception):
    pass


def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# CSV READING
def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError('not finite')
    return value


def optional_number(text):
    return number(text) if text.strip() else None


def whole(text):
    return int(text)


def mode(text):
    if text not in MODES:
        raise ValueError('mode must be fast or micro')
    return text


def word(text):
    if not text.strip():
        raise ValueError('empty')
    return text.strip()


def read_table(path, columns, made_by):
    if not path.is_file():
        raise InputError('missing input %s (%s)' % (shown(path), made_by))
    with open(path, newline='') as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise InputError('%s is empty' % shown(path))
    header = [name.strip() for name in lines[0]]
    absent = [name for name in columns if name not in header]
    if absent:
        raise InputError('%s: header lacks %s' % (shown(path), ', '.join(absent)))
    rows = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise InputError('%s line %d: %d fields, header has %d'
                             % (shown(path), line_number, len(fields), len(header)))
        row = {}
        for name, parse in columns.items():
            text = fields[header.index(name)]
            try:
                row[name] = parse(text)
            except ValueError as error:
                raise InputError('%s line %d: %s = %r (%s)'
                                 % (shown(path), line_number, name, text, error))
        rows.append(row)
    if not rows:
        raise InputError('%s has no rows' % shown(path))
    return rows


def require_modes(rows, path):
    missing = [name for name in MODES if not any(row['mode'] == name for row in rows)]
    if missing:
        raise InputError('%s has no rows for mode %s' % (shown(path), ', '.join(missing)))


def corner_order(names):
    return sorted(set(names), key=lambda name: (CORNERS.index(name) if name in CORNERS
                                                else len(CORNERS), name))


def netlist_words(extracted):
    cells = set(extracted.split())
    if not cells:
        return 'Schematic netlists of every cell'
    if cells == set(CELLS):
        return ('Extracted layout of the preamplifier stages and the comparator, schematics of '
                'the divider, bias and output driver')
    return 'Extracted layout of %s, schematics of the other cells' % ', '.join(sorted(cells))


def footer(figure, text):
    figure.text(0.01, 0.01, textwrap.fill(text, 135), fontsize=5.5, color='0.3', ha='left',
                va='bottom')


def save(figure, output, name):
    path = output / name
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format='png')
    plt.close(figure)

    # A palette of 128 colours keeps the layout picture under 100 kB with no visible change.
    image = Image.open(buffer).convert('RGB').quantize(colors=128)
    image.save(path, optimize=True)
    print('wrote %s (%.0f kB)' % (shown(path), path.stat().st_size / 1000))


# TRANSFER CURVE
def plot_transfer(records, output):
    sweeps_path = records / 'transfer_sweeps.csv'
    levels_path = records / 'transfer_thresholds.csv'
    made_by = 'make records-transistor'
    sweeps = read_table(sweeps_path, {'corner': word, 'mode': mode, 'direction': word,
                                      'rail_v': number, 'reset_v': number}, made_by)
    levels = read_table(levels_path, {'corner': word, 'mode': mode, 'vdd': number,
                                      'falling_v': number,
                                      'rising_v': number, 'hysteresis_mv': number,
                                      'extracted': str}, made_by)
    require_modes(sweeps, sweeps_path)
    require_modes(levels, levels_path)
    corners = corner_order(row['corner'] for row in sweeps)

    figure, axes = plt.subplots(1, 2, figsize=(6, 4), sharey=True)
    for axis, name in zip(axes, MODES):
        axis.axvspan(*FALLING_LIMITS, color='0.93', lw=0)
        for corner in corners:
            for direction, style in (('falling', '-'), ('rising', '--')):
                points = sorted((row['rail_v'], row['reset_v']) for row in sweeps
                                if row['mode'] == name and row['corner'] == corner
                                and row['direction'] == direction)
                if not points:
                    raise InputError('%s: no %s sweep for %s, %s'
                                     % (shown(sweeps_path), direction, name, corner))
                axis.plot([point[0] for point in points], [point[1] for point in points],
                          style, color=COLOURS.get(corner, 'grey'),
                          lw=1.2 if corner == 'typical' else 0.8)

        typical = [row for row in levels if row['mode'] == name and row['corner'] == 'typical']
        if not typical:
            raise InputError('%s: no typical row for %s' % (shown(levels_path), name))
        for value, text, offset in ((typical[0]['falling_v'], 'typical falling %.4f V', -5),
                                    (typical[0]['rising_v'], 'typical rising %.4f V', 5)):
            axis.axvline(value, color='0.4', lw=0.6, ls=':')
            axis.annotate(text % value, (value, 1.6), rotation=90, fontsize=6, ha='center',
                          va='center', xytext=(offset, 0), textcoords='offset points')

        spread = [row for row in levels if row['mode'] == name]
        axis.set_title('%s\nfalling %.4f to %.4f V, hysteresis %.1f to %.1f mV'
                       % (MODE_TITLES[name], min(row['falling_v'] for row in spread),
                          max(row['falling_v'] for row in spread),
                          min(row['hysteresis_mv'] for row in spread),
                          max(row['hysteresis_mv'] for row in spread)), fontsize=7)
        axis.set_xlabel('rail (V)')
        axis.set_xlim(1.05, 1.13)
        axis.set_xticks([1.06, 1.08, 1.10, 1.12])
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel('reset (V)')

    supplies = {row['corner']: row['vdd'] for row in levels}
    handles = [Line2D([], [], color=COLOURS.get(corner, 'grey'),
                      label='%s, %.1f V' % (corner, supplies.get(corner, math.nan)))
               for corner in corners]
    handles += [Line2D([], [], color='0.3', ls='-', label='falling sweep, from 1.13 V'),
                Line2D([], [], color='0.3', ls='--', label='rising sweep, from 1.05 V'),
                Patch(color='0.93', label='falling-threshold limits')]
    figure.legend(handles=handles, loc='lower center', ncol=4, frameon=False,
                  bbox_to_anchor=(0.5, 0.06))
    footer(figure, 'Transistor runs of make records-transistor (signoff sim, bench transfer), '
           'corners %s. %s.'
           % (', '.join(corners), netlist_words(levels[0]['extracted'])))
    figure.tight_layout(rect=(0, 0.15, 1, 1))
    save(figure, output, 'transfer.png')


# DELAY AGAINST OVERDRIVE
def plot_delay(records, output):
    model_path = records / 'delay_overdrive.csv'
    points_path = records / 'delay_points.csv'
    made_by = 'make records'
    model = read_table(model_path, {'corner': word, 'mode': mode, 'overdrive_mv': number,
                                    'model_ns': number}, made_by)
    points = read_table(points_path, {'corner': word, 'mode': mode, 'overdrive_mv': number,
                                      'transistor_ns': number, 'netlist': word}, made_by)
    require_modes(model, model_path)
    for rows, path in ((model, model_path), (points, points_path)):
        if any(row['overdrive_mv'] <= 0 for row in rows):
            raise InputError('%s holds an overdrive at or below 0 mV, which a log axis cannot '
                             'show' % shown(path))

    figure, axes = plt.subplots(1, 2, figsize=(6, 4))
    for axis, name in zip(axes, MODES):
        for corner in corner_order(row['corner'] for row in model if row['mode'] == name):
            line = sorted((row['overdrive_mv'], row['model_ns']) for row in model
                          if row['mode'] == name and row['corner'] == corner)
            axis.plot([point[0] for point in line], [point[1] for point in line],
                      color=COLOURS.get(corner, 'grey'), label=corner + ', model')
        for corner in corner_order(row['corner'] for row in points if row['mode'] == name):
            marks = [(row['overdrive_mv'], row['transistor_ns']) for row in points
                     if row['mode'] == name and row['corner'] == corner]
            axis.plot([point[0] for point in marks], [point[1] for point in marks],
                      MARKERS.get(corner, 'x'), color=COLOURS.get(corner, 'grey'),
                      mfc='none', label=corner + ', transistor')
        axis.set_xscale('log')
        axis.set_xlim(5, 200)
        axis.set_xticks([5, 10, 20, 50, 100, 200])
        axis.xaxis.set_major_formatter(ScalarFormatter())
        axis.xaxis.set_minor_formatter(NullFormatter())
        axis.set_ylim(0, None)
        axis.set_title(MODE_TITLES[name])
        axis.set_xlabel('final rail level below 1.08 V (mV)')
        axis.set_ylabel('delay to reset (ns)')
        axis.grid(True, which='both', lw=0.3)
        axis.legend(frameon=False)
    footer(figure, 'Rail step from 1.15 V with a 1 ns edge, delay from the rail crossing 1.08 V to '
           'reset at vdd/2. Lines: model with parameters from the block runs at each corner, %s. '
           'Markers: whole-detector transistor runs at typical (%s), %s.'
           % (shown(model_path), points[0].get('netlist', 'netlist not recorded'), shown(points_path)))
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, output, 'delay_overdrive.png')


# THRESHOLD AGAINST TEMPERATURE
def plot_threshold_temperature(records, output):
    path = records / 'threshold_temperature.csv'
    rows = read_table(path, {'temp_c': number, 'mode': mode, 'sample': whole,
                             'model_v': number, 'transistor_v': optional_number}, 'make records')
    require_modes(rows, path)

    figure, axes = plt.subplots(1, 2, figsize=(6, 4.6), sharey=True)
    extremes = list(FALLING_LIMITS)
    for axis, name in zip(axes, MODES):
        ours = [row for row in rows if row['mode'] == name]
        temperatures = sorted(set(row['temp_c'] for row in ours))
        line, lower, upper = [], [], []
        for temp in temperatures:
            nominal = [row['model_v'] for row in ours if row['temp_c'] == temp and row['sample'] == 0]
            drawn = [row['model_v'] for row in ours if row['temp_c'] == temp and row['sample'] > 0]
            if len(nominal) != 1 or len(drawn) < 2:
                raise InputError('%s: %s at %g C needs one sample 0 and at least two mismatch '
                                 'samples, has %d and %d' % (shown(path), name, temp,
                                                             len(nominal), len(drawn)))
            mean, sigma = statistics.mean(drawn), statistics.stdev(drawn)
            line.append(nominal[0])
            lower.append(mean - 3 * sigma)
            upper.append(mean + 3 * sigma)
        samples = len(set(row['sample'] for row in ours if row['sample'] > 0))
        axis.fill_between(temperatures, lower, upper, color='tab:blue', alpha=0.2, lw=0,
                          label='model, mean +-3 sigma of %d samples' % samples)
        axis.plot(temperatures, line, color='tab:blue', label='model, no mismatch')
        nominal = [(row['temp_c'], row['transistor_v']) for row in ours
                   if row['transistor_v'] is not None and row['sample'] == 0]
        drawn = [(row['temp_c'], row['transistor_v']) for row in ours
                 if row['transistor_v'] is not None and row['sample'] > 0]
        if drawn:
            axis.plot([point[0] for point in drawn], [point[1] for point in drawn], '.',
                      color='0.5', ms=2, label='transistor, mismatch samples')
        if nominal:
            axis.plot([point[0] for point in nominal], [point[1] for point in nominal], 'o',
                      color='black', mfc='none', label='transistor, no mismatch')
        for limit in FALLING_LIMITS:
            axis.axhline(limit, color='tab:red', ls='--', lw=0.8)
        axis.text(temperatures[0], FALLING_LIMITS[1], ' limit %.3f V' % FALLING_LIMITS[1],
                  va='bottom', fontsize=6, color='tab:red')
        axis.text(temperatures[0], FALLING_LIMITS[0], ' limit %.3f V' % FALLING_LIMITS[0],
                  va='top', fontsize=6, color='tab:red')
        axis.set_title(MODE_TITLES[name])
        axis.set_xlabel('temperature (C)')
        axis.grid(True, lw=0.3)
        extremes += lower + upper + [point[1] for point in nominal + drawn]
    axes[0].set_ylabel('falling threshold (V)')
    axes[0].set_ylim(min(extremes) - 0.005, max(extremes) + 0.005)
    legend = {}
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            legend.setdefault(label, handle)
    figure.legend(legend.values(), legend.keys(), loc='lower center', ncol=2, frameon=False,
                  bbox_to_anchor=(0.5, 0.085))
    footer(figure, 'Band and line: model, typical process at 3.3 V. Points: whole-detector transistor '
           'runs made by the same model bench runs, with the same seeds. Under mismatch the block '
           'runs and the whole detector draw their devices apart, so the band and the points '
           'compare in spread only, not sample by sample. From %s.' % shown(path))
    figure.tight_layout(rect=(0, 0.19, 1, 1))
    save(figure, output, 'threshold_temperature.png')


# SUPPLY CURRENT
def plot_supply_current(records, output):
    path = records / 'supply_current.csv'
    rows = read_table(path, {'sweep': word, 'corner': word, 'vdd': number, 'temp_c': number,
                             'fast_ua': number, 'micro_ua': number, 'extracted': str},
                      'make records-transistor')
    by_temperature = sorted((row for row in rows if row['sweep'] == 'temperature'),
                            key=lambda row: row['temp_c'])
    by_corner = [row for row in rows if row['sweep'] == 'corner']
    by_vdd = sorted((row for row in rows if row['sweep'] == 'vdd'), key=lambda row: row['vdd'])
    if len(by_temperature) < 2 or not by_corner:
        raise InputError('%s needs a temperature sweep and corner points' % shown(path))

    figure, axes = plt.subplots(1, 2, figsize=(6, 4))
    for axis, name in zip(axes, MODES):
        column = name + '_ua'
        axis.plot([row['temp_c'] for row in by_temperature],
                  [row[column] for row in by_temperature], '-o', color='black', ms=3,
                  label='typical process, %.1f V' % by_temperature[0]['vdd'])
        for row in sorted(by_corner, key=lambda row: CORNERS.index(row['corner'])
                          if row['corner'] in CORNERS else len(CORNERS)):
            axis.plot(row['temp_c'], row[column], MARKERS.get(row['corner'], 'x'),
                      color=COLOURS.get(row['corner'], 'grey'), mfc='none', ms=6,
                      label='%s (%.1f V, %g C)' % (row['corner'], row['vdd'], row['temp_c']))
        limit = CURRENT_LIMITS[name]
        axis.axhline(limit, color='tab:red', ls='--', lw=0.8)
        axis.text(-40, limit, ' limit %g uA' % limit, va='bottom', fontsize=6,
                  color='tab:red')
        values = [row[column] for row in rows] + [limit]
        span = max(values) - min(values)
        axis.set_ylim(min(values) - 0.4 * span, max(values) + 0.15 * span)
        if by_vdd:
            axis.text(0.97, 0.04, 'typical, %g C, against vdd:\n' % by_vdd[0]['temp_c']
                      + '\n'.join('%.1f V: %.2f uA' % (row['vdd'], row[column]) for row in by_vdd),
                      transform=axis.transAxes, ha='right', va='bottom', fontsize=6)
        axis.set_title(MODE_TITLES[name])
        axis.set_xlabel('temperature (C)')
        axis.set_ylabel('supply current (uA)')
        axis.grid(True, lw=0.3)
        axis.legend(loc='lower left', frameon=False)
    footer(figure, 'Transistor runs of make records-transistor (signoff sim, bench idle_current), '
           'vdd plus rail current at a 1.2 V rail. %s.' % netlist_words(rows[0]['extracted']))
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, output, 'supply_current.png')


# CORE LAYOUT
def render_cell(path, scale):
    view = styled_view(path)
    box = view.active_cellview().cell.dbbox()
    width, height = round(box.width() * scale), round(box.height() * scale)
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0, db.DBox(box))
    return box, plt.imread(io.BytesIO(pixels.to_png_data()), format='png')


def plot_layout(layout, output):
    path = layout / 'polder_watch.gds'
    if not path.is_file():
        raise InputError('missing input %s (make layout)' % shown(path))
    box, image = render_cell(path, 4.0)
    figure, axis = plt.subplots(figsize=(6, 3.9))
    axis.imshow(image, extent=(0, box.width(), 0, box.height()), interpolation='antialiased')
    axis.set_aspect('equal')
    axis.axis('off')
    axis.set_title('polder_watch, %.2f x %.2f um (%.0f um2)' % (box.width(), box.height(),
                                                                   box.width() * box.height()))
    footer(figure, 'Top cell from make layout (layout/top.py, %s), rendered with KLayout: NWell, '
           'Activ, GatPoly, Metal1 to TopMetal2, MIM.' % shown(path))
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, output, 'layout.png')


# BIAS START-UP
def plot_bias_startup(records, output):
    path = records / 'bias_startup.csv'
    rows = read_table(path, {name: number for name in (
        'time_s', 'vdd_v', 'vbp_fast_v', 'vbn_fast_v', 'tail_fast_a', 'vbp_micro_v', 'vbn_micro_v',
        'tail_micro_a')}, 'make records-transistor')
    time_us = [row['time_s'] * 1e6 for row in rows]
    figure, axes = plt.subplots(2, 2, figsize=(6, 4), sharex=True)
    for column, (name, unit, scale) in enumerate((('fast', 'uA', 1e6), ('micro', 'nA', 1e9))):
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time_us, [row['vdd_v'] for row in rows], color='0.5', label='vdd')
        top.plot(time_us, [row['vbp_%s_v' % name] for row in rows], color='tab:blue', label='vbp')
        top.plot(time_us, [row['vbn_%s_v' % name] for row in rows], color='tab:orange', label='vbn')
        top.set_title(MODE_TITLES[name])
        top.set_ylabel('V')
        top.legend(frameon=False)
        bottom.plot(time_us, [row['tail_%s_a' % name] * scale for row in rows], color='black')
        bottom.set_ylabel('PMOS unit current (%s)' % unit)
        bottom.set_xlabel('time (us)')
        for axis in (top, bottom):
            axis.grid(True, lw=0.3)
    footer(figure, 'Bias cell schematic with 1 uA into iref while vdd ramps from 0 V in 20 us, '
           'typical corner, block testbench benches/blocks/bias_startup.sp (make records-transistor, '
           '%s).' % shown(path))
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, output, 'bias_startup.png')


PLOTS = {
    'bias_startup': lambda arguments: plot_bias_startup(arguments.records, arguments.out),
    'transfer': lambda arguments: plot_transfer(arguments.records, arguments.out),
    'delay_overdrive': lambda arguments: plot_delay(arguments.records, arguments.out),
    'threshold_temperature': lambda arguments: plot_threshold_temperature(arguments.records,
                                                                          arguments.out),
    'supply_current': lambda arguments: plot_supply_current(arguments.records, arguments.out),
    'layout': lambda arguments: plot_layout(arguments.layout, arguments.out),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('plots', nargs='*', metavar='PLOT',
                        help='%s (default: all)' % ', '.join(PLOTS))
    parser.add_argument('--records', type=Path, default=ROOT / 'build' / 'records')
    parser.add_argument('--layout', type=Path, default=ROOT / 'build' / 'layout')
    parser.add_argument('--out', type=Path, default=ROOT / 'doc' / 'datasheet')
    arguments = parser.parse_args()
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error('unknown plot %s' % ', '.join(unknown))
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Every plot whose inputs are there is made, and each missing or garbled input fails the run.
    errors = []
    for name in arguments.plots or list(PLOTS):
        try:
            PLOTS[name](arguments)
        except InputError as error:
            errors.append('%s: %s' % (name, error))
    for error in errors:
        print('datasheet_plots: ' + error, file=sys.stderr)
    if errors:
        sys.exit(1)


if __name__ == '__main__':
    main()
