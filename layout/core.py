#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / 'build' / 'netlist'
LAYOUT = Path(os.environ.get('CORE_LAYOUT', ROOT / 'build' / 'layout'))  # a scratch folder while drawing
MAGICRC = Path(os.environ['PDK_ROOT']) / 'ihp-sg13g2' / 'libs.tech' / 'magic' / 'ihp-sg13g2.magicrc'

UNIT = 200  # Magic internal units per um

# WIRING SCHEME
# Every unit is one generated device. Source and drain stubs (metal2) run down to one metal3
# strap per net below the row, gate stubs run up to the gate straps above it, and every strap ends
# on a metal2 spine of its net beside the rows, on the left or the right. A diode joins its gate
# to its drain above the device, and an inner net on a single strap has no spine.
PITCH = 200           # strap and spine pitch, wide to keep the coupling between outputs low
STRAP = 40            # strap and spine width
END = 50              # strap and spine run past their last via, the kit's endcap enclosure
SPINE_MIN = 160       # keeps the shortest spine above the metal2 minimum area
STUB = 40             # stub width, as the generator's via columns
VIA = 40              # via2 and via1 pad
CONTACT_LENGTH = 0.6  # um, keeps the metal1 column above its minimum area
FINGER_GAP = 120      # between generated device outlines
STRAP_CLEARANCE = 120 # from a device to its first strap
TAP_HEIGHT = 100
ROW_GAP = 500         # keeps wells of different nets 1.8 um apart
WELL_MARGIN = 130     # just over the generator's own n-well enclosure of p+ diffusion (0.62 um)
CHANNEL_GAP = 300
SIGNAL_SPACE = 100    # extra space on each side of a signal strap or spine
SIGNALS = {'outp', 'outn', 'common', 'load_inp', 'load_inn', 'sink', 'decision'}

# COLUMNS
# A column stands right of the right spines, with its top level with the top row. Its units are
# stacked bottom up on one axis, a series node runs on metal2 beside the units, every gate line is
# one vertical metal2 line through the gate pads, and the column's nets reach their spines over
# metal3 buses above the top row.
UNIT_GAP = 60         # between stacked units, poly end to poly end
LINK_OFFSET = 30      # a link runs just outside its stripe, clear of the gate pad beside it
TIE_GAP = 200         # from a unit to the column's tie
BAR = 52              # metal1 bar from rail columns to the tie, under the 0.3 um of the wide-line rule
COLUMN_SPACE = 200    # from an NMOS column to the next column's well


def um(value):
    return '%.3fum' % (value / UNIT)


# NETLIST
class Device:
    def __init__(self, name, kind, drain, gate, source, bulk, w, l, ng):
        self.name, self.kind = name, kind
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.w, self.l, self.ng = w, l, ng

    @property
    def finger_w(self):
        # The generator grows each half width on the 5 nm grid, so fingers are drawn on 10 nm.
        return round(self.w / self.ng, 2)


def read_netlist(cell):
    ports, devices = [], {}
    for line in (NETLIST / (cell + '.spice')).read_text().splitlines():
        if line.startswith('.subckt'):
            ports = line.split()[2:]
        match = re.match(r'X([\w\[\]]+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_(nmos|pmos)\s+(.*)', line)
        if match:
            params = dict(re.findall(r'(\w+)=([0-9.e+-]+)', match[7]))
            devices[match[1]] = Device(match[1], match[6], match[2], match[3], match[4], match[5],
                                       float(params['w']), float(params['l']), int(params.get('ng', 1)))
    return ports, devices


# PLACEMENT HELPERS
# A row is a list of units. A unit is one generated device of one or more fingers, so the fingers
# of a unit share their source and drain.
def every(name):
    return [('all', name)]


def half(name):
    return [('half', name)]


def fingers(name, count):
    return [(name, count)]


def interleave(first, second, center=None):
    return [('interleave', first, second, center)]


def dummy(name):
    return [('dummy', name)]


