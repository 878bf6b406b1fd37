import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import detector  # noqa: E402
import extract  # noqa: E402

TAU = 1e-9


def quiet_noise():
    frequency = tuple(10.0 ** (index / 10) for index in range(10, 101))
    zero = tuple(0.0 for _ in frequency)
    return detector.Noise(frequency, zero, zero, zero)


def mode(ratio=60 / 81, offset=0.0, stages=None, decision=None, noise=None):
    return detector.Mode(
        divider=detector.Divider(ratio=ratio, ratio_closed=56 / 77, ratio_edge=ratio, tau=1e-6),
        reference=0.80,
        offset=offset,
        stages=stages or tuple(detector.Stage(gain=1.65, swing=0.2, tau=TAU) for _ in range(5)),
        decision=decision or detector.Decision(rate=4e9, slew=1e9, swing=0.8, lag=1e-9),
        noise=noise or quiet_noise(),
    )


def step(level):
    return lambda time: level if time > 0 else 0.0


# THRESHOLDS
def test_exact_divider_gives_its_ratio():
    assert detector.falling_threshold(mode()) == pytest.approx(0.80 * 81 / 60, abs=1e-12)
    assert detector.rising_threshold(mode()) == pytest.approx(0.80 * 77 / 56, abs=1e-12)
    assert detector.hysteresis(mode()) * 1e3 == pytest.approx(20.0, abs=1e-9)


def test_offset_moves_the_threshold_up_by_the_ratio():
    shift = detector.falling_threshold(mode(offset=1e-3)) - detector.falling_threshold(mode())
    assert shift == pytest.approx(1e-3 * 81 / 60, rel=1e-9)


# DELAY
def test_single_pole_stage_gives_textbook_delay():
    stage = detector.Stage(gain=2.0, swing=1e3, tau=TAU)
    crossing = detector.chain_response([stage], step(0.01), level=0.01, stop=20 * TAU)
    assert crossing == pytest.approx(TAU * math.log(2.0), rel=0.01)


def test_single_pole_delay_follows_the_overdrive():
    stage = detector.Stage(gain=2.0, swing=1e3, tau=TAU)
    crossing = detector.chain_response([stage], step(0.03), level=0.01, stop=20 * TAU)
    assert crossing == pytest.approx(TAU * math.log(0.06 / 0.05), rel=0.01)


def test_two_poles_give_the_second_order_step():
    stages = [detector.Stage(gain=1.0, swing=1e3, tau=TAU)] * 2
    crossing = detector.chain_response(stages, step(1.0), level=0.5, stop=20 * TAU)
    x = crossing / TAU
    assert 1 - math.exp(-x) * (1 + x) == pytest.approx(0.5, abs=0.005)
    assert x == pytest.approx(1.678, abs=0.01)


def test_a_drive_of_the_wrong_sign_never_crosses():
    stage = detector.Stage(gain=2.0, swing=1e3, tau=TAU)
    assert detector.chain_response([stage], step(-0.01), level=0.01, stop=20 * TAU) is None


def test_limiting_stage_saturates_at_its_swing():
    stage = detector.Stage(gain=1.65, swing=0.2, tau=TAU)
    assert stage.target(1.0) == pytest.approx(0.2, rel=1e-6)
    assert stage.target(-1.0) == pytest.approx(-0.2, rel=1e-6)
    assert stage.target(1e-6) == pytest.approx(1.65e-6, rel=1e-6)


def test_decision_slews_at_its_limit():
    decision = detector.Decision(rate=4e9, slew=1e9, swing=0.8, lag=1e-9)
    assert decision.speed(10.0) == pytest.approx(1e9, rel=1e-6)
    assert decision.speed(1e-6) == pytest.approx(4e3, rel=1e-6)


def test_delay_counts_the_lag_and_grows_with_the_stages():
    base = detector.delay(mode())
    slower = detector.delay(mode(stages=tuple(detector.Stage(1.65, 0.2, 2 * TAU) for _ in range(5))))
    later = detector.delay(mode(decision=detector.Decision(rate=4e9, slew=1e9, swing=0.8, lag=2e-9)))
    assert 5 * TAU < base < 20 * TAU
    assert slower > base + 4 * TAU
    assert later == pytest.approx(base + 1e-9, abs=0.01e-9)


def test_rail_that_stays_above_threshold_never_trips():
    assert detector.delay(mode(), start=1.15, end=1.09) is None


def test_delay_is_timed_from_the_rail_crossing():
    rail = detector.rail_step(1.15, 1.03, 1e-9, at=5e-9)
    assert rail(5.5e-9) == pytest.approx(1.09)
    assert detector.crossing(1.15, 1.03, 1e-9, 5e-9, 1.08) == pytest.approx(5e-9 + 0.7e-9 / 1.2)


