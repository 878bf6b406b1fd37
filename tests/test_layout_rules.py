import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout_rules"
SCRIPT = ROOT / "scripts" / "layout_rules.py"

# Kit layer numbers, kept apart from the script's own table so that a wrong number there shows.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
NAMES = ["lu_b_violations", "wide_space_metal1", "wide_space_metal2", "wide_space_metal3", "wide_space_metal4",
         "wide_space_metal5", "wide_space_10um", "wide_space_topmetal2", "wide_space_violations"]


def build(case, folder, dbu=0.001):
    """Write a case (rectangles in um, with 'cell NAME' and 'use CELL X Y' lines) as a GDS."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell("core")
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "cell":
            cell = layout.cell(words[1]) or layout.create_cell(words[1])
        elif words[0] == "use":
            child = layout.cell(words[1])
            x, y = (float(word) for word in words[2:])
            cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
        else:
            index = layout.layer(*LAYERS[words[0]])
            cell.shapes(index).insert(db.DBox(*(float(word) for word in words[1:])))
    for unused in [c for c in layout.each_cell() if c.is_empty() and c.is_top()]:
        layout.delete_cell(unused.cell_index())
    path = folder / f"{case}.gds"
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def counts(done):
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \d+", line) for line in lines), done.stdout
    found = dict(line.split(" = ") for line in lines)
    assert list(found) == NAMES
    return {name: int(value) for name, value in found.items()}


def measure(case, folder, **options):
    return counts(run(build(case, folder, **options)))


def only(name, count):
    expected = dict.fromkeys(NAMES, 0)
    expected[name] = count
    if name.startswith("wide_space_"):
        expected["wide_space_violations"] = count
    return expected


# LATCH-UP
@pytest.mark.parametrize("case, count", [
    ("lu_far", 1),
    ("lu_near", 0),
    ("lu_near_tie_left", 0),
    ("lu_near_tie_right", 0),
    ("lu_strip", 1),
    ("lu_well", 1),
    ("lu_count", 2),
    ("lu_hierarchy", 0),
])
def test_latchup(case, count, tmp_path):
    assert measure(case, tmp_path) == only("lu_b_violations", count)


# WIDE-LINE SPACING
@pytest.mark.parametrize("case, count", [
    ("m1_half_gap", 1),
    ("m1_above_gap", 0),
    ("m1_narrow", 0),
    ("m1_short_run", 0),
    ("m1_narrow_below", 1),
    ("m1_close_below", 1),
    ("m1_close_above", 1),
    ("m1_both_wide", 1),
])
def test_metal1(case, count, tmp_path):
    assert measure(case, tmp_path) == only("wide_space_metal1", count)


def test_upper_metals_at_half_the_space(tmp_path):
    found = measure("metaln_half_gap", tmp_path)
    assert [found[f"wide_space_metal{number}"] for number in range(2, 6)] == [1, 2, 3, 4]
    assert found["wide_space_violations"] == 10
    assert found["wide_space_metal1"] == found["wide_space_10um"] == found["lu_b_violations"] == 0


@pytest.mark.parametrize("case", ["metaln_above_gap", "metaln_narrow"])
def test_upper_metals_clean(case, tmp_path):
    assert measure(case, tmp_path) == dict.fromkeys(NAMES, 0)


@pytest.mark.parametrize("case, count", [("wide10_half_gap", 2), ("wide10_above_gap", 0), ("wide10_narrow", 0)])
def test_ten_micron_lines(case, count, tmp_path):
    assert measure(case, tmp_path) == only("wide_space_10um", count)


@pytest.mark.parametrize("case, count", [
    ("tm2_half_gap", 1),
    ("tm2_above_gap", 0),
    ("tm2_narrow", 0),
    ("tm2_both_wide", 1),
])
def test_topmetal2(case, count, tmp_path):
    assert measure(case, tmp_path) == only("wide_space_topmetal2", count)


# WHOLE LAYOUTS
def test_clean_layout(tmp_path):
    assert measure("clean", tmp_path) == dict.fromkeys(NAMES, 0)


@pytest.mark.parametrize("case, name", [("lu_far", "lu_b_violations"), ("m1_half_gap", "wide_space_metal1")])
def test_coarse_database_unit(case, name, tmp_path):
    assert measure(case, tmp_path, dbu=0.005) == only(name, 1)


def test_chosen_top_cell(tmp_path):
    path = build("two_tops", tmp_path)
    assert counts(run(path, "--top", "first")) == only("lu_b_violations", 2)
    assert counts(run(path, "--top", "second")) == dict.fromkeys(NAMES, 0)


def test_netlist_holds_the_cell(tmp_path):
    path = build("lu_far", tmp_path)
    assert counts(run(path, "--netlist", str(CASES / "core.spice"))) == only("lu_b_violations", 1)


# BAD INPUT
def refused(done):
    assert done.returncode != 0
    assert done.stdout == ""
    assert "error" in done.stderr
    return True


def test_missing_file(tmp_path):
    assert refused(run(tmp_path / "absent.gds"))


def test_garbled_file():
    assert refused(run(CASES / "garbled.txt"))


def test_truncated_file(tmp_path):
    path = build("clean", tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    assert refused(run(path))


def test_several_top_cells(tmp_path):
    assert refused(run(build("two_tops", tmp_path)))


def test_unknown_top_cell(tmp_path):
    assert refused(run(build("lu_far", tmp_path), "--top", "nocell"))


def test_no_layers_to_check(tmp_path):
    assert refused(run(build("no_layers", tmp_path)))


@pytest.mark.parametrize("netlist", ["other.spice", "absent.spice"])
def test_netlist_without_the_cell(netlist, tmp_path):
    assert refused(run(build("lu_far", tmp_path), "--netlist", str(CASES / netlist)))
