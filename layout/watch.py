#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import arrays
import core
from arrays import Cell, DIRECTIONS, bottom_stack, cmim, cmim_array, rhigh, rhigh_array, top_stack
from core import STRAP, UNIT, VIA, Row, every, fingers

OUT = core.LAYOUT
CELL = 'watch'

# PLACEMENT PLAN
# The string, the slow copy and the capacitors stand in arrays below the rows. Every net that
# reaches them gets a spine in the rows and a metal4 trunk beside the arrays.
TRUNKS = {
    'left': ['vdd', 'vss', 'level', 'slow'],
    'right': ['vdd', 'vss', 'bias', 'level_gate', 'late_mirror'],
}

WATCH = dict(
    rows=[
        # Mlost_hold is 1.36 um long so that it and its end dummy are exactly as wide as the 2u/4u dummy of
        # Msettled_load that they replace. The row keeps its width, and the vdd spine and port stay put.
        Row('pmos', 'vdd', every('Mok_up'), every('Mnand_settled'), every('Mnand_pin'), every('Mlost_up'),
            every('Mlost_ref'), every('Msource'), every('Mbias'), every('Mtail_late'), every('Mpin_load'),
            every('Msettled_load'), every('Mlost_hold')),
        # The two fingers of Mlate_pin flank Mlate_slow, so both sides of the window pair share one centroid.
        Row('pmos', 'common_late', fingers('Mlate_pin', 1), every('Mlate_slow'), fingers('Mlate_pin', 1)),
        Row('nmos', 'vss', every('Mok_down'), every('Mnand_pin_down'), every('Mnand_settled_down'),
            every('Mlate_sense'), every('Mlost_down'), every('MF[0]'), every('MF[1]'), every('Mlate_mirror')),
        Row('nmos', 'vss', every('Mclear'), every('Mlate_diode'), every('Mpin'), every('Mreplica'),
            every('Mpin_clear')),
    ],
    left=['watch_ok', 'hold', 'nand', 'settled', 'pin_ok', 'lost', 'lost_ref', 'iref', 'vss', 'vdd'],
    right=['late_out', 'common_late', 'feed', 'late_mirror', 'slow', 'vref', 'level', 'level_gate', 'bias',
           'vss', 'vdd'],
)

# Letters of the resistor array: T and B are the string above and below level, S the slow copy.
SEGMENTS = {'T': ('vdd', 'level'), 'B': ('level', 'vss'), 'S': ('vref', 'slow')}