# NOISE
def test_single_pole_noise_bandwidth():
    tau = 1e-7
    frequency = tuple(10.0 ** (index / 50) for index in range(50, 500))
    white = tuple(1e-16 for _ in frequency)
    zero = tuple(0.0 for _ in frequency)
    stages = (detector.Stage(1.0, 1.0, tau),) + tuple(detector.Stage(1.0, 1.0, 1e-15) for _ in range(4))
    result = detector.threshold_noise(mode(ratio=0.5, stages=stages, noise=detector.Noise(frequency, white, zero, zero)))
    assert result["tap"] == pytest.approx(math.sqrt(1e-16 / (4 * tau)) / 0.5, rel=0.01)
    assert result["total"] == pytest.approx(result["tap"], rel=1e-9)
    assert result["ref"] == 0 and result["core"] == 0


def test_noise_sources_add_in_power():
    frequency = tuple(10.0 ** (index / 10) for index in range(10, 101))
    tap = tuple(4e-16 for _ in frequency)
    ref = tuple(1e-16 for _ in frequency)
    result = detector.threshold_noise(mode(noise=detector.Noise(frequency, tap, ref, ref)))
    assert result["total"] ** 2 == pytest.approx(result["tap"] ** 2 + result["ref"] ** 2 + result["core"] ** 2)
    assert result["tap"] > result["ref"]


# PARAMETER FILE
def parameter_table():
    frequency = [10.0, 100.0, 1000.0]
    one = {
        "divider": {"ratio": 60 / 81, "ratio_closed": 56 / 77, "ratio_edge": 0.79, "tau": 3.7e-6},
        "core": {"reference": 0.8, "offset": -1e-4,
                 "stages": [{"gain": 1.65, "swing": 0.2, "tau": 1e-9} for _ in range(5)],
                 "decision": {"rate": 4e9, "slew": 1e9, "swing": 0.8, "lag": 1e-9}},
        "noise": {"frequency": frequency, "tap": [1e-14] * 3, "ref": [1e-14] * 3, "core": [1e-15] * 3},
    }
    return {"corner": "typical", "vdd": 3.3, "modes": {"fast": one, "micro": json.loads(json.dumps(one))}}


def write(tmp_path, table):
    path = tmp_path / "parameters.json"
    path.write_text(table if isinstance(table, str) else json.dumps(table))
    return path


def test_parameter_file_round_trip(tmp_path):
    modes = detector.load(write(tmp_path, parameter_table()))
    assert detector.falling_threshold(modes["fast"]) == pytest.approx((0.8 - 1e-4) * 81 / 60)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        detector.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError):
        detector.load(write(tmp_path, '{"modes": {"fast": '))


@pytest.mark.parametrize("damage", [
    lambda table: table["modes"].pop("micro"),
    lambda table: table["modes"]["fast"]["divider"].pop("ratio"),
    lambda table: table["modes"]["fast"]["divider"].update(ratio="0.74"),
    lambda table: table["modes"]["fast"]["core"].update(offset=float("nan")),
    lambda table: table["modes"]["fast"]["core"]["stages"].pop(),
    lambda table: table["modes"]["micro"]["core"]["decision"].update(slew=-1e9),
    lambda table: table["modes"]["micro"]["core"]["decision"].pop("lag"),
    lambda table: table["modes"]["micro"]["noise"]["core"].pop(),
], ids=["mode", "ratio", "text", "nan", "stage", "negative", "lag", "noise"])
def test_damaged_parameter_fails(tmp_path, damage):
    table = parameter_table()
    damage(table)
    with pytest.raises(ValueError):
        detector.load(write(tmp_path, table))


# EXTRACTION
def test_figures_reads_named_prints():
    text = "trip_v = 0.79986\nnoise line\ndecision_v = 2.4958\n"
    assert extract.figures(text, ["trip_v", "decision_v"]) == {"trip_v": 0.79986, "decision_v": 2.4958}


@pytest.mark.parametrize("text", ["trip_v = \n", "trip_v = nan\n", "decision_v = 1\n", "trip_v = 0.8x\n"])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(ValueError):
        extract.figures(text, ["trip_v"])