def expand(sequence, devices):
    units = []
    for item in sequence:
        if item[0] == 'all':
            units.append((item[1], devices[item[1]].ng))
        elif item[0] == 'half':
            units.append((item[1], devices[item[1]].ng // 2))
        elif item[0] == 'dummy':
            # A dummy inside a row keeps the size of the device named.
            units.append(item)
        elif item[0] == 'interleave':
            _, first, second, center = item
            count = devices[first].ng
            assert devices[second].ng == count, (first, second)
            # Two-finger units share their drain between the fingers and keep the source outside.
            size = 2 if count % 2 == 0 else 1
            first_half = ['ABBA'[index % 4] for index in range(count // size)]
            mirror = ['B' if side == 'A' else 'A' for side in reversed(first_half)]
            pick = {'A': first, 'B': second}
            units += [(pick[side], size) for side in first_half]
            if center:
                units.append((center, devices[center].ng))
            units += [(pick[side], size) for side in mirror]
        else:
            units.append(item)
    return units


def drawn_fingers(sequence, devices, name):
    return sum(count for unit, count in expand(sequence, devices) if unit == name)


class Row:
    def __init__(self, kind, rail, *sequence, right=False):
        self.kind, self.rail, self.right = kind, rail, right  # right: flush with the other right rows
        self.sequence = [item for part in sequence for item in part]


class Column:
    def __init__(self, kind, rail, *sequence, tie='left'):
        self.kind, self.rail, self.tie = kind, rail, tie  # units bottom up, tie beside them
        self.sequence = [item for part in sequence for item in part]


def slot(name, count, devices):
    if name == 'dummy':
        return 'dummy', devices[count], 1
    return 'device', devices[name], count


# PLACEMENT PLANS
# Rows are listed top to bottom. Each row takes a dummy at both ends, tied to its rail.
# Spines: nets on the left and on the right, nearest the rows first; a net on both sides gets two.
# The same lists set the order of the straps in each channel, so inner nets are listed too.
STAGE = dict(
    rows=[
        Row('pmos', 'vdd', half('M1'), every('M9'), half('M1')),
        Row('pmos', 'common', interleave('M2', 'M3')),
        Row('nmos', 'vss', every('M6'), interleave('M4', 'M5', center='M8'), every('M7')),
        Row('nmos', 'vss', half('M10'), every('M11'), every('M12'), half('M10')),
    ],
    left=['outn', 'inp', 'common', 'vss', 'vdd', 'vbn', 'replica'],
    right=['outp', 'inn', 'common', 'vss', 'vdd', 'vbp', 'clamp_gate'],
)

COMPARATOR = dict(
    rows=[
        Row('pmos', 'vdd', every('Mtail')),
        Row('pmos', 'common', interleave('M1', 'M2')),
        Row('nmos', 'vss', fingers('M5', 2), fingers('M3', 2), fingers('M4', 1), every('Mclamp'),
            fingers('M3', 1), fingers('M4', 2), fingers('M6', 2)),
        Row('nmos', 'vss', every('M8'), every('Mcascode'), every('Mhold'), right=True),
        Row('pmos', 'vdd', every('Mready_feed'), every('Mready_pair'), every('Mrep'), every('Mready_load'),
            every('Mpull'), every('M11'), right=True),
        Row('nmos', 'vss', every('Mstarve'), every('M12'), right=True),
        Row('nmos', 'vss', every('Mshift'), every('Mreplica'), every('Mready_diode'), every('Mready'),
            every('Mpermit')),
        # Mpermit_up is placed in a separate row below the decision rows, because a watch_ok gate strap
        # in the Mready_load row would make that row taller and lengthen the decision spine that crosses it.
        Row('pmos', 'vdd', every('Mpermit_up')),
    ],
    left=['load_inp', 'sink', 'starve', 'inp', 'common', 'clamp_gate', 'replica', 'ready_b', 'ready', 'ready_top',
          'ready_src', 'vss', 'vdd', 'vbn'],
    right=['decision', 'load_inn', 'out', 'inn', 'common', 'vss', 'vdd', 'vbp', 'watch_ok'],
)

BIAS = dict(
    rows=[
        # Inner dummies keep the pin inverter and the switches off the ends of the mirror devices.
        Row('pmos', 'vdd', fingers('Mvbp', 1), every('Mvbn_feed'), fingers('Mvbp', 1), dummy('Mvbp'), every('Minvp')),
        Row('nmos', 'vss', fingers('Mfast', 2), every('Mref'), fingers('Mfast', 2)),
        Row('nmos', 'vss', every('Mvbn'), dummy('Mvbn'), every('Smicro'), every('Sground'), every('Sfast'),
            every('Minvn')),
    ],
    columns=[
        Column('nmos', 'vss', *[every('Mmicro%d' % index) for index in range(1, 16)], tie='left'),
        Column('pmos', 'vdd', *[fingers('Mdecouple', 2)] * 3, tie='right'),
    ],
    left=['fast_gate', 'fastb', 'fast', 'vss', 'vdd'],
    right=['vbn', 'vbp', 'iref', 'micro_leg', 'vss', 'vdd'],
)

OUTPUT_DRIVER = dict(
    rows=[
        Row('pmos', 'vdd', every('M1'), every('M5'), every('M3'), every('M7')),
        Row('nmos', 'vss', every('M2'), every('M6'), every('M4'), every('M8')),
    ],
    left=['in', 'first', 'vss', 'vdd'],
    right=['reset', 'hyst', 'hystb', 'vss', 'vdd'],
)

PLANS = {'preamp_stage%d' % stage: STAGE for stage in (1, 2, 3, 4)}
PLANS['comparator'] = COMPARATOR
PLANS['bias'] = BIAS
PLANS['output_driver'] = OUTPUT_DRIVER


# GENERATED DEVICES
def coverage(w):
    # Contact columns cover only the middle of each finger, at least CONTACT_LENGTH, because the
    # full-height metal1 columns couple to the neighbouring source and drain columns.
    return min(100, max(8, math.ceil(100 * CONTACT_LENGTH / w)))


def generate(keys):
    script = ['drc off', 'cellname create scratch', 'load scratch', 'box 0 0 0 0']
    for index, (kind, w, l, nf) in enumerate(keys):
        script += [
            'set params [sg13g2::sg13_hv_%s_defaults]' % kind,
            'dict set params w %g' % w,
            'dict set params l %g' % l,
            'dict set params nf %d' % nf,
            'dict set params guard 0',
            'dict set params botc 0',
            'dict set params diffcov %d' % coverage(w),
            'dict set params viasrc %d' % coverage(w),
            'dict set params viadrn %d' % coverage(w),
            'set inst [magic::gencell sg13g2::sg13_hv_%s device%d {*}$params]' % (kind, index),
        ]
    script += ['writeall force', 'quit -noprompt']
    run_magic(script, 'devices.tcl')
    uses = re.findall(r'^use (\S+)\s+device(\d+)$', (LAYOUT / 'scratch.mag').read_text(), re.M)
    names = {keys[int(index)]: name for name, index in uses}
    if len(names) != len(keys):
        sys.exit('device generation failed for %s' % sorted(set(keys) - set(names)))
    return {key: read_device(name) for key, name in names.items()}


def read_device(name):
    layers, layer = {}, None
    for line in (LAYOUT / (name + '.mag')).read_text().splitlines():
        if line.startswith('<< '):
            layer = line[3:-3]
        elif line.startswith('rect '):
            layers.setdefault(layer, []).append([int(value) for value in line.split()[1:5]])
    outline = [rect for layer, rects in layers.items() if layer not in ('nwell', 'checkpaint') for rect in rects]
    diffusion = [rect for layer, rects in layers.items() if 'diff' in layer or layer.endswith('mos') for rect in rects]
    contacts = [rect for layer, rects in layers.items() if layer.endswith('diffc') for rect in rects]
    gates = layers['polycont']
    columns = sorted((rect[0] + rect[2]) // 2 for rect in contacts)
    stripes = [rect for rect in layers['metal2'] + layers['via1'] if (rect[0] + rect[2]) // 2 in columns]
    pads = [rect for rect in layers['metal2'] if (rect[0] + rect[2]) // 2 not in columns]
    return dict(
        name=name,
        left=min(rect[0] for rect in outline), right=max(rect[2] for rect in outline),
        bottom=min(rect[1] for rect in diffusion), top=max(rect[3] for rect in diffusion),
        floor=min(rect[1] for rect in outline), ceiling=max(rect[3] for rect in outline),
        stripe_bottom=min(rect[1] for rect in stripes),
        stripe_top=max(rect[3] for rect in stripes),
        pad_left=min(rect[0] for rect in pads), pad_right=max(rect[2] for rect in pads),
        pad_bottom=min(rect[1] for rect in pads),
        pad_top=max(rect[3] for rect in layers['metal2']),
        columns=columns,
        gates=sorted(((rect[0] + rect[2]) // 2, (rect[1] + rect[3]) // 2) for rect in gates),
    )


# CELL DRAWING
class Drawing:
    def __init__(self):
        self.lines = []

    def box(self, x0, y0, x1, y1):
        self.lines.append('box %s %s %s %s' % (um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append('paint ' + layer)

    def label(self, net, layer, x0, y0, x1, y1, port=None):
        self.box(x0, y0, x1, y1)
        self.lines.append('label %s c %s' % (net, layer))
        if port:
            self.lines.append('port make %d' % port)


def column_nets(device, count, mirrored):
    # Even units keep the source on both outer columns, so the drain gets the fewest columns.
    if count % 2 == 0 or mirrored:
        first, second = device.source, device.drain
    else:
        first, second = device.drain, device.source
    return [first if index % 2 == 0 else second for index in range(count + 1)]


def diode(device):
    return device.gate == device.drain


def place_row(row, devices, library):
    units = expand(row.sequence, devices)
    first, last = devices[units[0][0]], devices[units[-1][0]]
    slots = [('dummy', first, 1)] + [slot(name, count, devices) for name, count in units] + [('dummy', last, 1)]
    placed, x = [], 0
    for index, (role, device, count) in enumerate(slots):
        geometry = library[(device.kind, device.finger_w, device.l, count)]
        x -= geometry['left']
        if role == 'dummy':
            nets, gate = [row.rail, row.rail], row.rail
        else:
            # Units right of centre are drawn source first, so each side is the mirror of the other.
            nets, gate = column_nets(device, count, index >= len(slots) / 2), device.gate
        placed.append(dict(x=x, geometry=geometry, columns=nets, gate=gate, diode=role == 'device' and diode(device)))
        x += geometry['right'] + FINGER_GAP
    width = x - FINGER_GAP
    for unit in placed:
        unit['x'] -= width // 2
    return placed


def orient(device, count, below, rail, tie):
    # A series node stays on the side where the unit below has it, and the first unit puts its
    # rail on the side of the tie.
    nets = column_nets(device, count, False)
    if count != 1:
        return nets
    options = [nets, nets[::-1]]
    if below:
        for option in options:
            if rail != option[0] == below[0] or rail != option[-1] == below[-1]:
                return option
    side = 0 if tie == 'left' else -1
    return next((option for option in options if option[side] == rail), nets)


def column_units(column, devices, library):
    units, below = [], None
    for name, count in expand(column.sequence, devices):
        device = devices[name]
        nets = orient(device, count, below, column.rail, column.tie)
        geometry = library[(device.kind, device.finger_w, device.l, count)]
        y = 0
        if units:
            y = units[-1]['y'] + units[-1]['geometry']['ceiling'] + UNIT_GAP - geometry['floor']
        units.append(dict(device=device, geometry=geometry, columns=nets, y=y))
        below = nets
    return units


def column_buses(column, units):
    top, below = units[-1], units[-2]['columns'] if len(units) > 1 else []
    nets = {unit['device'].gate for unit in units} | {column.rail}
    return nets | {net for net in top['columns'] if net != column.rail and net not in below}


def draw_column(cell, column, units, start, top, bus_y, draw):
    left = min(unit['geometry']['left'] for unit in units)
    right = max(unit['geometry']['right'] for unit in units)
    margin = WELL_MARGIN if column.kind == 'pmos' else 0
    if column.tie == 'left':
        tie_x = start + margin
        axis = tie_x + TAP_HEIGHT + TIE_GAP - left
    else:
        axis = start + margin - left
        tie_x = axis + right + TIE_GAP
    shift = top - margin - max(unit['y'] + unit['geometry']['top'] for unit in units)
    for unit in units:
        unit['y'] += shift
    risers = []

    def rise(net, x, y):
        draw.paint('metal2', x - STUB // 2, y, x + STUB // 2, bus_y[net] + VIA // 2 + 10)
        draw.paint('via2', x - VIA // 2, bus_y[net] - VIA // 2, x + VIA // 2, bus_y[net] + VIA // 2)
        risers.append((net, bus_y[net], x))

    # UNITS AND SERIES LINKS
    for index, unit in enumerate(units):
        geometry, y = unit['geometry'], unit['y']
        draw.lines.append('getcell %s child 0 0 parent %s %s' % (geometry['name'], um(axis), um(y)))
        below = units[index - 1] if index else None
        above = units[index + 1] if index + 1 < len(units) else None
        for side, sign in ((0, -1), (-1, 1)):
            net, x = unit['columns'][side], axis + geometry['columns'][side] + sign * LINK_OFFSET
            if net == column.rail:
                continue
            if below and below['columns'][side] == net:
                draw.paint('metal2', x - STUB // 2, below['y'] + below['geometry']['stripe_bottom'],
                           x + STUB // 2, y + geometry['stripe_top'])
            elif not above:
                rise(net, x, y + geometry['stripe_bottom'])
            elif above['columns'][side] != net:
                sys.exit('%s: %s of %s has no way out of the column' % (cell, net, unit['device'].name))
        if any(net != column.rail for net in unit['columns'][1:-1]):
            sys.exit('%s: inner columns of %s must be on the rail' % (cell, unit['device'].name))

        # Rail columns reach the tie on a metal1 bar across the unit.
        pairs = list(zip(geometry['columns'], unit['columns']))
        if column.tie == 'right':
            pairs.reverse()
        reach = 0
        while reach < len(pairs) and pairs[reach][1] == column.rail:
            reach += 1
        if any(net == column.rail for _, net in pairs[reach:]):
            sys.exit('%s: a rail column of %s is cut off from the tie' % (cell, unit['device'].name))
        # The generator's stripe on a rail column is left on its own, so it is lengthened to the metal2 minimum area.
        for offset, net in pairs[:reach]:
            draw.paint('metal2', axis + offset - STUB // 2, y + geometry['stripe_bottom'] - 30,
                       axis + offset + STUB // 2, y + geometry['stripe_top'])
        if reach:
            edge = axis + pairs[reach - 1][0] + (30 if column.tie == 'left' else -30)
            middle = y + (geometry['stripe_bottom'] + geometry['stripe_top']) // 2
            draw.paint('metal1', tie_x + TAP_HEIGHT // 2, middle - BAR // 2, edge, middle + BAR // 2)

    # GATE LINES
    gates = {unit['device'].gate for unit in units}
    if len(gates) != 1 or len({tuple(unit['geometry']['gates']) for unit in units}) != 1:
        sys.exit('%s: every unit of a column must share its gate net and gate positions' % cell)
    gate = gates.pop()
    for gate_x, _ in units[0]['geometry']['gates']:
        rise(gate, axis + gate_x, units[0]['y'] + units[0]['geometry']['pad_bottom'])

    # TIE AND WELL
    low = min(unit['y'] + unit['geometry']['bottom'] for unit in units)
    high = max(unit['y'] + unit['geometry']['top'] for unit in units)
    diffusion, contact = ('hvnsd', 'hvnsc') if column.kind == 'pmos' else ('hvpsd', 'hvpsc')
    draw.paint(diffusion, tie_x, low, tie_x + TAP_HEIGHT, high)
    draw.paint(contact, tie_x + 34, low + 34, tie_x + TAP_HEIGHT - 34, high - 34)
    draw.paint('metal1', tie_x + 14, low + 14, tie_x + TAP_HEIGHT - 14, high - 14)
    tie_centre = tie_x + TAP_HEIGHT // 2
    draw.paint('via1', tie_centre - VIA // 2, high - 40 - VIA, tie_centre + VIA // 2, high - 40)
    rise(column.rail, tie_centre, high - 40 - VIA - 10)
    extent = (min(tie_x, axis + left), max(tie_x + TAP_HEIGHT, axis + right))
    if column.kind == 'pmos':
        draw.paint('nwell', extent[0] - WELL_MARGIN, low - WELL_MARGIN, extent[1] + WELL_MARGIN, high + WELL_MARGIN)
    return extent[1] + margin, risers


def stack(nets, start):
    # Coupling between straps loads the outputs more than strap width does.
    ys, y = {}, start
    for index, net in enumerate(nets):
        if index and (net in SIGNALS or nets[index - 1] in SIGNALS):
            y += SIGNAL_SPACE
        ys[net] = y
        y += PITCH
    return ys, y - start


def draw_cell(cell, library, inner=()):
    # Inner nets listed in inner get a spine and a label as a port does.
    ports, devices = read_netlist(cell)
    ports = ports + [net for net in inner if net not in ports]
    plan = PLANS[cell]
    draw = Drawing()
    rows = [place_row(row, devices, library) for row in plan['rows']]

    # RIGHT-ALIGNED ROWS
    def right_edge(placed):
        return max(unit['x'] + unit['geometry']['right'] for unit in placed)

    flush = [placed for row, placed in zip(plan['rows'], rows) if row.right]
    if flush:
        edge = max(right_edge(placed) for placed in flush)
        for placed in flush:
            shift = edge - right_edge(placed)
            for unit in placed:
                unit['x'] += shift
    for name, device in devices.items():
        drawn = sum(drawn_fingers(part.sequence, devices, name) for part in plan['rows'] + plan.get('columns', []))
        if drawn != device.ng:
            sys.exit('%s: the plan draws %d fingers of %s, the schematic has %d' % (cell, drawn, name, device.ng))
    order = plan['left'] + [net for net in plan['right'] if net not in plan['left']]

    # ROWS, BOTTOM UP
    straps = []
    taps = []
    y = 0
    bands = []
    for row, placed in reversed(list(zip(plan['rows'], rows))):
        sd_nets = sorted({net for unit in placed for net in unit['columns']}, key=order.index)
        gate_nets = sorted({unit['gate'] for unit in placed if not unit['diode']}, key=order.index)
        sd_y, sd_height = stack(sd_nets, y)
        # Units stand on one diffusion line, which keeps the source and drain stubs short.
        base = y + sd_height + STRAP_CLEARANCE
        for unit in placed:
            unit['y'] = base - unit['geometry']['bottom']
        pad_top = max(unit['y'] + unit['geometry']['pad_top'] for unit in placed)
        gate_y, gate_height = stack(gate_nets, pad_top + STRAP_CLEARANCE)
        tap_y = pad_top + STRAP_CLEARANCE + gate_height + STRAP_CLEARANCE
        y = tap_y + TAP_HEIGHT + ROW_GAP

        for unit in placed:
            geometry = unit['geometry']
            x, centre = unit['x'], unit['y']
            draw.lines.append('getcell %s child 0 0 parent %s %s' % (geometry['name'], um(x), um(centre)))
            for offset, net in zip(geometry['columns'], unit['columns']):
                stub_x = x + offset
                draw.paint('metal2', stub_x - STUB // 2, sd_y[net] - VIA // 2 - 10,
                           stub_x + STUB // 2, centre + geometry['stripe_bottom'] + 10)
                draw.paint('via2', stub_x - VIA // 2, sd_y[net] - VIA // 2, stub_x + VIA // 2, sd_y[net] + VIA // 2)
                straps.append((net, sd_y[net], stub_x))
            net = unit['gate']
            if unit['diode']:
                # A diode joins its gate pads to its own drain columns above the device, so its
                # gate needs no strap of its own.
                drains = [x + offset for offset, column in zip(geometry['columns'], unit['columns']) if column == net]
                draw.paint('metal2', min(min(drains) - STUB // 2, x + geometry['pad_left']), centre + geometry['pad_bottom'],
                           max(max(drains) + STUB // 2, x + geometry['pad_right']), centre + geometry['pad_top'])
                for drain_x in drains:
                    draw.paint('metal2', drain_x - STUB // 2, centre + geometry['stripe_top'] - 10,
                               drain_x + STUB // 2, centre + geometry['pad_bottom'] + 10)
                continue
            for gate_x, gate_pad in geometry['gates']:
                gate_x, gate_pad = x + gate_x, centre + gate_pad
                draw.paint('metal2', gate_x - STUB // 2, gate_pad, gate_x + STUB // 2, gate_y[net] + VIA // 2 + 10)
                draw.paint('via2', gate_x - VIA // 2, gate_y[net] - VIA // 2, gate_x + VIA // 2, gate_y[net] + VIA // 2)
                straps.append((net, gate_y[net], gate_x))

        # WELL AND TIES
        left_edge = min(unit['x'] + unit['geometry']['left'] for unit in placed)
        right_edge = max(unit['x'] + unit['geometry']['right'] for unit in placed)
        if row.kind == 'pmos':
            bottom = base
            draw.paint('nwell', left_edge - WELL_MARGIN, bottom - WELL_MARGIN, right_edge + WELL_MARGIN, tap_y + TAP_HEIGHT + WELL_MARGIN)
            diffusion, contact = 'hvnsd', 'hvnsc'
        else:
            diffusion, contact = 'hvpsd', 'hvpsc'
        draw.paint(diffusion, left_edge, tap_y, right_edge, tap_y + TAP_HEIGHT)
        draw.paint(contact, left_edge + 34, tap_y + 34, right_edge - 34, tap_y + TAP_HEIGHT - 34)
        taps.append((row.rail, tap_y + TAP_HEIGHT // 2, left_edge, right_edge))
        bands.append((min(sd_y.values()) - PITCH, tap_y + TAP_HEIGHT, left_edge, right_edge))

    # COLUMN BUSES
    top = y - ROW_GAP
    columns = [(column, column_units(column, devices, library)) for column in plan.get('columns', [])]
    bus_nets = sorted({net for column, units in columns for net in column_buses(column, units)}, key=order.index)
    bus_y, _ = stack(bus_nets, top + PITCH)

    # SPINES
    # A spine stands beside the rows that it serves, one pitch clear of every other spine that it runs
    # alongside, so the output spines stay short.
    def net_ys(net):
        ys = [strap_y for strap_net, strap_y, _ in straps if strap_net == net]
        ys += [bus_y[net]] if net in bus_y else []
        return ys + [tap_y for tap_net, tap_y, _, _ in taps if tap_net == net]

    # An inner net on one strap needs no spine.
    local = {net for net, _, _ in straps if net not in ports and len(set(net_ys(net))) == 1
             and not any(tap_net == net for tap_net, _, _, _ in taps)}
    spine_x = {net: [] for net in local}
    for side, nets, sign in (('left', plan['left'], -1), ('right', plan['right'], 1)):
        taken = []
        for net in nets:
            ys = net_ys(net)
            if not ys:
                sys.exit('%s: net %s has a spine but nothing on it' % (cell, net))
            if net in local:
                continue
            low, high = min(ys) - END, max(ys) + END
            if high - low < SPINE_MIN:
                low, high = (low + high - SPINE_MIN) // 2, (low + high + SPINE_MIN) // 2
            reach = max(-left if sign < 0 else right for bottom, top, left, right in bands
                        if bottom <= high and low <= top)
            x = reach + CHANNEL_GAP
            while any(abs(x - other) < PITCH + (SIGNAL_SPACE if net in SIGNALS or other_net in SIGNALS else 0)
                      and low <= other_high + PITCH and other_low <= high + PITCH
                      for other, other_low, other_high, other_net in taken):
                x += PITCH // 2
            taken.append((x, low, high, net))
            spine_x.setdefault(net, []).append(sign * x)
            draw.paint('metal2', sign * x - STRAP // 2, low, sign * x + STRAP // 2, high)

    # COLUMNS
    start = max([x for xs in spine_x.values() for x in xs] + [band[3] for band in bands]) + CHANNEL_GAP
    for index, (column, units) in enumerate(columns):
        if index:
            start += COLUMN_SPACE
        start, risers = draw_column(cell, column, units, start, top, bus_y, draw)
        straps += risers

    unplaced = {net for net, _, _ in straps} - set(spine_x)
    if unplaced:
        sys.exit('%s: no spine for %s' % (cell, ', '.join(sorted(unplaced))))

    # STRAPS
    for net, strap_y in sorted({(net, strap_y) for net, strap_y, _ in straps}):
        xs = [x for strap_net, other_y, x in straps if strap_net == net and other_y == strap_y] + spine_x[net]
        draw.paint('metal3', min(xs) - END, strap_y - STRAP // 2, max(xs) + END, strap_y + STRAP // 2)
        for x in spine_x[net]:
            draw.paint('via2', x - VIA // 2, strap_y - VIA // 2, x + VIA // 2, strap_y + VIA // 2)
    for net, tap_y, left_edge, right_edge in taps:
        xs = spine_x[net] + [left_edge, right_edge]
        draw.paint('metal1', min(xs) - END, tap_y - 36, max(xs) + END, tap_y + 36)
        for x in spine_x[net]:
            draw.paint('via1', x - VIA // 2, tap_y - VIA // 2, x + VIA // 2, tap_y + VIA // 2)

    # LABELS
    for net, xs in spine_x.items():
        if not xs:
            continue
        ys = net_ys(net)
        port = ports.index(net) + 1 if net in ports else None
        draw.label(net, 'metal2', xs[0] - STRAP // 2, min(ys) - STRAP // 2, xs[0] + STRAP // 2, min(ys) + STRAP // 2, port)
    return draw.lines


def run_magic(lines, name, folder=None):
    folder = folder or LAYOUT
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / name
    script.write_text('\n'.join(lines) + '\n')
    result = subprocess.run(['magic', '-dnull', '-noconsole', '-rcfile', str(MAGICRC), str(script)],
                            cwd=folder, capture_output=True, text=True)
    (folder / (name + '.log')).write_text(result.stdout + result.stderr)
    # Magic reports a failing script line but still exits with status 0.
    if result.returncode != 0 or 'Error parsing' in result.stdout + result.stderr:
        sys.exit('magic failed on %s, see %s.log' % (name, script))
    return result.stdout


def unit_keys(plan, devices):
    keys = set()
    for row in plan['rows']:
        units = expand(row.sequence, devices)
        for name, count in units + [(units[0][0], 1), (units[-1][0], 1)]:
            _, device, count = slot(name, count, devices)
            keys.add((device.kind, device.finger_w, device.l, count))
    for column in plan.get('columns', []):
        for name, count in expand(column.sequence, devices):
            device = devices[name]
            keys.add((device.kind, device.finger_w, device.l, count))
    return keys


def main(cells):
    keys = set()
    for cell in cells:
        _, devices = read_netlist(cell)
        keys |= unit_keys(PLANS[cell], devices)
    library = generate(sorted(keys))
    script = ['drc off']
    for cell in cells:
        script += ['cellname create %s' % cell, 'load %s' % cell, 'units microns']
        script += draw_cell(cell, library)
        script += ['save %s' % cell, 'gds write %s.gds' % cell]
    script += ['quit -noprompt']
    run_magic(script, 'cells.tcl')


if __name__ == '__main__':
    main(sys.argv[1:] or sorted(PLANS))
