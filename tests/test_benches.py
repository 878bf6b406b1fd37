"""The benches' own measurements, run by signoff sim on ideal stand-in cells whose answers are known."""

import pytest

import stand_ins


def simulate(bench, name="ideal", planted=()):
    """One bench on the ideal stand-ins, with some cells swapped for planted ones: (cell, file stem) pairs."""
    cells = [(cell, f"tests/cases/planted/{stem}.spice") for cell, stem in planted]
    return stand_ins.simulate("ideal.toml", bench, name, cells)


# THRESHOLDS
@pytest.mark.parametrize("bench", ["threshold_fast", "threshold_micro"])
def test_thresholds_of_an_exact_divider(bench):
    code, figures = simulate(bench)
    assert code == 0
    assert figures["falling_v"] == pytest.approx(0.80 * 81 / 60, abs=0.3e-3)
    assert figures["rising_v"] == pytest.approx(0.80 * 77 / 56, abs=0.3e-3)
    assert figures["hysteresis_mv"] == pytest.approx(20.0, abs=0.5)


# RESPONSE
@pytest.mark.parametrize("bench", ["response_fast", "response_micro"])
def test_response_of_a_five_nanosecond_driver(bench):
    code, figures = simulate(bench)
    assert code == 0
    # 5 ns of line, and four 50 ps stage lags
    assert 5.0 < figures["delay_ns"] < 5.4


# CURRENT
def test_currents_of_fixed_loads():
    code, figures = simulate("idle_current")
    assert code == 0
    divider = 1.2 / 8.1
    assert figures["divider_ua"] == pytest.approx(divider, rel=0.005)
    assert figures["fast_ua"] == pytest.approx(100 + divider, rel=0.005)
    assert figures["micro_ua"] == pytest.approx(2 + divider, rel=0.005)


# RIPPLE
def test_ripple_on_a_clean_detector():
    code, figures = simulate("ripple")
    assert code == 0
    assert figures["threshold_shift_mv"] < 0.3
    assert figures["reset_peak_v"] < 0.01


# 5 mV at the tap is 6.75 mV at the rail, a little less for the ripple edges
@pytest.mark.parametrize("planted", ["preamp_stage1_ripple_plus", "preamp_stage1_ripple_minus"])
def test_ripple_shift_of_either_sign(planted):
    low, high = 6.3, 7.0
    code, figures = simulate("ripple", planted, [("preamp_stage1", planted)])
    assert code == 0
    assert low < figures["threshold_shift_mv"] < high


def test_ripple_reaching_reset():
    code, figures = simulate("ripple", "output_driver_ripple", [("output_driver", "output_driver_ripple")])
    assert code == 0
    assert figures["reset_peak_v"] == pytest.approx(0.5, abs=0.02)


# FUNCTION
# Nine checkpoints expect reset high and nine expect it low, and a stuck reset also fails the release count.
@pytest.mark.parametrize("planted, errors", [(None, 0), ("divider_no_kick", 1), ("comparator_dead", 10), ("comparator_stuck_high", 10)])
def test_function_errors(planted, errors):
    cell = {"divider_no_kick": "divider"}.get(planted, "comparator")
    code, figures = simulate("function", planted or "ideal", [(cell, planted)] if planted else ())
    assert figures["errors"] == errors
    assert code == (0 if errors == 0 else 1)


# LARGEST GATE VOLTAGE
def test_largest_gate_voltage_is_the_supply():
    code, figures = simulate("function")
    assert code == 0
    assert figures["vgs_max_v"] == pytest.approx(3.3, abs=0.01)


# hyst high by 0.2 V and hystb low by 0.3 V, then the other way round
@pytest.mark.parametrize("planted", ["output_driver_gate_high", "output_driver_gate_low"])
def test_largest_gate_voltage_beyond_either_rail(planted):
    code, figures = simulate("function", planted, [("output_driver", planted)])
    assert figures["vgs_max_v"] == pytest.approx(3.6, abs=0.01)


# RISING RELEASE
# 20 mV of hysteresis, plus 5.2 ns of delay and the tap's 10.8 fF wire load on the 66 mV/us ramp
def test_release_on_a_rising_rail():
    code, figures = simulate("rising_release")
    assert code == 0
    assert figures["falling_v"] == pytest.approx(0.80 * 81 / 60, abs=0.3e-3)
    assert figures["release_v"] == pytest.approx(0.80 * 77 / 56 + 1.40e-3, abs=0.3e-3)
    assert figures["release_margin_mv"] == pytest.approx(21.35, abs=0.5)


