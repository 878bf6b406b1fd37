#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core

OUT = core.LAYOUT
CELL = 'polder_watch'
PORTS = ['vdd', 'vss', 'rail', 'vref', 'iref', 'fast', 'reset']

# LAYERS
# Leaves use metal1 to metal3, and the divider and the watch also metal4, metal5 and topmetal1 in
# their arrays. The top cell routes signals on metal4 (horizontal) and metal5 (vertical), vss on
# topmetal1 and vdd on topmetal2.
LAYERS = {
    'metal2': (10, 0), 'via2': (29, 0), 'metal3': (30, 0), 'via3': (49, 0), 'metal4': (50, 0),
    'via4': (66, 0), 'metal5': (67, 0), 'topvia1': (125, 0), 'topmetal1': (126, 0),
    'topvia2': (133, 0), 'topmetal2': (134, 0),
}
STACK = ['metal2', 'metal3', 'metal4', 'metal5', 'topmetal1', 'topmetal2']
VIA_ABOVE = {'metal2': 'via2', 'metal3': 'via3', 'metal4': 'via4', 'metal5': 'topvia1', 'topmetal1': 'topvia2'}
VIA_SIZE = {'via2': 0.19, 'via3': 0.19, 'via4': 0.19, 'topvia1': 0.42, 'topvia2': 0.9}
SPACE = {'metal2': 0.25, 'metal3': 0.25, 'metal4': 0.3, 'metal5': 0.3, 'topmetal1': 1.7, 'topmetal2': 2.0}
WIRE = 0.3            # signal width, under the 0.39 um of the wide-line rule
RAIL = 3.0            # supply straps and branches on the top metals
SNAP = 1.5            # how far a pin may move under the plan's points beside it

# PLACEMENT
# Cell origin in the top cell and Magic's orientation. Below: the divider, stage 1 with the driver
# above it, stage 2 and the bias cell, with stage 4 over stage 2 and stage 3 over the bias cell.
# Above: the watch turned on its side and the comparator. The chain folds back, so tap and ref reach
# stage 1 and hyst and hystb reach the driver over a few microns. Stages 2 to 4 and the comparator
# are mirrored top to bottom, which brings each one's inputs level with the outputs before it.
PLACE = {
    'divider': ('v', 84.92, 51.62),
    'preamp_stage1': ('0', 239.44, 0.25),
    'output_driver': ('0', 211.84, 84.51),
    'preamp_stage2': ('v', 316.34, 75.71),
    'bias': ('0', 377.94, 1.18),
    'watch': ('90', 159.21, 182.63),
    'comparator': ('v', 272.04, 244.97),
    'preamp_stage4': ('v', 323.61, 151.34),
    'preamp_stage3': ('v', 381.47, 123.21),
}
ORIENT = {'0': db.DTrans.R0, '90': db.DTrans.R270, '270': db.DTrans.R90, '180': db.DTrans.R180,
          'v': db.DTrans.M0, 'h': db.DTrans.M90}
LABEL_LAYER = {'via2': 'metal3', 'via4': 'metal4', 'metal2': 'metal2', 'metal3': 'metal3', 'metal4': 'metal4'}


def transform(cell):
    orient, x, y = PLACE[cell]
    return db.DTrans(ORIENT[orient], db.DVector(x, y))


def leaf_pins(cell):
    """Port label centres of a drawn leaf in top-cell microns, with the lowest metal at the label."""
    lines = (OUT / (cell + '.mag')).read_text().splitlines()
    pins = {}
    for line, following in zip(lines, lines[1:]):
        match = re.match(r'rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)', line)
        if match and following.startswith('port'):
            centre = db.DPoint((int(match[2]) + int(match[4])) / (2 * core.UNIT),
                               (int(match[3]) + int(match[5])) / (2 * core.UNIT))
            point = transform(cell) * centre
            pins[match[6]] = (LABEL_LAYER[match[1]], round(point.x, 3), round(point.y, 3))
    return pins


