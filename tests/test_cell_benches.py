import pytest

import stand_ins


def simulate(bench, name="stand_ins", cells=()):
    return stand_ins.simulate("cells.toml", bench, f"cells_{name}", cells)


def simulated(name, bench):
    return stand_ins.simulated(f"cells_{name}", bench)


def stand_in(name):
    return f"tests/cases/cells/{name}.spice"


# DIVIDER STEP
# 3.0 pF over 3.0 + 0.78 + 0.27 pF is exactly 60/81, so the tap falls the ideal 88.9 mV at once.
def test_step_of_a_compensated_divider():
    code, figures = simulate("divider_step")
    assert code == 0
    assert figures["step_error_mv"] == pytest.approx(0.0, abs=0.1)


# 1.8 pF over 1.8 + 0.631 + 0.27 pF is 0.6665, so the tap falls 79.98 mV, 8.91 mV short.
def test_step_of_the_ideal_divider_under_stage_load():
    code, figures = simulate("divider_step", "ideal_divider", [("divider", "tests/cases/ideal/divider.spice")])
    assert code == 0
    assert figures["step_error_mv"] == pytest.approx(-8.91, abs=0.1)


# 4.2 pF over 4.2 + 0.78 + 0.27 pF is 0.8, so the tap falls 96.0 mV, 7.11 mV too far.
def test_step_of_a_top_heavy_divider():
    code, figures = simulate("divider_step", "divider_top_heavy", [("divider", stand_in("divider_top_heavy"))])
    assert code == 0
    assert figures["step_error_mv"] == pytest.approx(7.11, abs=0.1)


def test_step_of_a_tap_that_never_moves():
    code, figures = simulate("divider_step", "divider_tap_held", [("divider", stand_in("divider_tap_held"))])
    assert simulated("divider_tap_held", "divider_step")
    assert "step_error_mv" not in figures


# BIAS UNITS
# Unit currents (tail and bleed) in fast mode in uA and in micropower mode in nA, as each stand-in sets them.
@pytest.mark.parametrize("stand, fast, micro", [
    (None, (2.0, 1.6), (30, 25)),
    ("bias_modes_swapped", (0.030, 0.025), (2000, 1600)),
])
def test_units_of_a_bias(stand, fast, micro):
    code, figures = simulate("bias_units", stand, [("bias", stand_in(stand))]) if stand else simulate("bias_units")
    assert code == 0
    assert figures["tail_unit_fast_ua"] == pytest.approx(fast[0], rel=0.005)
    assert figures["bleed_unit_fast_ua"] == pytest.approx(fast[1], rel=0.005)
    assert figures["tail_unit_micro_na"] == pytest.approx(micro[0], rel=0.005)
    assert figures["bleed_unit_micro_na"] == pytest.approx(micro[1], rel=0.005)
    assert figures["tail_ratio"] == pytest.approx(fast[0] * 1000 / micro[0], rel=0.01)
    assert figures["bleed_ratio"] == pytest.approx(fast[1] * 1000 / micro[1], rel=0.01)


# DRIVER DELAY
# Reset passes vdd/2 0.7 ns after in does, at any slope of the edge on in.
def test_delay_of_an_ideal_driver():
    code, figures = simulate("driver_delay")
    assert code == 0
    assert figures["delay_ns"] == pytest.approx(0.70, abs=0.02)


def test_delay_of_a_driver_whose_reset_falls():
    code, figures = simulate("driver_delay", "output_driver_inverting", [("output_driver", stand_in("output_driver_inverting"))])
    assert simulated("output_driver_inverting", "driver_delay")
    assert code != 0
    assert "delay_ns" not in figures


# WATCH LEVEL
# 0.19 x 3.3 V
def test_level_of_an_ideal_watch():
    code, figures = simulate("watch_level")
    assert code == 0
    assert figures["level_v"] == pytest.approx(0.627, abs=1e-3)


@pytest.mark.parametrize("name", ["watch_tied_high", "watch_inverted"])
def test_level_of_a_watch_whose_permit_never_falls(name):
    code, figures = simulate("watch_level", name, [("watch", stand_in(name))])
    assert simulated(name, "watch_level")
    assert "level_v" not in figures


# BROKEN INPUT
@pytest.mark.parametrize("bench, cell, name", [
    ("divider_step", "divider", "divider_missing"),
    ("bias_units", "bias", "bias_missing"),
    ("driver_delay", "output_driver", "output_driver_garbled"),
    ("watch_level", "watch", "watch_garbled"),
])
def test_broken_cell_fails(bench, cell, name):
    code, figures = simulate(bench, name, [(cell, stand_in(name))])
    assert code != 0
    assert not figures