# Ct 0.4 pF too large puts the tap 10.6 mV above the string's ratio on the ramp, 14.6 mV at the rail.
def test_release_of_a_tap_that_runs_ahead():
    code, figures = simulate("rising_release", "divider_top_heavy", [("divider", "divider_top_heavy")])
    assert code == 0
    assert figures["release_margin_mv"] == pytest.approx(6.2, abs=0.7)


# BROKEN INPUT
def test_garbled_cell_fails():
    code, figures = simulate("threshold_fast", "comparator_garbled", [("comparator", "comparator_garbled")])
    assert code != 0
    assert not figures


def test_missing_cell_fails():
    code, figures = simulate("threshold_fast", "comparator_missing", [("comparator", "comparator_missing")])
    assert code != 0
    assert not figures


# MODE TOGGLING
def test_mode_toggling_on_a_clean_detector():
    code, figures = simulate("mode_toggle")
    assert code == 0
    assert figures["reset_peak_v"] < 0.01
    # 5 ns of line after the rail crosses 1.08 V, 0.5 ns into its edge, in either mode
    assert 5.0 < figures["trip_ns"] < 5.8


# A first stage that reads vbp, and a bias whose vbp each fast edge kicks: both are needed to reach reset.
def test_mode_toggling_that_reaches_reset():
    code, figures = simulate("mode_toggle", "bias_fast_kick", [("bias", "bias_fast_kick"), ("preamp_stage1", "preamp_stage1_vbp")])
    assert code == 0
    assert figures["reset_peak_v"] == pytest.approx(3.3, abs=0.05)


# POWER-UP
def test_power_up_of_a_clean_detector():
    code, figures = simulate("power_up")
    assert code == 0
    assert figures["deasserted_fast_ns"] == 0 and figures["deasserted_micro_ns"] == 0
    assert figures["valid_from_fast_v"] < 0.5 and figures["valid_from_micro_v"] < 0.5


# vdd climbs 3.3 V in 20 us, so the 0.2 V from 1.8 V to 2.0 V takes 1212 ns.
def test_power_up_of_a_late_comparator():
    code, figures = simulate("power_up", "comparator_late_start", [("comparator", "comparator_late_start")])
    assert code == 0
    assert figures["deasserted_fast_ns"] == pytest.approx(1212, abs=15)
    assert figures["deasserted_micro_ns"] == pytest.approx(1212, abs=15)
    assert figures["valid_from_fast_v"] == pytest.approx(2.0, abs=0.01)


# DIP HELD BY THE HYSTERESIS
# At 1.090 V with the switch closed the tap settles at 1.090 x 56/77 = 0.79273 V, 7.27 mV below ref.
# Right after the trip it is still 0.74 mV above that, settling with the string time constant, because
# the tap's 10.8 fF wire load is outside the stand-in's exact capacitive ratio.
def test_dip_held_by_an_exact_divider():
    code, figures = simulate("dip_hold")
    assert code == 0
    assert figures["released_ns"] == 0
    assert 6.2 < figures["hold_margin_mv"] < 6.9


# Without the switch the tap settles at 1.090 x 60/81 = 0.80741 V, 7.41 mV above ref, and reset is low
# for the whole window from 2.3 us to 6 us. The tap passes 0.7 mV higher on the way.
def test_dip_released_without_hysteresis():
    code, figures = simulate("dip_hold", "divider_no_switch", [("divider", "divider_no_switch")])
    assert code == 0
    assert figures["released_ns"] == pytest.approx(3700, abs=20)
    assert figures["hold_margin_mv"] == pytest.approx(-8.1, abs=0.5)


# DETECTORS THAT NEVER TRIP
# Figures that rest on a trip or a release must not be printed at all.
@pytest.mark.parametrize("planted", ["comparator_dead", "comparator_stuck_high"])
@pytest.mark.parametrize("bench, names", [
    ("idle_current", ["fast_ua", "micro_ua"]),
    ("rising_release", ["release_margin_mv", "release_v"]),
    ("mode_toggle", ["reset_peak_v"]),
    ("power_up", ["deasserted_fast_ns"]),
    ("dip_hold", ["released_ns"]),
])
def test_figures_of_a_detector_that_never_trips_are_not_printed(bench, names, planted):
    code, figures = simulate(bench, planted, [("comparator", planted)])
    assert code != 0
    assert not set(names) & set(figures)