def test_table_rejects_a_short_row(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep a b\n 0.7 1 2\n 0.8 1\n")
    with pytest.raises(ValueError):
        extract.table(path, 2)


def single_pole(frequency, gain, tau):
    return gain / (1 + 2j * math.pi * frequency * tau)


def sweep(*poles, start=1e3, stop=1e11):
    rows = []
    for index in range(int(10 * math.log10(stop / start)) + 1):
        frequency = start * 10.0 ** (index / 10)
        values, product = [], 1.0
        for gain, tau in poles:
            product *= single_pole(frequency, gain, tau)
            values.append(product)
        rows.append((frequency, values))
    return rows


def test_stage_gains_separate_cascaded_poles():
    (gain1, tau1), (gain2, tau2) = extract.stage_gains(sweep((-1.7, 1.5e-9), (2.8, 0.6e-9)))
    assert (gain1, gain2) == (pytest.approx(1.7, rel=1e-4), pytest.approx(2.8, rel=1e-4))
    assert (tau1, tau2) == (pytest.approx(1.5e-9, rel=0.01), pytest.approx(0.6e-9, rel=0.01))


def test_pole_ignores_a_slow_doublet():
    rows = []
    for frequency, (value,) in sweep((1.65, 1.5e-9)):
        doublet = (1 + 2j * math.pi * frequency * 1.01e-6) / (1 + 2j * math.pi * frequency * 1e-6)
        rows.append((frequency, [value * doublet]))
    assert extract.stage_gains(rows)[0][1] == pytest.approx(1.5e-9, rel=0.02)


def test_integrator_rate_of_a_decision_node():
    rows = sweep((3.0, 1e-9), (500.0, 1e-7))
    assert extract.integrator_rate(rows, 1, below=1e8) == pytest.approx(500.0 / 1e-7, rel=0.01)


def test_integrator_rate_takes_the_largest_in_either_order():
    rows = [(1e6, [1.0, 100.0]), (1e7, [1.0, 40.0])]
    assert extract.integrator_rate(rows, 1, below=1e8) == pytest.approx(2 * math.pi * 4e8)
    rows = [(1e6, [1.0, 1000.0]), (1e7, [1.0, 40.0])]
    assert extract.integrator_rate(rows, 1, below=1e8) == pytest.approx(2 * math.pi * 1e9)


def test_pole_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        extract.stage_gains(sweep((1.0, 1e-9), stop=1e7))


def lead_lag(tau, ratio=0.7407, edge=0.79, points_per_decade=10):
    rows = []
    for index in range(0, 10 * points_per_decade + 1):
        frequency = 10.0 ** (index / points_per_decade)
        rows.append((frequency, [edge + (ratio - edge) / (1 + 2j * math.pi * frequency * tau)]))
    return rows


def test_divider_edge_ratio_and_string_pole():
    rows = lead_lag(3.7e-6)
    edge = extract.edge_frequency([(1.65, 1.5e-9)])
    assert edge == pytest.approx(10.6e6, rel=0.01)
    assert extract.edge_ratio(rows, edge) == pytest.approx(0.79, abs=1e-4)
    assert extract.string_tau(rows, 0.7407, 0.79) == pytest.approx(3.7e-6, rel=0.01)
    assert extract.string_tau(lead_lag(7.4e-6), 0.7407, 0.79) == pytest.approx(7.4e-6, rel=0.01)


def test_undercompensated_string_pole():
    rows = lead_lag(3.7e-6, edge=0.70)
    assert extract.string_tau(rows, 0.7407, 0.70) == pytest.approx(3.7e-6, rel=0.01)


def test_string_pole_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        extract.string_tau(lead_lag(3.7e-6), 0.7407, 0.85)


def ramps(decision_at, reset_at):
    rows = []
    for index in range(401):
        time = index * 0.01e-9
        decision = min(3.3, max(0.0, 3.3 - (time - decision_at) * 3.3e9))
        reset = min(3.3, max(0.0, (time - reset_at) * 3.3e9))
        rows.append([time, decision, reset])
    return rows


def test_output_lag_times_falling_decision_to_rising_reset():
    lag = extract.output_lag(ramps(decision_at=1e-9, reset_at=2e-9), decision_level=2.5, half=1.65)
    assert lag == pytest.approx(2.5e-9 - (1e-9 + 0.8 / 3.3e9), abs=1e-12)


def test_output_lag_fails_without_a_reset_edge():
    rows = [[row[0], row[1], 0.0] for row in ramps(1e-9, 2e-9)]
    with pytest.raises(ValueError):
        extract.output_lag(rows, decision_level=2.5, half=1.65)


# BENCH
def test_bench_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not set" in result.stderr


def test_prepare_needs_the_mode_parameter(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include ../spice/core.spice\nvvdd vdd 0 {vdd}\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.prepare(deck, tmp_path / "run", Path("header.spice"), Path("cells.spice"), {"fast_pin": 1})


def test_prepare_adds_models_and_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include ../spice/core.spice\n.param fast_pin = 1\n.end\n")
    run = bench.prepare(deck, tmp_path / "run", Path("/h.spice"), Path("/c.spice"), {"fast_pin": 0})
    lines = run.read_text().splitlines()
    assert lines[:3] == ["* title", ".include /h.spice", ".include /c.spice"]
    assert f".include {(tmp_path.parent / 'spice' / 'core.spice').resolve()}" in lines
    assert ".param fast_pin = 0" in lines
