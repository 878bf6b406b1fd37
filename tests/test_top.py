import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'layout'))
import top


def empty_cell():
    layout = db.Layout()
    layout.dbu = top.DBU
    return layout, layout.create_cell('polder_watch')


def leaf_with_metal4(box):
    layout, cell = empty_cell()
    leaf = layout.create_cell('leaf')
    leaf.shapes(layout.layer(*top.LAYERS['metal4'])).insert(db.DBox(*box))
    cell.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans()))
    return layout, cell


def test_route_turns_through_a_via():
    drawing = top.Top()
    drawing.route('net', [(0, 0), (10, 0), (10, 5)])
    assert drawing.shapes['net', 'metal4'].bbox().to_dtype(top.DBU) == db.DBox(-0.15, -0.2, 10.2, 0.2)  # with the via's pad
    assert drawing.shapes['net', 'metal5'].bbox().to_dtype(top.DBU) == db.DBox(9.8, -0.2, 10.2, 5.15)
    assert drawing.shapes['net', 'via4'].bbox().to_dtype(top.DBU).center() == db.DPoint(10, 0)


def test_two_nets_closer_than_the_space_are_reported():
    drawing = top.Top()
    drawing.rect('first', 'metal4', 0, 0, 5, 0.3)
    drawing.rect('second', 'metal4', 0, 0.4, 5, 0.7)
    faults = top.clearance(*empty_cell(), drawing)
    assert len(faults) == 1 and 'first and second on metal4' in faults[0]


def test_two_nets_at_the_space_pass():
    drawing = top.Top()
    drawing.rect('first', 'metal4', 0, 0, 5, 0.3)
    drawing.rect('second', 'metal4', 0, 0.6, 5, 0.9)
    assert top.clearance(*empty_cell(), drawing) == []


def test_a_leaf_shape_of_another_net_is_reported_in_both_orders():
    for box, wire in (((0, 0.4, 5, 0.7), (0, 0, 5, 0.3)), ((0, 0, 5, 0.3), (0, 0.4, 5, 0.7))):
        drawing = top.Top()
        drawing.rect('net', 'metal4', *wire)
        faults = top.clearance(*leaf_with_metal4(box), drawing)
        assert len(faults) == 1 and 'net metal4 near a leaf shape' in faults[0]


def test_a_leaf_shape_under_the_nets_own_pad_belongs_to_the_net():
    drawing = top.Top()
    drawing.rect('net', 'metal4', 0, 0, 5, 0.3)
    drawing.pads['net', 'metal4'] = db.Region(db.DBox(4.8, 0, 5.2, 0.3).to_itype(top.DBU))
    assert top.clearance(*leaf_with_metal4((5.1, 0, 8, 0.3)), drawing) == []


def test_a_bent_wire_is_refused():
    drawing = top.Top()
    try:
        drawing.wire('net', 'metal4', (0, 0), (1, 1), top.WIRE)
    except SystemExit as stop:
        assert 'not straight' in str(stop)
    else:
        raise AssertionError('a diagonal wire was drawn')