# REFERENCE WATCH
simulated = stand_ins.simulated


# The slow copy, 8.001 MOhm with the pin resistor and 2.1 pF, charges towards 0.7999 V and passes
# 0.19 x 3.3 = 0.627 V after 16.80 us x ln(0.7999 / 0.1729) = 25.74 us.
def test_lost_reference_on_an_ideal_watch():
    code, figures = simulate("ref_lost")
    assert code == 0
    assert figures["low_fast_ns"] == 0 and figures["low_micro_ns"] == 0
    assert figures["release_fast_us"] == pytest.approx(25.74, abs=0.02)
    assert figures["release_micro_us"] == pytest.approx(25.74, abs=0.02)
    assert figures["valid_from_fast_v"] < 0.5 and figures["valid_from_micro_v"] < 0.5
    assert figures["low_quick_fast_ns"] == 0 and figures["low_quick_micro_ns"] == 0
    assert figures["release_quick_fast_us"] == pytest.approx(25.74, abs=0.02)
    assert figures["release_quick_micro_us"] == pytest.approx(25.74, abs=0.02)


# Without the slow copy the permit comes as the pin passes 0.627 V, 0.78 ns into the 1 ns edge,
# and reset falls 5 ns of line later.
def test_lost_reference_without_a_slow_copy():
    code, figures = simulate("ref_lost", "watch_no_slow_copy", [("watch", "watch_no_slow_copy")])
    assert code == 0
    assert figures["low_fast_ns"] == 0
    assert figures["release_fast_us"] == pytest.approx(0.0058, abs=0.0005)
    assert figures["release_micro_us"] == pytest.approx(0.0058, abs=0.0005)


# With the watch tied to vdd, reset is low from vdd = 1.8 V at 10.91 us to the step at 30 us.
@pytest.mark.xfail(strict=True, reason="with ref at 0 V the ideal comparator never asserts reset, so without a watch there is no release after the step and ref_lost prints nothing")
def test_lost_reference_without_a_watch():
    code, figures = simulate("ref_lost", "watch_tied_high", [("watch", "watch_tied_high")])
    assert figures["low_fast_ns"] == pytest.approx(19091, abs=25)
    assert figures["low_micro_ns"] == pytest.approx(19091, abs=25)


@pytest.mark.parametrize("bench, name", [("ref_watch_level", "level_fast_v"), ("ref_watch_level_micro", "level_micro_v")])
def test_watch_level_of_an_ideal_watch(bench, name):
    code, figures = simulate(bench)
    assert code == 0
    assert figures[name] == pytest.approx(0.19 * 3.3, abs=1e-3)


def test_late_reference_on_an_ideal_watch():
    code, figures = simulate("ref_late")
    assert code == 0
    assert figures["low_ns"] == 0


# The ramp passes 0.627 V at 5 + 100 x 0.627 / 0.8 = 83.38 us, where the permit comes at once, and the
# released tap 1.05 x 60 / 81 = 0.7778 V at 102.22 us, where reset is asserted again. The step passes
# both within 0.2 ns.
def test_late_reference_without_a_slow_copy():
    code, figures = simulate("ref_late", "watch_no_slow_copy", [("watch", "watch_no_slow_copy")])
    assert code == 0
    assert figures["low_step_fast_ns"] <= 1 and figures["low_step_micro_ns"] <= 1
    assert figures["low_ramp_fast_ns"] == pytest.approx(18847, abs=20)
    assert figures["low_ramp_micro_ns"] == pytest.approx(18847, abs=20)
    assert figures["low_ns"] == pytest.approx(2 * 18847, abs=40)


# Without a watch, reset is low from 1 us until ref passes the released tap at 0.7778 V, plus 5 ns
# of line: 5.001 us on the step and 102.222 us on the ramp.
def test_late_reference_without_a_watch():
    code, figures = simulate("ref_late", "watch_tied_high", [("watch", "watch_tied_high")])
    assert code == 0
    assert figures["low_step_fast_ns"] == pytest.approx(4006, abs=10)
    assert figures["low_ramp_micro_ns"] == pytest.approx(101227, abs=30)
    assert figures["low_ns"] == pytest.approx(2 * (4006 + 101227), abs=60)


