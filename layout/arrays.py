#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

from core import LAYOUT, UNIT, Drawing, run_magic, um

ROOT = Path(__file__).resolve().parent.parent
OUT = LAYOUT

# RESISTOR ARRAY
# Every unit stands upright with a pad at each end. A chain runs along a row through the units of
# its letter, entering each unit at one end and leaving at the other, so its links alternate
# between one metal3 track above the row and one below. Each letter owns a track on each side of
# every row, and the dummies one more. Chain ends and row-to-row turns go to metal2 spines beside
# the row.
RES_PITCH = 300       # 1.5 um, keeps 0.64 um between the implant outlines of neighbours
RES_IMPLANT = 86      # pSD and nSD reach beyond the poly, each side
TRACK = 40
TRACK_PITCH = 120
TRACK_CLEAR = 100     # from the pad to the first track
VIA = 40
ENDCAP = 10           # metal run past a via
PAD = 80              # a via's landing on a metal that goes no further, above the minimum area
SPINE_GAP = 200
SPINE_PITCH = 120
SPINE_MIN = 160       # keeps a one-track spine above the metal2 minimum area
ROW_GAP = 200

# CAPACITOR ARRAY
# The kit's cap_cmim has its bottom plate on metal5 0.6 um around the MIM and its top plate on
# TopMetal1 (metal6) 0.2 um inside it. Neighbours of one top net are joined by a TopMetal1 bridge
# across the gap, neighbours of one bottom net by a metal5 tab. A plate reaches metal4 through a
# stack in the gap between the active cells and the dummy ring.
PLATE = 120           # metal5 beyond the MIM
INSET = 40            # top plate inside the MIM
BRIDGE = 200          # half width of TopMetal1 bridges and metal5 tabs
OFFSET = 1000         # of metal5 tabs and stacks from the middle of a cell's side
RING_GAP = 760        # MIM to MIM; a top stack's TopMetal1 needs 1.64 um to the ring's top plate


# GENERATED CELLS
def generate(folder, cell, requests):
    """Draw each {name: (generator, {parameter: value})} with the kit's generator as cell NAME.

    The generator names its cells by a count that starts afresh in every Magic run, so the cells
    are renamed to keep them apart from those of other scripts in the same folder. Give every
    name the prefix of the calling cell.
    """
    script = ['drc off', 'cellname create %s_parts' % cell, 'load %s_parts' % cell, 'box 0 0 0 0']
    for name, (device, params) in requests.items():
        script.append('set params [sg13g2::%s_defaults]' % device)
        script += ['dict set params %s %s' % item for item in params.items()]
        script += ['magic::gencell sg13g2::%s %s {*}$params' % (device, name),
                   'cellname rename [instance list celldef %s] %s' % (name, name)]
    script += ['writeall force', 'quit -noprompt']
    run_magic(script, '%s_parts.tcl' % cell, folder)
    return {name: read_rects(folder / (name + '.mag')) for name in requests}


def read_rects(path):
    """Rectangles of a .mag file by layer, in internal units.

    Magic writes a cell in lambda (two internal units) unless it needs the finer grid, which it
    then declares with magscale.
    """
    layers, layer, scale = {}, None, 2
    for line in path.read_text().splitlines():
        if line.startswith('magscale '):
            scale = 2 * int(line.split()[1]) // int(line.split()[2])
        elif line.startswith('<< '):
            layer = line[3:-3]
        elif line.startswith('rect '):
            layers.setdefault(layer, []).append([scale * int(value) for value in line.split()[1:5]])
    return layers


def rhigh(w, l):
    return 'rhigh', dict(w=w, l=l, bar=0, guard=0)


def cmim(side):
    return 'cap_cmim', dict(w='%.2f' % side, l='%.2f' % side)


