#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector  # noqa: E402
import extract  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
MODES = {"fast": 1, "micro": 0}
SETTLE = {"fast": "50n", "micro": "1u"}  # before the step, a few stage time constants
DECISION = 5  # decision node's column in the core's ac run, after the load nodes
SPICE_MINUTES = 10


class BenchError(Exception):
    pass


# DECKS
def prepare(deck, folder, header, netlist, parameters):
    """Copy of a deck in folder with the corner's models and cells, includes made absolute."""
    text = deck.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{deck.name}: no single '.param {name} = ...' line")
    text = INCLUDE.sub(lambda match: f".include {(deck.parent / match.group(1)).resolve()}", text)
    title, _, body = text.partition("\n")
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / deck.name
    run.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return run


def simulate(run):
    log = run.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=run.parent, capture_output=True, text=True,
                                timeout=60 * SPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{run}: ngspice ran past {SPICE_MINUTES} minutes") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error|failed!|aborted", output, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{run}: ngspice failed, see {log}")
    return output


# BLOCK PARAMETERS
def mode_parameters(mode, folder, header, netlist, vdd):
    pin = MODES[mode]
    simulate(prepare(BLOCKS / "core.sp", folder, header, netlist, {"fast_pin": pin, "settle": SETTLE[mode]}))
    simulate(prepare(BLOCKS / "divider.sp", folder, header, netlist, {"fast_pin": pin}))
    return block_parameters(folder, vdd)


def block_parameters(folder, vdd):
    """Model parameters of one mode from the block runs in folder."""
    core = extract.figures((folder / "core.log").read_text(), ["trip_v", "decision_v", "decision_slew_v_per_ns"])
    dc = extract.table(folder / "core_dc.txt", 6)
    small_signal = extract.complex_table(folder / "core_ac.txt", 6)
    gains = extract.stage_gains([(frequency, values[:DECISION]) for frequency, values in small_signal])
    stages = [{"gain": gain, "swing": extract.swings(dc, index), "tau": tau}
              for index, (gain, tau) in enumerate(gains)]
    rate = extract.integrator_rate(small_signal, DECISION, 1.0 / (2.0 * math.pi * gains[-1][1]))

    lag = extract.output_lag(extract.table(folder / "step.txt", 2), core["decision_v"], vdd / 2)

    divider = extract.figures((folder / "divider.log").read_text(), ["ratio_open", "ratio_closed", "ref_v"])
    response = extract.complex_table(folder / "divider_ac.txt", 1)
    edge_ratio = extract.edge_ratio(response, extract.edge_frequency(gains))

    frequency, core_noise = extract.spectrum(folder / "core_noise.txt")
    _, tap_noise = extract.spectrum(folder / "divider_noise_tap.txt", frequency)
    _, ref_noise = extract.spectrum(folder / "divider_noise_ref.txt", frequency)

    # The core's sweep holds ref at exactly 0.80 V, so its offset is the trip less that.
    return {
        "divider": {"ratio": divider["ratio_open"], "ratio_closed": divider["ratio_closed"],
                    "ratio_edge": edge_ratio,
                    "tau": extract.string_tau(response, divider["ratio_open"], edge_ratio)},
        "core": {"reference": divider["ref_v"], "offset": core["trip_v"] - 0.8, "stages": stages,
                 "decision": {"rate": rate, "slew": core["decision_slew_v_per_ns"] * 1e9,
                              "swing": dc[-1][6] - core["decision_v"], "lag": lag}},
        "noise": {"frequency": list(frequency), "tap": list(tap_noise), "ref": list(ref_noise),
                  "core": list(core_noise)},
    }


# TRANSISTOR FIGURES
def transistors(folder, header, netlist, corner):
    result = {}
    for mode in MODES:
        log = simulate(prepare(ROOT / "benches" / f"threshold_{mode}.sp", folder / f"threshold_{mode}",
                               header, netlist, {}))
        result[f"falling_{mode}"] = extract.figures(log, ["falling_v"])["falling_v"]
    if corner == "typical":
        log = simulate(prepare(ROOT / "benches" / "response_fast.sp", folder / "response_fast", header, netlist, {}))
        result["delay_fast"] = extract.figures(log, ["delay_ns"])["delay_ns"] * 1e-9
    return result


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
    vdd = float(env["SIGNOFF_VDD"])

    table = {"corner": env["SIGNOFF_CORNER"], "vdd": vdd,
             "modes": {mode: mode_parameters(mode, folder / mode, header, netlist, vdd) for mode in MODES}}
    parameters = folder / "parameters.json"
    parameters.write_text(json.dumps(table, indent=1) + "\n")
    modes = detector.load(parameters)
    measured = transistors(folder, header, netlist, env["SIGNOFF_CORNER"])

    # MODEL AGAINST TRANSISTORS
    responses = {}
    for name, mode in modes.items():
        falling = detector.falling_threshold(mode)
        print(f"model_falling_{name}_v = {falling:.6f}")
        print(f"transistor_falling_{name}_v = {measured[f'falling_{name}']:.6f}")
        print(f"threshold_error_{name}_mv = {abs(falling - measured[f'falling_{name}']) * 1e3:.4f}")
        print(f"model_rising_{name}_v = {detector.rising_threshold(mode):.6f}")
        print(f"model_hysteresis_{name}_mv = {detector.hysteresis(mode) * 1e3:.3f}")
        noise = detector.threshold_noise(mode)
        for source in ("tap", "ref", "core", "total"):
            print(f"noise_{source}_{name}_uv = {noise[source] * 1e6:.2f}")
        response = detector.delay(mode)
        if response is None:
            raise BenchError(f"the model never asserts reset in {name} mode")
        print(f"model_delay_{name}_ns = {response * 1e9:.3f}")
        responses[name] = response
    if "delay_fast" in measured:
        print(f"transistor_delay_fast_ns = {measured['delay_fast'] * 1e9:.3f}")
        error = (responses["fast"] / measured["delay_fast"] - 1) * 100
        print(f"delay_error_fast_pct = {abs(error):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