def string_rows(counts):
    # Rows 3 and 4 are rows 2 and 1 turned end for end, so T and B both have their centroid at the
    # centre of the array and a linear gradient of sheet resistance leaves the ratio unchanged.
    # B is spread through T in every row rather than kept in one block, which also keeps a curved
    # gradient small. The slow copy takes the ends of each row, next to the dummies.
    if counts['S'] % 8 or counts['B'] % 2 or (counts['T'] + counts['B']) % 4:
        sys.exit('watch: %s units do not fill four mirrored rows' % counts)
    ends = 'S' * (counts['S'] // 8)
    width = (counts['T'] + counts['B']) // 4
    outer = (counts['B'] // 2 + 1) // 2
    inner = counts['B'] // 2 - outer
    first = ends + arrays.spread({'T': width - outer, 'B': outer}, width) + ends
    second = ends + arrays.spread({'T': width - inner, 'B': inner}, width) + ends
    return [first, second, second[::-1], first[::-1]]


# Capacitor array, top row first: S is CS, B is CB, T is CT. The plates of one net touch, and
# every group has a cell on the left edge for its stack.
CAPACITORS = ['SSS', 'BBS', 'TBB']
STACKS = [('slow', 0, 0, 'left'), ('level', 1, 0, 'left'), ('vdd', 2, 0, 'left'), ('level', 2, 0, 'left')]
# The small capacitors stand in a row below the array: top and bottom net of each.
SMALL = {'Cbias': ('bias', 'vss'), 'Cgate': ('level_gate', 'vdd'), 'Clate': ('late_mirror', 'vdd')}

CAP_GAP = 400         # MIM to MIM inside the array, 0.6 um between the metal5 plates and their own 0.6 um each
SMALL_GAP = 800       # between the small capacitors, clear of the top stack beside each
CLEAR = 200           # between the rows, the band, the arrays and the trunks
LINE_PITCH = 120      # of the band lines, the trunks and the metal3 lines across the array
BODY_MARGIN = 400     # array connections cross the resistor rows this far inside the pads
GRADIENT = 0.01 / 100  # per um, for the level shift that the script prints


# NETLIST
def inner_nets(ports):
    # Inner nets that reach the arrays get a spine and a label from core, as a port does.
    inner = [net for side in TRUNKS.values() for net in side] + [net for pair in SEGMENTS.values() for net in pair]
    return sorted({net for net in inner if net not in ports})


def read_passives():
    text = (core.NETLIST / (CELL + '.spice')).read_text()
    resistors = re.findall(r'^XR([A-Z])\[\d+\] \S+ \S+ \S+ rhigh w=(\S+) l=(\S+)', text, re.M)
    counts = {letter: sum(1 for item in resistors if item[0] == letter) for letter in SEGMENTS}
    sizes = {(w, l) for _, w, l in resistors}
    if len(sizes) != 1:
        sys.exit('watch: the rhigh units differ in size: %s' % sorted(sizes))
    w, l = sizes.pop()
    capacitors = {}
    for name, w_cap, l_cap in re.findall(r'^X(C[A-Za-z]+)(?:\[\d+\])? \S+ \S+ cap_cmim w=(\S+) l=(\S+)', text, re.M):
        if w_cap != l_cap:
            sys.exit('watch: %s is not square' % name)
        capacitors[name] = round(float(w_cap) * 1e6, 2)
    return counts, (float(w) * 1e6, float(l) * 1e6), capacitors


# MOS ROWS
def mos_rows():
    ports, devices = core.read_netlist(CELL)
    library = core.generate(sorted(core.unit_keys(WATCH, devices)))
    core.PLANS[CELL] = WATCH
    lines = core.draw_cell(CELL, library, inner_nets(ports))

    # Keep the labels of the inner trunk nets, drop their port numbers.
    kept, anchors = [], {}
    for index, line in enumerate(lines):
        match = re.match(r'label (\S+) c metal2', line)
        if match:
            x0, y0, x1, y1 = [round(float(value[:-2]) * UNIT) for value in lines[index - 1].split()[1:]]
            anchors[match[1]] = ((x0 + x1) // 2, (y0 + y1) // 2)
        if line.startswith('port make') and lines[index - 1].split()[1] not in ports:
            continue
        kept.append(line)
    return kept, anchors


def painted(lines):
    rects = []
    for index, line in enumerate(lines):
        if line.startswith('paint '):
            box = [round(float(value[:-2]) * UNIT) for value in lines[index - 1].split()[1:]]
            rects.append((line.split()[1], *box))
    return rects


# ROUTING
class Router:
    """Metal4 trunks beside the arrays, reached over metal3 horizontals that never share a y."""

    def __init__(self, draw, trunk_x):
        self.draw, self.trunk_x = draw, trunk_x
        self.reach = {key: [] for key in trunk_x}
        self.metal4 = []
        self.horizontals = []

    def keep(self, net, x0, y0, x1, y1):
        for other, a0, b0, a1, b1 in self.metal4:
            if other != net and x0 < a1 + 60 and a0 < x1 + 60 and y0 < b1 + 60 and b0 < y1 + 60:
                sys.exit('watch: metal4 of %s meets metal4 of %s near (%d, %d)' % (net, other, x0, y0))
        self.metal4.append((net, x0, y0, x1, y1))

    def vertical(self, net, x, y0, y1):
        low, high = min(y0, y1) - VIA // 2 - 10, max(y0, y1) + VIA // 2 + 10
        self.keep(net, x - STRAP // 2, low, x + STRAP // 2, high)
        self.draw.paint('metal4', x - STRAP // 2, low, x + STRAP // 2, high)

    def horizontal(self, y, xs):
        self.draw.paint('metal3', min(xs) - VIA // 2 - 10, y - STRAP // 2, max(xs) + VIA // 2 + 10, y + STRAP // 2)

    def pick(self, near, bands):
        for step in range(400):
            for y in (near + step * 20, near - step * 20):
                if abs(y - near) >= 120 and any(low <= y <= high for low, high in bands) \
                        and all(abs(y - other) >= LINE_PITCH for other in self.horizontals):
                    self.horizontals.append(y)
                    return y
        sys.exit('watch: no free metal3 track near y = %d' % near)

    def point(self, net, side, x, y, bands):
        """A metal4 point in the arrays: a short metal4 jog to a free y, then metal3 to the trunk."""
        track = self.pick(y, bands)
        self.vertical(net, x, y, track)
        self.draw.via('via3', x, track)
        trunk = self.trunk_x[net, side]
        self.horizontal(track, [x, trunk])
        self.draw.via('via3', trunk, track)
        self.reach[net, side].append(track)

    def trunks(self):
        for (net, side), ys in self.reach.items():
            x = self.trunk_x[net, side]
            self.vertical(net, x, min(ys), max(ys))


# SMALL CAPACITORS
def small_capacitor(draw, name, side, x, y):
    """One cap_cmim with a stack from its top plate on the right and from its bottom plate below."""
    draw.place(name, x, y)
    half = side // 2
    return (top_stack(draw, x, y, half, DIRECTIONS['right'], 0),
            bottom_stack(draw, x, y, half, DIRECTIONS['down'], 0))


def level_shift_mv(centres, axis, vdd=3.3):
    string = {'T': centres['T'], 'B': centres['B']}
    points = string['T'] + string['B']
    middle = sum(point[axis] for point in points) / len(points)
    ratios = [arrays.ratio(string, ['B'], slope, axis, middle) for slope in (0, GRADIENT)]
    return 1000 * vdd * (ratios[1] - ratios[0])


def main():
    out = OUT
    out.mkdir(parents=True, exist_ok=True)
    counts, (res_w, res_l), capacitors = read_passives()
    rows = string_rows(counts)

    # PARTS
    requests = {'watch_rhigh': rhigh(res_w, res_l)}
    for name, side in capacitors.items():
        device, params = cmim(side)
        requests['watch_' + name.lower()] = (device, dict(params, guard=0))
    parts = arrays.generate(out, CELL, requests)
    unit = ('watch_rhigh', parts['watch_rhigh'])
    mim = {name: round(capacitors[name] * UNIT) for name in capacitors}

    mos, anchors = mos_rows()
    draw = Cell()
    draw.lines += mos
    mos_rects = painted(mos)
    mos_bottom = min(rect[2] for rect in mos_rects)

    # FLOORPLAN
    # Top down: the MOS rows, a band of metal3 horizontals that joins each net's spines to its
    # trunks, the resistor array, and the capacitors over the resistors.
    nets = []
    for net in [net for side in TRUNKS.values() for net in side] + [net for pair in SEGMENTS.values() for net in pair]:
        if net not in nets:
            nets.append(net)
    band = {net: mos_bottom - CLEAR - index * LINE_PITCH for index, net in enumerate(nets)}
    band_bottom = min(band.values())
    probe = rhigh_array(Cell(), unit, rows, SEGMENTS)
    res_top = band_bottom - CLEAR
    res_y0 = res_top - probe['box'][3]
    resistors = rhigh_array(draw, unit, rows, SEGMENTS, dummy='vss', y0=res_y0)
    res_left, _, res_right, _ = resistors['box']

    kinds = {'S': ('watch_cs', mim['CS'], 'slow', 'vss'), 'B': ('watch_cb', mim['CB'], 'level', 'vss'),
             'T': ('watch_ct', mim['CT'], 'vdd', 'level')}
    pitch = max(side for _, side, _, _ in kinds.values()) + CAP_GAP
    ring = ('watch_cs', mim['CS'], 'vss')
    cap_probe = cmim_array(Cell(), CAPACITORS, kinds, ring, STACKS, pitch)
    cap_y = res_top - cap_probe['box'][3]
    caps = cmim_array(draw, CAPACITORS, kinds, ring, STACKS, pitch, y0=cap_y)
    cap_left, cap_bottom, cap_right, _ = caps['box']

    # TRUNKS
    trunk_x = {}
    for side, sign in (('left', -1), ('right', 1)):
        edge = min(res_left, cap_left) if sign < 0 else max(res_right, cap_right)
        for index, net in enumerate(TRUNKS[side]):
            trunk_x[net, side] = edge + sign * (CLEAR + index * LINE_PITCH)
    router = Router(draw, trunk_x)

    # Array connections cross the resistor rows over their bodies, where no metal3 runs.
    half = max(rect[3] for rect in parts['watch_rhigh']['poly'])
    row_ys = sorted({y for points in resistors['centres'].values() for _, y in points})
    bands = [(y - half + BODY_MARGIN, y + half - BODY_MARGIN) for y in row_ys]

    # SPINES TO TRUNKS
    # Each net's lowest strap in the rows drops on metal4 to its band line, which runs out to the
    # trunks of that net. The array spines of the string and the slow copy run up into the band.
    array_spines = {net: [x for x, _, _ in spines] for net, spines in resistors['spines'].items()}
    for net in nets:
        if net not in anchors:
            sys.exit('watch: core drew no spine label for %s' % net)
        x, y = anchors[net]
        inward = 1 if x < 0 else -1
        drop = x + inward * 100  # beside the spine's via2, on the net's own strap
        draw.via('via3', drop, y)
        router.vertical(net, drop, y, band[net])
        draw.via('via3', drop, band[net])
        xs = [drop] + [trunk_x[net, side] for side in TRUNKS if net in TRUNKS[side]]
        for spine in array_spines.get(net, []):
            draw.paint('metal2', spine - STRAP // 2, res_top - 10, spine + STRAP // 2, band[net] + VIA // 2 + 10)
            draw.via('via2', spine, band[net])
            xs.append(spine)
        router.horizontal(band[net], xs)
        for side in TRUNKS:
            if net in TRUNKS[side]:
                draw.via('via3', trunk_x[net, side], band[net])
                router.reach[net, side].append(band[net])

    # CAPACITOR STACKS
    points = [(net, x, y) for net, places in caps['points'].items() for x, y in places]
    x = cap_right
    small_y = cap_bottom - CLEAR - max(mim[name] for name in SMALL) // 2 - 600
    for name in reversed(SMALL):
        x -= mim[name] // 2 + SMALL_GAP
        top, bottom = small_capacitor(draw, 'watch_' + name.lower(), mim[name], x, small_y)
        points += [(SMALL[name][0], *top), (SMALL[name][1], *bottom)]
        x -= mim[name] // 2
    for net, x, y in points:
        router.keep(net, x - VIA // 2 - 10, y - VIA // 2 - 10, x + VIA // 2 + 10, y + VIA // 2 + 10)
    for net, x, y in points:
        router.point(net, 'left' if x < 0 else 'right', x, y, bands)
    router.trunks()

    # GRADIENT
    centres = {letter: [(x / UNIT, y / UNIT) for x, y in points] for letter, points in resistors['centres'].items()}
    print('watch level shift for 1%% per 100 um: %.4f mV in x, %.4f mV in y'
          % (level_shift_mv(centres, 0), level_shift_mv(centres, 1)))

    script = ['drc off', 'cellname create %s' % CELL, 'load %s' % CELL, 'units microns']
    script += draw.lines
    script += ['save %s' % CELL, 'gds write %s_raw.gds' % CELL, 'quit -noprompt']
    core.run_magic(script, CELL + '.tcl')
    arrays.add_rhigh_implants(out / (CELL + '_raw.gds'), out / (CELL + '.gds'))


if __name__ == '__main__':
    main()