def add_rhigh_implants(raw, gds, cells=None):
    """Copy the pSD around the bodies of the rhigh cells to nSD and EXTBlock in the top cell, as
    the kit's rhigh has them and Magic does not write them.

    cells: the names of the rhigh cells, by default every cell whose name ends in 'rhigh'.
    """
    layout = db.Layout()
    layout.read(str(raw))
    top = layout.top_cells()[0]
    psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
    psd.merge()
    bodies = db.Region()
    shapes = top.begin_shapes_rec(layout.layer(128, 0))  # PolyRes
    while not shapes.at_end():
        name = shapes.cell().name
        if name in cells if cells else name.endswith('rhigh'):
            bodies.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    implant = psd.interacting(bodies)
    for layer in ((7, 0), (111, 0)):
        top.shapes(layout.layer(*layer)).insert(implant)
    layout.write(str(gds))


# DRAWING
class Cell(Drawing):
    def place(self, name, x, y):
        self.lines.append('getcell %s child 0 0 parent %s %s' % (name, um(x), um(y)))

    def via(self, layer, x, y, half=VIA // 2):
        self.paint(layer, x - half, y - half, x + half, y + half)


def rhigh_array(draw, unit, rows, segments, dummy='vss', x0=0, y0=0):
    """Draw rows of rhigh units, centred on x0 and stacked down from y0, and chain them.

    unit: the generated cell's name and rectangles, as from generate().
    rows: one string a row, top row first, a letter a unit; 'D' is a dummy. A dummy is added at
      both ends of every row.
    segments: {letter: (first net, last net)}. The units of a letter are joined in series in the
      order of reading, left to right in the first row that holds it, right to left in the next,
      and so on.
    Dummies have both ends on the dummy net, which has its spine on the right.
    Returns the unit centres of each letter, the metal2 spines ({net: [(x, y0, y1)]}) and the
    bounding box. The spines of the nets in segments and of the dummy net span the whole box.
    """
    name, rects = unit
    half = max(rect[3] for rect in rects['poly'])
    pads = {1 if rect[1] > 0 else -1: (rect[1] + rect[3]) // 2 for rect in rects['metal2']}
    letters = list(segments) + ['D']
    channel = TRACK_CLEAR + len(letters) * TRACK_PITCH
    row_pitch = 2 * (half + channel) + ROW_GAP

    def track_y(row_y, side, letter):
        return row_y + side * (half + TRACK_CLEAR + TRACK // 2 + letters.index(letter) * TRACK_PITCH)

    def stub(x, row_y, side, letter):
        y = track_y(row_y, side, letter)
        draw.paint('metal2', x - VIA // 2, row_y + pads[side], x + VIA // 2, y + side * (VIA // 2 + ENDCAP))
        draw.via('via2', x, y)

    def run(y, xs):
        draw.paint('metal3', min(xs) - VIA // 2 - ENDCAP, y - TRACK // 2, max(xs) + VIA // 2 + ENDCAP, y + TRACK // 2)

    centres = {letter: [] for letter in letters}
    ends = []  # (net, edge, y, x): track pieces bound for a spine
    edges = []
    for index, row in enumerate(rows):
        row_y = y0 - index * row_pitch
        row = 'D' + row + 'D'
        xs = [x0 + (position * 2 - len(row) + 1) * RES_PITCH // 2 for position in range(len(row))]
        edges += [xs[0], xs[-1]]
        for x, letter in zip(xs, row):
            draw.place(name, x, row_y)
            centres[letter].append((x, row_y))

    # CHAINS
    for letter, (first, last) in segments.items():
        turns = [index for index, row in enumerate(rows) if letter in row]
        for order, index in enumerate(turns):
            row_y = y0 - index * row_pitch
            forward = order % 2 == 0
            xs = sorted((x for x, y in centres[letter] if y == row_y), reverse=not forward)
            entry = first if order == 0 else '%s%d' % (letter, order)
            exit = last if order == len(turns) - 1 else '%s%d' % (letter, order + 1)
            near, far = ('left', 'right') if forward else ('right', 'left')
            side = 1  # every row enters its first unit at the top
            stub(xs[0], row_y, side, letter)
            ends.append((entry, near, track_y(row_y, side, letter), xs[0]))
            for a, b in zip(xs, xs[1:]):
                side = -side
                stub(a, row_y, side, letter)
                stub(b, row_y, side, letter)
                run(track_y(row_y, side, letter), [a, b])
            side = -side
            stub(xs[-1], row_y, side, letter)
            ends.append((exit, far, track_y(row_y, side, letter), xs[-1]))

    # DUMMIES
    for index in range(len(rows)):
        row_y = y0 - index * row_pitch
        dummies = [x for x, y in centres['D'] if y == row_y]
        for side in (1, -1):
            for x in dummies:
                stub(x, row_y, side, 'D')
            run(track_y(row_y, side, 'D'), dummies)
            ends.append((dummy, 'right', track_y(row_y, side, 'D'), max(dummies)))

    # SPINES
    # A spine takes the innermost slot beside the array that no other spine uses over its height.
    # The spines of the outer nets run the whole height, so the caller can reach them at either end.
    outer = {dummy} | {net for pair in segments.values() for net in pair}
    top = y0 + half + channel
    bottom = y0 - (len(rows) - 1) * row_pitch - half - channel
    spines = {}
    slots = {'left': [], 'right': []}
    for edge in ('left', 'right'):
        nets = []
        for net, side, _, _ in ends:
            if side == edge and net not in nets:
                nets.append(net)
        for net in nets:
            ys = [y for other, side, y, _ in ends if other == net and side == edge]
            low, high = min(ys) - VIA // 2 - ENDCAP, max(ys) + VIA // 2 + ENDCAP
            if net in outer:
                low, high = bottom, top
            elif high - low < SPINE_MIN:
                low, high = (low + high - SPINE_MIN) // 2, (low + high + SPINE_MIN) // 2
            slot = 0
            while any(other == slot and low < other_high + ROW_GAP and other_low < high + ROW_GAP
                      for other, other_low, other_high in slots[edge]):
                slot += 1
            slots[edge].append((slot, low, high))
            if edge == 'left':
                x = min(edges) - RES_IMPLANT - SPINE_GAP - slot * SPINE_PITCH
            else:
                x = max(edges) + RES_IMPLANT + SPINE_GAP + slot * SPINE_PITCH
            draw.paint('metal2', x - TRACK // 2, low, x + TRACK // 2, high)
            for y in ys:
                draw.via('via2', x, y)
            for other, side, y, unit_x in ends:
                if other == net and side == edge:
                    run(y, [unit_x, x])
            if net in outer:
                spines.setdefault(net, []).append((x, low, high))

    used = max((slot for side in slots.values() for slot, _, _ in side), default=0)
    reach = RES_IMPLANT + SPINE_GAP + used * SPINE_PITCH + TRACK
    box = (min(edges) - reach, bottom, max(edges) + reach, top)
    return dict(centres={letter: centres[letter] for letter in segments}, spines=spines, box=box)



# CAPACITOR ARRAY
def side_box(x, y, direction, n0, n1, t0, t1):
    """A box in the frame of one side of a cell: n outward from the centre, t along the side."""
    dx, dy = direction
    if dx:
        return x + dx * n0, y + t0, x + dx * n1, y + t1
    return x + t0, y + dy * n0, x + t1, y + dy * n1


DIRECTIONS = {'left': (-1, 0), 'right': (1, 0), 'up': (0, 1), 'down': (0, -1)}


def top_stack(draw, x, y, half, direction, t):
    """TopMetal1 tab from a top plate to a metal5 island and metal4; returns the via4 point."""
    # The island stands 0.4 um clear of the plate, and the tab covers the 0.42 um TopVia1 by 0.42 um.
    draw.paint('metal6', *side_box(x, y, direction, half - 2 * INSET, half + 436, t - BRIDGE, t + BRIDGE))
    draw.paint('metal5', *side_box(x, y, direction, half + 200, half + 380, t - 100, t + 400))
    draw.paint('via5', *side_box(x, y, direction, half + 228, half + 352, t - 62, t + 62))
    return via4(draw, x, y, direction, half + 290, t + 300)


def bottom_stack(draw, x, y, half, direction, t):
    """Metal5 tab from a bottom plate to metal4; returns the via4 point."""
    draw.paint('metal5', *side_box(x, y, direction, half, half + 380, t - 100, t + 100))
    return via4(draw, x, y, direction, half + 320, t)


def via4(draw, x, y, direction, n, t):
    point = side_box(x, y, direction, n, n, t, t)[:2]
    draw.via('metal4', *point, PAD // 2)
    draw.via('via4', *point)
    return point


def short_plates(draw, x, y, half, direction):
    """Join a dummy's top plate to its own bottom plate on its outer side; returns the via4 point."""
    draw.paint('metal5', *side_box(x, y, direction, half, half + 600, -BRIDGE, BRIDGE))
    draw.paint('via5', *side_box(x, y, direction, half + 250, half + 374, -62, 62))
    draw.paint('metal6', *side_box(x, y, direction, half - 2 * INSET, half + 460, -BRIDGE, BRIDGE))
    return via4(draw, x, y, direction, half + 540, 0)


def join(draw, first, second, layer, t=0, width=BRIDGE):
    """A TopMetal1 bridge between top plates, or a metal5 tab between bottom plates, from a cell
    (x, y, half side) to its neighbour on the right or below, at t along the side between them."""
    (x, y, half), (other_x, other_y, other_half) = first, second
    direction = (1, 0) if other_x > x else (0, -1)
    gap = abs(other_x - x) + abs(other_y - y) - other_half
    width = min(width, half - INSET, other_half - INSET)
    if layer == 'metal6':
        draw.paint(layer, *side_box(x, y, direction, half - 2 * INSET, gap + 2 * INSET, t - width, t + width))
    else:
        draw.paint(layer, *side_box(x, y, direction, half, gap, t - width, t + width))


def cmim_array(draw, grid, kinds, ring, stacks, pitch, x0=0, y0=0):
    """Draw cap_cmim cells on a square pitch, centred on (x0, y0), with a ring of dummies.

    grid: one string a row, top row first, a character a cell.
    kinds: {character: (cell name, MIM side, top net, bottom net)}.
    ring: (cell name, MIM side, net) of the dummies, whose plates are both on that net.
    stacks: [(net, row, column, side)], a stack from the plate of that net in that active cell
      through its side ('left', 'right', 'up', 'down'), which must face the ring.
    Returns the metal4 points of the stacks and of the ring ({net: [(x, y)]}) and the bounding box.
    """
    rows, columns = len(grid), len(grid[0])
    widest = max(side for _, side, _, _ in kinds.values())
    ring_pitch = widest // 2 + RING_GAP + ring[1] // 2

    def offset(index, count):
        if index < 0:
            return -((count - 1) * pitch // 2 + ring_pitch)
        if index == count:
            return (count - 1) * pitch // 2 + ring_pitch
        return index * pitch - (count - 1) * pitch // 2

    cells = {}
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            x, y = x0 + offset(column, columns), y0 - offset(row, rows)
            if 0 <= row < rows and 0 <= column < columns:
                name, side, top, bottom = kinds[grid[row][column]]
            else:
                name, side, top, bottom = ring[0], ring[1], ring[2], ring[2]
            cells[row, column] = (x, y, side // 2, top, bottom)
            draw.place(name, x, y)

    # BRIDGES AND TABS
    for (row, column), (x, y, half, top, bottom) in cells.items():
        for key in ((row, column + 1), (row + 1, column)):
            if key in cells:
                other = cells[key]
                if top == other[3]:
                    join(draw, (x, y, half), other[:3], 'metal6')
                if bottom == other[4]:
                    join(draw, (x, y, half), other[:3], 'metal5', OFFSET)

    # STACKS
    points = {}
    for net, row, column, side in stacks:
        x, y, half, top, bottom = cells[row, column]
        if net == top:
            point = top_stack(draw, x, y, half, DIRECTIONS[side], -OFFSET)
        elif net == bottom:
            point = bottom_stack(draw, x, y, half, DIRECTIONS[side], OFFSET)
        else:
            sys.exit('cell %d, %d has no plate on %s' % (row, column, net))
        points.setdefault(net, []).append(point)
    for row, column, side in ((-1, -1, 'left'), (-1, columns, 'right'), (rows, -1, 'left'), (rows, columns, 'right')):
        x, y, half, _, _ = cells[row, column]
        points.setdefault(ring[2], []).append(short_plates(draw, x, y, half, DIRECTIONS[side]))

    reach_x = (columns - 1) * pitch // 2 + ring_pitch + ring[1] // 2 + PLATE + 600
    reach_y = (rows - 1) * pitch // 2 + ring_pitch + ring[1] // 2 + PLATE
    return dict(points=points, box=(x0 - reach_x, y0 - reach_y, x0 + reach_x, y0 + reach_y))


# GRADIENT
def ratio(centres, lower, gradient, axis, middle=0.0):
    """lower/(all) of a string whose units scale by 1 + gradient * (coordinate - middle).

    centres: {segment: [(x, y), ...]} in um; lower: the segments below the tap; gradient per um.
    """
    def resistance(segment):
        return sum(1 + gradient * (point[axis] - middle) for point in centres[segment])

    total = sum(resistance(segment) for segment in centres)
    return sum(resistance(segment) for segment in lower) / total


def threshold_shift_mv(centres, gradient, axis, reference=0.80):
    """Shift of the falling and rising thresholds at the rail (mV) under a linear gradient.

    centres: {'T': top units, 'B': middle units, 'H': bottom units}; the rising threshold is that
    of the string with H shorted.
    """
    points = [point for segment in 'TBH' for point in centres[segment]]
    middle = sum(point[axis] for point in points) / len(points)
    shifts = []
    for segments, lower in ((('T', 'B', 'H'), ('B', 'H')), (('T', 'B'), ('B',))):
        string = {segment: centres[segment] for segment in segments}
        level = [reference / ratio(string, lower, slope, axis, middle) for slope in (0, gradient)]
        shifts.append(1000 * (level[1] - level[0]))
    return tuple(shifts)


# DIVIDER
NETLIST = ROOT / 'build' / 'netlist' / 'divider.spice'
CAP_GRID = ['HHHTTR',
            'HHHHRR',
            'HHHTTR']
CAP_PITCH = 4120      # 20.6 um, leaves 0.7 um of metal5 between two reference cells
COLUMN_GAP = 600      # between the cells of the column beside the array
WIRE = 60             # metal3 and metal4 routes
GRADIENT = 0.01 / 100 # sheet resistance per um for the placement figures


def microns(text):
    return round(float(text[:-1]) if text.endswith('u') else float(text) * 1e6, 3)


def read_divider():
    """{name: (model, nets, parameters)} of every device in the divider's netlist."""
    devices = {}
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith('X'):
            nets = [word for word in words[1:] if '=' not in word]
            params = dict(word.split('=') for word in words if '=' in word)
            devices[words[0][1:]] = (nets[-1], nets[:-1], params)
    return devices


def spread(counts, length):
    """A sequence of length letters in which the letters of counts are spread evenly."""
    placed = {letter: 0 for letter in counts}
    sequence = []
    for position in range(1, length + 1):
        letter = max(counts, key=lambda letter: counts[letter] * position / length - placed[letter])
        placed[letter] += 1
        sequence.append(letter)
    return ''.join(sequence)


def string_row(devices):
    # The row is its own mirror about one unit at the centre, of the one segment with an odd count
    # (Rt), so a linear gradient along it leaves the sum of every segment, and so both ratios, unchanged.
    string = sorted((name for name in devices if name[0] == 'R' and name[1:].isdigit()), key=lambda name: int(name[1:]))
    ends = [devices[name][1][1] for name in string]
    counts = {'T': ends.index('tap') + 1, 'B': ends.index('h') - ends.index('tap'), 'H': len(string) - ends.index('h') - 1,
              'R': sum(name.startswith('RR') for name in devices)}
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) != 1:
        sys.exit('divider: a mirrored row needs exactly one segment with an odd count, here %s' % (odd or 'none'))
    half = spread({letter: count // 2 for letter, count in counts.items()}, sum(counts.values()) // 2)
    return half[::-1] + odd[0] + half


def parts(devices):
    def side(name):
        return microns(devices[name][2]['w'])

    def nmos(name):
        params = devices[name][2]
        fingers = int(params.get('ng', 1))
        return 'sg13_hv_nmos', dict(w=round(microns(params['w']) / fingers, 2), l=microns(params['l']), nf=fingers,
                                    guard=0, botc=0)

    unit = devices['R1'][2]
    return {
        'divider_rhigh': rhigh(microns(unit['w']), microns(unit['l'])),
        'divider_unit': cmim(side('CT1')),
        'divider_ref': cmim(side('CR1')),
        'divider_cb': cmim(side('CB1')),
        'divider_ck1': cmim(side('CK1')),
        'divider_ck2': cmim(side('CK2')),
        'divider_cl1': cmim(side('CL1')),
        'divider_switch': nmos('M1'),
        'divider_load': nmos('M2'),
    }


def mim_side(rects):
    return max(rect[2] for rect in rects['mimcap']) * 2


def wire(draw, layer, *points):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        draw.paint(layer, min(x0, x1) - WIRE // 2, min(y0, y1) - WIRE // 2, max(x0, x1) + WIRE // 2, max(y0, y1) + WIRE // 2)


def drop(draw, x, y, low, high):
    """Vias from metal{low} up to metal{high} at one point, with a pad on every metal between."""
    for level in range(low, high + 1):
        draw.via('metal%d' % level, x, y, PAD // 2)
    for level in range(low, high):
        draw.via('via%d' % level, x, y)


def switch(draw, name, rects, x, y, nets, gate, straps, gate_y):
    """Place a generated NMOS and take its columns down and its gates up to metal4 straps.

    nets: the net of each diffusion column, left to right; straps: {net: y} below the device.
    Returns {net: [x of each drop]}.
    """
    columns = sorted((rect[0] + rect[2]) // 2 for rect in rects['hvndiffc'])
    stripe_bottom = min(rect[1] for rect in rects['metal2'] if (rect[0] + rect[2]) // 2 in columns)
    pads = [rect for rect in rects['metal2'] if (rect[0] + rect[2]) // 2 not in columns]
    draw.place(name, x, y)
    drops = {}
    for column, net in zip(columns, nets):
        draw.paint('metal2', x + column - VIA // 2, straps[net] - PAD // 2, x + column + VIA // 2, y + stripe_bottom + ENDCAP)
        drop(draw, x + column, straps[net], 2, 4)
        drops.setdefault(net, []).append(x + column)
    for rect in pads:
        pad_x = x + (rect[0] + rect[2]) // 2
        draw.paint('metal2', pad_x - VIA // 2, y + rect[1], pad_x + VIA // 2, gate_y + PAD // 2)
        drop(draw, pad_x, gate_y, 2, 4)
        drops.setdefault(gate, []).append(pad_x)
    return drops


def draw_divider(library, devices):
    draw = Cell()

    # STRING AND REFERENCE FILTER, ONE ROW UNDER THE CAPACITORS
    string = rhigh_array(draw, ('divider_rhigh', library['divider_rhigh']), [string_row(devices)],
                         {'T': ('rail', 'tap'), 'B': ('h', 'tap'), 'H': ('h', 'vss'), 'R': ('vref', 'ref')})
    spine = {net: spines[0][0] for net, spines in string['spines'].items()}
    _, row_bottom, _, row_top = string['box']

    # CAPACITOR ARRAY
    # Ct on rail and tap, Ch on h and vss, the reference filter on ref and vss, each group mirrored
    # about the middle row
    unit, ref = mim_side(library['divider_unit']), mim_side(library['divider_ref'])
    for letter, prefix in (('T', 'CT'), ('H', 'CH'), ('R', 'CR')):
        count = sum(row.count(letter) for row in CAP_GRID)
        if count != sum(name.startswith(prefix) for name in devices):
            sys.exit('divider: the capacitor grid has %d cells of %s' % (count, prefix))
    caps = cmim_array(draw, CAP_GRID,
                      {'T': ('divider_unit', unit, 'tap', 'rail'), 'H': ('divider_unit', unit, 'h', 'vss'),
                       'R': ('divider_ref', ref, 'ref', 'vss')},
                      ('divider_unit', unit, 'vss'),
                      [('tap', 0, 4, 'up'), ('tap', 2, 4, 'down'), ('rail', 0, 3, 'up'), ('rail', 2, 3, 'down'),
                       ('h', 1, 0, 'left'), ('ref', 1, 5, 'right')], CAP_PITCH)
    points = caps['points']
    left, bottom, right, top = caps['box']

    # COLUMN BESIDE THE ARRAY
    # Cb, CL1 and CK2 share the tap on TopMetal1, CK2 and CK1 share hystb on metal5.
    names = ('divider_cb', 'divider_cl1', 'divider_ck2', 'divider_ck1')
    x = right + COLUMN_GAP + max(mim_side(library[name]) // 2 for name in names) + PLATE
    column = []
    y = top
    for name in names:
        half = mim_side(library[name]) // 2
        column.append((x, y - half - PLATE, half))
        y -= 2 * (half + PLATE) + COLUMN_GAP
        draw.place(name, *column[-1][:2])
    cb, cl1, ck2, ck1 = column
    join(draw, cb, cl1, 'metal6')
    join(draw, cl1, ck2, 'metal6')
    join(draw, ck2, ck1, 'metal5')
    tap_point = top_stack(draw, *cl1, (-1, 0), points['tap'][0][1] - cl1[1] - 300)
    h_point = bottom_stack(draw, *cb, (1, 0), OFFSET)
    load_point = bottom_stack(draw, *cl1, (1, 0), 0)
    ck1_point = top_stack(draw, *ck1, (1, 0), -300)
    hystb_point = bottom_stack(draw, *ck1, (1, 0), 450)

    # SWITCHES
    # Below the column, with a substrate tie under them. In the column, metal4 runs across and
    # metal3 up and down, so no two routes meet on one metal.
    gate_y = ck1[1] - ck1[2] - PLATE - COLUMN_GAP
    device_y = gate_y - 600
    straps = {'vss': device_y - 500, 'h': device_y - 620, 'load': device_y - 740}
    drops = {}
    for name, offset, nets in (('divider_switch', -600, ['vss', 'h', 'vss']), ('divider_load', 500, ['load', 'vss'])):
        for net, xs in switch(draw, name, library[name], x + offset, device_y, nets, 'hyst', straps, gate_y).items():
            drops.setdefault(net, []).extend(xs)
    tie_y = straps['load'] - 400
    tie_left, tie_right = min(drops['vss']) - 400, max(drops['vss']) + 400
    draw.paint('hvpsd', tie_left, tie_y - 50, tie_right, tie_y + 50)
    draw.paint('hvpsc', tie_left + 34, tie_y - 16, tie_right - 34, tie_y + 16)
    draw.paint('metal1', tie_left, tie_y - 36, tie_right, tie_y + 36)
    tie_x = tie_left + 100
    draw.via('via1', tie_x, tie_y)
    draw.paint('metal2', tie_x - VIA // 2, tie_y - VIA // 2 - ENDCAP, tie_x + VIA // 2, straps['vss'])
    drop(draw, tie_x, straps['vss'], 2, 4)
    drops['vss'].append(tie_x)

    # ROUTES
    # rail and h are reached on the left of the string, tap, vss and ref on the right
    riser = {'h': x + 2000, 'load': x + 2300, 'hystb': x + 2600, 'hyst': x + 2900, 'vss': right + COLUMN_GAP // 2}
    # rail and tap leave the string at both ends, vss at the bottom below the tap's drop
    reach = {'rail': 220, 'tap': 220, 'vss': 420}
    for net, end in (('rail', row_top), ('rail', row_bottom), ('tap', row_top), ('tap', row_bottom), ('vss', row_bottom)):
        sign = 1 if end > 0 else -1
        draw.paint('metal2', spine[net] - TRACK // 2, end - sign * TRACK, spine[net] + TRACK // 2, end + sign * (reach[net] + 30))
        drop(draw, spine[net], end + sign * reach[net], 2, 4)
    for sign in (1, -1):
        (rail_x, rail_y), = [point for point in points['rail'] if point[1] * sign > 0]
        (tap_x, tap_y), = [point for point in points['tap'] if point[1] * sign > 0]
        wire(draw, 'metal4', (spine['rail'], sign * (row_top + 220)), (spine['rail'], rail_y), (rail_x, rail_y))
        wire(draw, 'metal4', (spine['tap'], sign * (row_top + 220)), (spine['tap'], tap_y), (tap_x, tap_y))
    wire(draw, 'metal4', (spine['tap'], points['tap'][0][1]), tap_point)
    (corner_x, corner_y), = [point for point in points['vss'] if point[0] > 0 and point[1] < 0]
    wire(draw, 'metal4', (spine['vss'], row_bottom - reach['vss']), (spine['vss'], corner_y), (corner_x, corner_y))

    h_x, h_y = points['h'][0]
    wire(draw, 'metal4', (spine['h'], h_y), (h_x, h_y), (h_x, ck1_point[1]), (riser['h'], ck1_point[1]))
    drop(draw, spine['h'], h_y, 2, 4)
    drop(draw, riser['h'], ck1_point[1], 3, 4)
    ref_x, ref_y = points['ref'][0]
    wire(draw, 'metal4', (ref_x, ref_y), (spine['ref'], ref_y))
    drop(draw, spine['ref'], ref_y, 2, 4)

    for net, start, end in (('h', h_point[1], straps['h']), ('load', load_point[1], straps['load'])):
        wire(draw, 'metal3', (riser[net], start), (riser[net], end))
        drop(draw, riser[net], start, 3, 4)
        drop(draw, riser[net], end, 3, 4)
    wire(draw, 'metal4', h_point, (riser['h'], h_point[1]))
    wire(draw, 'metal4', load_point, (riser['load'], load_point[1]))
    for net in ('h', 'load'):
        wire(draw, 'metal4', (min(drops[net]), straps[net]), (riser[net], straps[net]))
    wire(draw, 'metal4', (min(drops['hyst']), gate_y), (riser['hyst'], gate_y))
    wire(draw, 'metal4', hystb_point, (riser['hystb'], hystb_point[1]))
    for net, start in (('hyst', gate_y), ('hystb', hystb_point[1])):
        wire(draw, 'metal3', (riser[net], start), (riser[net], bottom))
        drop(draw, riser[net], start, 3, 4)
    wire(draw, 'metal4', (riser['vss'], straps['vss']), (max(drops['vss']), straps['vss']))
    wire(draw, 'metal3', (riser['vss'], straps['vss']), (riser['vss'], corner_y))
    drop(draw, riser['vss'], straps['vss'], 3, 4)
    drop(draw, riser['vss'], corner_y, 3, 4)
    wire(draw, 'metal4', (corner_x, corner_y), (riser['vss'], corner_y))

    # PORTS
    ports = ['rail', 'tap', 'hyst', 'hystb', 'vref', 'ref', 'vss']
    labels = {
        'rail': ('metal4', points['rail'][0]), 'tap': ('metal4', tap_point),
        'hyst': ('metal3', (riser['hyst'], bottom)), 'hystb': ('metal3', (riser['hystb'], bottom)),
        'vref': ('metal2', (spine['vref'], row_top - 20)), 'ref': ('metal2', (spine['ref'], row_top - 20)),
        'vss': ('metal4', (corner_x, corner_y)),
    }
    for net, (layer, (label_x, label_y)) in labels.items():
        draw.label(net, layer, label_x - 20, label_y - 20, label_x + 20, label_y + 20, ports.index(net) + 1)
    return draw.lines, string['centres']


def main():
    devices = read_divider()
    library = generate(OUT, 'divider', parts(devices))
    lines, centres = draw_divider(library, devices)
    script = ['drc off', 'cellname create divider', 'load divider', 'units microns'] + lines
    script += ['save divider', 'gds write divider_raw.gds', 'quit -noprompt']
    run_magic(script, 'divider.tcl', OUT)
    add_rhigh_implants(OUT / 'divider_raw.gds', OUT / 'divider.gds')

    centres = {letter: [(x / UNIT, y / UNIT) for x, y in points] for letter, points in centres.items()}
    for axis, name in ((0, 'x'), (1, 'y')):
        falling, rising = threshold_shift_mv(centres, GRADIENT, axis)
        print('divider: 1%% per 100 um in %s moves the falling threshold by %+.3f mV, the rising by %+.3f mV'
              % (name, falling, rising))


if __name__ == '__main__':
    main()