PINS = {}  # filled from the drawn leaves by plan()


# DRAWING
class Top:
    def __init__(self):
        self.shapes = {}   # (net, layer) -> Region
        self.pads = {}     # (net, layer) -> Region, the pads that land on a leaf's own metal
        self.labels = []

    def rect(self, net, layer, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes.setdefault((net, layer), db.Region()).insert(box.to_itype(DBU))

    def square(self, net, layer, x, y, side):
        self.rect(net, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def stack(self, net, x, y, low, high):
        for lower, upper in zip(STACK[STACK.index(low):STACK.index(high)], STACK[STACK.index(low) + 1:]):
            via = VIA_ABOVE[lower]
            self.square(net, via, x, y, VIA_SIZE[via])
            for layer in (lower, upper):
                self.square(net, layer, x, y, pad(via, layer))

    def wire(self, net, layer, start, end, width):
        (x0, y0), (x1, y1) = start, end
        half = width / 2
        if x0 == x1:
            self.rect(net, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        elif y0 == y1:
            self.rect(net, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            sys.exit('top: %s wire from %s to %s is not straight' % (net, start, end))

    def route(self, net, points, layers=None, width=WIRE):
        """A path through pins ('cell.port') and points; horizontal runs on metal4, vertical on metal5."""
        coordinates, pins = [], []
        for point in points:
            if isinstance(point, str):
                cell, port = point.split('.')
                layer, x, y = PINS[cell][port]
                coordinates.append((x, y))
                pins.append((len(coordinates) - 1, layer))
            else:
                coordinates.append(point)
        # Points beside a pin take the pin's exact coordinate, so a leaf drawn again with its port a
        # little off keeps its routes. The clearance check judges the result.
        for index, _ in pins:
            x, y = coordinates[index]
            for neighbour in (index - 1, index + 1):
                if 0 <= neighbour < len(coordinates) and neighbour not in [i for i, _ in pins]:
                    nx, ny = coordinates[neighbour]
                    coordinates[neighbour] = (x if abs(nx - x) < SNAP else nx, y if abs(ny - y) < SNAP else ny)
        segments = list(zip(coordinates, coordinates[1:]))
        if layers is None:
            layers = ['metal4' if start[1] == end[1] else 'metal5' for start, end in segments]
        for (start, end), layer in zip(segments, layers):
            self.wire(net, layer, start, end, width)
        for index in range(1, len(segments)):
            low, high = sorted((layers[index - 1], layers[index]), key=STACK.index)
            if low != high:
                self.stack(net, *coordinates[index], low, high)
        for index, layer in pins:
            top = layers[0] if index == 0 else layers[-1]
            x, y = coordinates[index]
            self.stack(net, x, y, layer, top)
            self.pads.setdefault((net, layer), db.Region()).insert(
                db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2).to_itype(DBU))

    def port(self, net, layer, x, y):
        self.labels.append((net, layer, x, y))


DBU = 0.001


def pad(via, layer):
    size = VIA_SIZE[via]
    enclosure = {'topvia1': {'metal5': 0.1, 'topmetal1': 0.42}, 'topvia2': {'topmetal1': 0.5, 'topmetal2': 0.5}}
    side = size + 2 * enclosure.get(via, {}).get(layer, 0.105)
    return max(side, {'topmetal1': 1.9, 'topmetal2': 1.9}.get(layer, 0.4))


# COMPOSITION
def compose():
    layout = db.Layout()
    layout.dbu = DBU
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    for cell in PLACE:
        layout.read(str(OUT / (cell + '.gds')), options)
    top = layout.create_cell(CELL)
    for cell in PLACE:
        top.insert(db.DCellInstArray(layout.cell(cell).cell_index(), db.DCplxTrans(transform(cell))))
    return layout, top


def leaf_region(layout, top, layer):
    shapes = top.begin_shapes_rec(layout.layer(*LAYERS[layer]))
    shapes.min_depth = 1
    return db.Region(shapes).merged()


# EDGES
LEFT, BOTTOM, RIGHT, TOP = -1.5, -1.25, 423.26, 246.0


def edge_wire(top, net, layer, x, y, side):
    """A wire from (x, y) to the cell's edge, labelled there as the port."""
    half = WIRE / 2
    end = {'left': (LEFT + half, y), 'right': (RIGHT - half, y), 'bottom': (x, BOTTOM + half), 'top': (x, TOP - half)}[side]
    top.wire(net, layer, (x, y), end, WIRE)
    top.port(net, layer, *end)


def plan():
    PINS.update({cell: leaf_pins(cell) for cell in PLACE})
    top = Top()

    # TAP AND REF
    # The pair leaves the divider on metal4, turns up beside stage 1 between vss shields and enters
    # stage 1 over its inputs.
    top.route('tap', ['divider.tap', (199.8, 20.93), (199.8, 62.84), 'preamp_stage1.inn'])
    top.route('ref', ['divider.ref', (198.6, 32.40), (198.6, 59.84), 'preamp_stage1.inp'])
    top.route('vss', [(256.0, 66.0), (197.4, 66.0), (197.4, 18.0), (201.0, 18.0), (201.0, 66.0)])
    top.stack('vss', 201.0, 66.0, 'metal4', 'metal5')
    top.route('vss', [(201.0, 18.0), (201.0, 0.25)])
    top.stack('vss', 201.0, 0.25, 'metal5', 'topmetal1')
    top.stack('vss', 197.4, 66.0, 'metal4', 'metal5')
    top.route('vss', ['divider.vss', (199.0, 94.0), (199.0, 66.0)])
    top.stack('vss', 199.0, 66.0, 'metal4', 'metal5')
    top.route('vss', ['output_driver.vss', (199.0, 85.51)])
    top.stack('vss', 199.0, 85.51, 'metal4', 'metal5')

    # PREAMPLIFIER CHAIN
    # The long rise from stage 2 to stage 3 keeps 3 um between the sides of the pair, because their
    # coupling counts twice on a differential signal.
    top.route('stage1p', ['preamp_stage1.outp', (280.8, 23.41), (280.8, 18.41), 'preamp_stage2.inp'])
    top.route('stage1n', ['preamp_stage1.outn', (281.8, 20.41), (281.8, 15.41), 'preamp_stage2.inn'])
    top.route('stage2p', ['preamp_stage2.outp', (352.4, 52.55), (352.4, 71.41), 'preamp_stage3.inp'])
    top.route('stage2n', ['preamp_stage2.outn', (350.9, 55.55), (350.9, 68.41), 'preamp_stage3.inn'])
    top.route('stage3p', ['preamp_stage3.outp', (350.0, 100.05), 'preamp_stage4.inp'])
    top.route('stage3n', ['preamp_stage3.outn', (349.66, 103.05), (349.66, 97.05), 'preamp_stage4.inn'])
    top.route('prep', ['preamp_stage4.outp', (296.8, 128.19), (296.8, 137.41), 'comparator.inp'])
    top.route('pren', ['preamp_stage4.outn', (298.8, 131.19), (298.8, 134.41), 'comparator.inn'])

    # DECISION, DRIVER AND HYSTERESIS
    top.route('decision', ['comparator.out', (246.0, 208.64), (246.0, 92.08), 'output_driver.in'])
    top.route('hyst', ['output_driver.hyst', (220.17, 106.0), (195.91, 106.0), 'divider.hyst'])
    top.route('hystb', ['output_driver.hystb', (221.17, 107.2), (194.41, 107.2), 'divider.hystb'])
    top.route('reset', ['output_driver.reset', (219.17, 108.5), (LEFT + WIRE / 2, 108.5)])
    top.port('reset', 'metal4', LEFT + WIRE / 2, 108.5)

    # BIAS LINES
    # vbp and vbn rise from the bias cell to two metal4 lines in the channel between the bands.
    top.route('vbp', ['bias.vbp', (397.72, 116.0)])
    top.route('vbp', ['bias.vbp', (347.16, 5.18), 'preamp_stage2.vbp'])
    top.route('vbp', [(275.02, 116.0), (407.53, 116.0)])
    for cell in ('preamp_stage1', 'comparator', 'preamp_stage4', 'preamp_stage3'):
        x = PINS[cell]['vbp'][1]
        top.route('vbp', [(x, 116.0), cell + '.vbp'])
    for x in (275.02, 292.31, 344.91, 407.53, 397.72):
        top.stack('vbp', x, 116.0, 'metal4', 'metal5')
    top.route('vbn', ['bias.vbn', (396.72, 11.5), (218.92, 11.5), 'preamp_stage1.vbn'])
    top.route('vbn', [(396.72, 11.5), (418.0, 11.5), (418.0, 117.2), (278.09, 117.2)])
    for cell in ('comparator', 'preamp_stage4', 'preamp_stage3', 'preamp_stage2'):
        x = PINS[cell]['vbn'][1]
        y = 11.5 if cell == 'preamp_stage2' else 117.2
        top.route('vbn', [(x, y), cell + '.vbn'])
        top.stack('vbn', x, y, 'metal4', 'metal5')

    # WATCH
    top.route('watch_ok', ['watch.watch_ok', (179.38, 232.5), (283.60, 232.5), 'comparator.watch_ok'])
    top.route('vref', ['divider.vref', (-1.0, 32.40), (-1.0, 105.0), (215.1, 105.0), (215.1, 132.33)])
    top.stack('vref', 215.1, 132.33, 'metal3', 'metal5')
    top.pads.setdefault(('vref', 'metal3'), db.Region()).insert(db.DBox(214.9, 132.13, 215.3, 132.53).to_itype(DBU))
    edge_wire(top, 'vref', 'metal4', -1.0, 32.40, 'left')
    top.route('iref', ['watch.iref', (196.94, 240.5), (413.0, 240.5), (413.0, 6.18), 'bias.iref'])
    edge_wire(top, 'iref', 'metal5', 196.94, 240.5, 'top')

    # PINS OF THE RAIL AND THE MODE
    top.route('rail', ['divider.rail', (100.22, BOTTOM + WIRE / 2)], layers=['metal4'])
    top.port('rail', 'metal4', 100.22, BOTTOM + WIRE / 2)
    top.route('fast', ['bias.fast', (357.16, BOTTOM + WIRE / 2)])
    top.port('fast', 'metal5', 357.16, BOTTOM + WIRE / 2)

    # VSS ON TOPMETAL1
    half = RAIL / 2
    top.rect('vss', 'topmetal1', 196.5, BOTTOM, RIGHT, BOTTOM + RAIL)
    low = BOTTOM + half
    top.rect('vss', 'topmetal1', RIGHT - RAIL, BOTTOM, RIGHT, 236.93 + half)
    top.rect('vss', 'topmetal1', 300.0, 119.0 - half, RIGHT, 119.0 + half)
    top.rect('vss', 'topmetal1', 161.21 - half, 236.93 - half, RIGHT, 236.93 + half)
    top.route('vss', ['comparator.vss', (250.27, 236.93)], layers=['topmetal1'], width=RAIL)
    for cell, strap in (('preamp_stage1', low), ('preamp_stage2', low), ('bias', low), ('preamp_stage4', 119.0),
                        ('preamp_stage3', 119.0), ('watch', 236.93)):
        top.route('vss', [cell + '.vss', (PINS[cell]['vss'][1], strap)], layers=['topmetal1'], width=RAIL)
    top.port('vss', 'topmetal1', RIGHT - half, 60.0)

    # The watch's supply trunks on metal4 stop 0.2 um short of its spines' labels, so the pads
    # there are stretched over them.
    for net, x0, y0, x1, y1 in (('vss', 160.91, 236.33, 161.51, 237.13), ('vdd', 225.41, 224.1, 226.01, 224.9)):
        top.rect(net, 'metal4', x0, y0, x1, y1)
        top.pads.setdefault((net, 'metal4'), db.Region()).insert(db.DBox(x0, y0, x1, y1).to_itype(DBU))

    # VDD ON TOPMETAL2
    top.rect('vdd', 'topmetal2', 202.36 - half, 110.0, RIGHT, 110.0 + RAIL)
    for cell in ('preamp_stage1', 'output_driver', 'preamp_stage2', 'bias', 'comparator', 'preamp_stage4',
                 'preamp_stage3', 'watch'):
        _, x, y = PINS[cell]['vdd']
        top.route('vdd', [cell + '.vdd', (x, 111.5)], layers=['topmetal2'], width=RAIL)
    top.port('vdd', 'topmetal2', RIGHT - half, 111.5)
    return top


# CHECKS
def clearance(layout, cell, top):
    """Spacing of the top cell's own metal to other nets, among its own nets and against the leaves.
    A leaf shape that touches a net's pad at one of its pins belongs to that net."""
    faults = []
    layers = sorted({layer for _, layer in top.shapes if not layer.startswith(('via', 'topvia'))})
    for layer in layers:
        leaves = leaf_region(layout, cell, layer)
        nets = {net: region.merged() for (net, level), region in top.shapes.items() if level == layer}
        for net, region in nets.items():
            own = top.pads.get((net, layer), db.Region())
            others = leaves.not_interacting(own) if not own.is_empty() else leaves
            near = others & region.sized(int(SPACE[layer] / DBU))
            for polygon in near.each():
                faults.append('%s %s near a leaf shape at %s' % (net, layer, polygon.bbox().to_dtype(DBU)))
            for other, other_region in nets.items():
                if other > net:
                    near = other_region & region.sized(int(SPACE[layer] / DBU))
                    for polygon in near.each():
                        faults.append('%s and %s on %s at %s' % (net, other, layer, polygon.bbox().to_dtype(DBU)))
    return faults


# OUTPUT
def build(top):
    layout, cell = compose()
    for (net, layer), region in top.shapes.items():
        cell.shapes(layout.layer(*LAYERS[layer])).insert(region.merged())
    for net, layer, x, y in top.labels:
        number, _ = LAYERS[layer]
        cell.shapes(layout.layer(number, 25)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
        cell.shapes(layout.layer(number, 2)).insert(db.DBox(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2))
    return layout, cell


def write_lef(gds, lef):
    """Magic's abstract of the top cell: every labelled port a pin on its own metal, the rest obstruction."""
    script = ['drc off', 'gds readonly true', 'gds read %s' % gds, 'load %s' % CELL, 'select top cell',
              'port makeall', 'lef write %s -hide' % lef, 'quit -noprompt']
    core.run_magic(script, CELL + '_lef.tcl')
    if not Path(lef).exists():
        sys.exit('top: magic wrote no %s' % lef)


def main():
    if sys.argv[1:2] == ['lef']:
        write_lef(Path(sys.argv[2]).resolve(), Path(sys.argv[3]).resolve())
        return
    top = plan()
    layout, cell = build(top)
    faults = clearance(layout, cell, top)
    missing = set(PORTS) - {net for net, *_ in top.labels}
    if missing:
        faults.append('ports without a label: %s' % ' '.join(sorted(missing)))
    layout.write(str(OUT / (CELL + '.gds')))
    box = cell.dbbox()
    print('%s: %.2f x %.2f um, %.0f um2' % (CELL, box.width(), box.height(), box.width() * box.height()))
    if faults:
        sys.exit('top: %d clearance faults\n' % len(faults) + '\n'.join(faults))


if __name__ == '__main__':
    main()
