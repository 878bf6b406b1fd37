#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# GDS LAYERS
# Layer and datatype numbers as in the layer definitions of the kit's KLayout DRC deck.
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# RULES
LATCHUP_REACH_UM = 20.0  # LU.b
WIDE_RULES = [  # name, layers, width above, run above, space (um)
    ("wide_space_metal1", ["Metal1"], 0.30, 1.0, 0.22),  # M1.e
    ("wide_space_metal2", ["Metal2"], 0.39, 1.0, 0.24),  # Mn.e
    ("wide_space_metal3", ["Metal3"], 0.39, 1.0, 0.24),
    ("wide_space_metal4", ["Metal4"], 0.39, 1.0, 0.24),
    ("wide_space_metal5", ["Metal5"], 0.39, 1.0, 0.24),
    ("wide_space_10um", METALS, 10.0, 10.0, 0.60),  # M1.f, Mn.f
    ("wide_space_topmetal2", ["TopMetal2"], 5.0, 50.0, 5.0),  # TM2.bR
]
GDS_HEADER = b"\x00\x06\x00\x02"
CIRCLE_POINTS = 256


class LayoutError(Exception):
    pass


def read_top(path, top_name):
    if not path.is_file():
        raise LayoutError(f"no such file: {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {str(error).splitlines()[0]}") from None

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = sorted(cell.name for cell in tops)
        names = ", ".join(names[:4] + ["..."] * (len(names) > 4)) or "none"
        raise LayoutError(f"{path} has {len(tops)} top cells ({names}), so give one with --top")
    return layout, tops[0]


def check_netlist(path, cell):
    if not path.is_file():
        raise LayoutError(f"no such netlist: {path}")
    subcircuits = re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE)
    if cell.name.lower() not in (name.lower() for name in subcircuits):
        raise LayoutError(f"{path} has no .subckt {cell.name}, so the GDS is not the layout of a cell in it")


def flat_regions(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return regions


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def count_places(pairs):
    markers = pairs.polygons(1)
    markers.merge()
    return markers.count()


# LATCH-UP
def latchup_violations(layout, regions):
    well = regions["NWell"]
    nplus = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - well  # nSD block: no n implant

    # The kit's DRC deck takes every pSD Activ outside NWell as a tie (ptap). The Substrate
    # layer and the sub! label only name the ptap1 device for LVS, so they are not needed here.
    ties = (regions["Activ"] & regions["pSD"]) - well

    # Grow the ties by a polygon inscribed in the 20 um circle, so a diagonal reach is never
    # overstated. With 256 points it falls short by at most 1.5 nm.
    radius = to_dbu(layout, LATCHUP_REACH_UM)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ])
    reach = ties.minkowski_sum(circle)
    reach.merge()

    beyond = nplus - reach
    return nplus.interacting(beyond).count()


# WIDE-LINE SPACING
def wide_spacing_violations(layout, metal, lines, width, run, space):
    half = to_dbu(layout, width) // 2
    wide = lines.sized(-half).sized(half)

    # Shielding stays off because a wide line's own edge, which lies on the metal edge, would
    # otherwise hide it from a wide neighbour, and two wide lines would never be flagged.
    pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Metrics.Euclidian,
                                   None, to_dbu(layout, run) + 1, None, False)
    return count_places(pairs)


def measure(layout, regions):
    counts = {"lu_b_violations": latchup_violations(layout, regions)}
    for name, layers, width, run, space in WIDE_RULES:
        total = 0
        for layer in layers:
            metal = regions[layer]
            lines = metal - regions["IND"] if layer == "TopMetal2" else metal  # as the kit's TM2.bR
            total += wide_spacing_violations(layout, metal, lines, width, run, space)
        counts[name] = total
    counts["wide_space_violations"] = sum(counts[name] for name, *_ in WIDE_RULES)
    return counts


def main():
    parser = argparse.ArgumentParser(description="Count LU.b and wide-line spacing violations in a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="top cell, where the file has several")
    parser.add_argument("--netlist", type=Path, help="SPICE netlist that must hold the top cell as a .subckt")
    arguments = parser.parse_args()

    try:
        layout, cell = read_top(arguments.gds, arguments.top)
        if arguments.netlist is not None:
            check_netlist(arguments.netlist, cell)
        regions = flat_regions(layout, cell)
        if regions["Activ"].is_empty() and all(regions[name].is_empty() for name in METALS + ["TopMetal2"]):
            raise LayoutError(f"{arguments.gds} holds no Activ and no metal in cell {cell.name}")
        counts = measure(layout, regions)
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 1

    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