# A comparator that drops its hold while vbn is high, and a bias that raises vbn in one mode only
@pytest.mark.parametrize("bias, lost, held", [("bias_vbn_fast", "fast", "micro"), ("bias_vbn_micro", "micro", "fast")])
def test_late_reference_held_in_one_mode(bias, lost, held):
    code, figures = simulate("ref_late", bias, [("bias", bias), ("comparator", "comparator_watch_vbn")])
    assert code == 0
    assert figures[f"low_step_{lost}_ns"] == pytest.approx(4006, abs=10)
    assert figures[f"low_ramp_{lost}_ns"] == pytest.approx(101227, abs=30)
    assert figures[f"low_step_{held}_ns"] == 0 and figures[f"low_ramp_{held}_ns"] == 0
    assert figures["low_ns"] == pytest.approx(4006 + 101227, abs=40)


# The ideal divider passes vref to ref through 1 ohm, so ref falls below the held tap
# 1.075 x 56 / 77 = 0.7818 V 0.23 ns into the fall, while the pin passes 0.627 V only at 2.16 ns.
# Less the stage lags, the comparator releases reset for 1.7 ns. The trip comes 0.96 ns into the
# rail edge, plus the stage lags and 5 ns of line.
def test_reference_drop_on_an_unfiltered_reference():
    code, figures = simulate("ref_drop")
    assert code == 0
    assert figures["trip_fast_ns"] == pytest.approx(6.2, abs=0.2)
    assert figures["trip_micro_ns"] == pytest.approx(6.2, abs=0.2)
    assert 1 <= figures["low_fast_ns"] <= 2 and 1 <= figures["low_micro_ns"] <= 2
    assert figures["low_ns"] == figures["low_fast_ns"] + figures["low_micro_ns"]


# Without a watch, reset stays released from 5.0052 us to the end at 12 us.
def test_reference_drop_without_a_watch():
    code, figures = simulate("ref_drop", "watch_tied_high", [("watch", "watch_tied_high")])
    assert code == 0
    assert figures["low_fast_ns"] == pytest.approx(6995, abs=5)
    assert figures["low_micro_ns"] == pytest.approx(6995, abs=5)
    assert figures["low_ns"] == pytest.approx(2 * 6995, abs=10)


@pytest.mark.parametrize("bias, lost, held", [("bias_vbn_fast", "fast", "micro"), ("bias_vbn_micro", "micro", "fast")])
def test_reference_drop_held_in_one_mode(bias, lost, held):
    code, figures = simulate("ref_drop", bias, [("bias", bias), ("comparator", "comparator_watch_vbn")])
    assert code == 0
    assert figures[f"low_{lost}_ns"] == pytest.approx(6995, abs=5)
    assert 1 <= figures[f"low_{held}_ns"] <= 2
    assert figures["low_ns"] == figures["low_fast_ns"] + figures["low_micro_ns"]


# A level of 0.825 V lies above the 0.80 V reference, so the watch never grants its permit.
@pytest.mark.parametrize("bench, names", [
    ("ref_lost", ["low_fast_ns", "low_micro_ns"]),
    ("ref_watch_level", ["level_fast_v"]),
    ("ref_watch_level_micro", ["level_micro_v"]),
    ("ref_late", ["low_ns"]),
    ("ref_drop", ["low_ns", "low_fast_ns"]),
])
def test_figures_of_a_watch_that_never_permits_are_not_printed(bench, names):
    code, figures = simulate(bench, "watch_high_level", [("watch", "watch_high_level")])
    assert simulated("watch_high_level", bench)
    assert code != 0
    assert not set(names) & set(figures)


@pytest.mark.parametrize("planted", ["comparator_dead", "comparator_stuck_high"])
@pytest.mark.parametrize("bench, names", [
    ("ref_lost", ["low_fast_ns", "low_micro_ns"]),
    ("ref_watch_level", ["level_fast_v"]),
    ("ref_watch_level_micro", ["level_micro_v"]),
    ("ref_late", ["low_ns"]),
    ("ref_drop", ["low_ns"]),
])
def test_watch_figures_of_a_detector_that_never_trips_are_not_printed(bench, names, planted):
    code, figures = simulate(bench, planted, [("comparator", planted)])
    assert simulated(planted, bench)
    assert code != 0
    assert not set(names) & set(figures)


@pytest.mark.parametrize("planted", ["watch_garbled", "watch_missing"])
def test_broken_watch_fails(planted):
    code, figures = simulate("ref_lost", planted, [("watch", planted)])
    assert code != 0
    assert not figures
