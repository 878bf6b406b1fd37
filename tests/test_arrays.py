import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import arrays  # noqa: E402

GRADIENT = 0.01 / 100  # 1% per 100 um


def test_known_placement():
    # Rt at -100 um scales to 0.99, Rb at +100 um to 1.01, Rh at the centre stays at 1
    centres = {"T": [(-100.0, 0.0)], "B": [(100.0, 0.0)], "H": [(0.0, 0.0)]}
    falling, rising = arrays.threshold_shift_mv(centres, GRADIENT, axis=0)
    assert falling == pytest.approx(800 * (3 / 2.01 - 3 / 2))
    assert rising == pytest.approx(800 * (2 / 1.01 - 2))


def test_mirrored_placement_cancels():
    centres = {"T": [(0.0, 5.0)], "B": [(-3.0, 5.0), (3.0, 5.0)], "H": [(-6.0, 5.0), (6.0, 5.0)]}
    for axis in (0, 1):
        assert arrays.threshold_shift_mv(centres, GRADIENT, axis) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_unbalanced_placement_sign():
    # Rt on the high side raises the rail at which the tap reaches the reference
    centres = {"T": [(0.0, 100.0)], "B": [(0.0, -100.0), (0.0, -100.0)], "H": [(0.0, 0.0)]}
    falling, rising = arrays.threshold_shift_mv(centres, GRADIENT, axis=1)
    assert falling > 0 and rising > 0
    assert arrays.threshold_shift_mv(centres, -GRADIENT, axis=1)[0] < 0
    assert arrays.threshold_shift_mv(centres, GRADIENT, axis=0) == pytest.approx((0.0, 0.0))


def test_divider_row():
    row = arrays.string_row(arrays.read_divider())
    assert {letter: row.count(letter) for letter in "TBHR"} == {"T": 21, "B": 56, "H": 4, "R": 16}
    pitch = arrays.RES_PITCH / arrays.UNIT
    centres = {letter: [(pitch * index, 0.0) for index, unit in enumerate(row) if unit == letter] for letter in "TBH"}
    assert arrays.threshold_shift_mv(centres, GRADIENT, axis=0) == pytest.approx((0.0, 0.0), abs=1e-9)
