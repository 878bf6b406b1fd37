#!/usr/bin/env python3
import argparse
import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector  # noqa: E402
import extract  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "model/records.toml"
OVERDRIVES_MV = (5, 7, 10, 15, 20, 30, 50, 70, 100, 150, 200)
POINTS_MV = (5, 10, 20, 50, 100, 200)  # transistor points, typical
TEMPERATURES = (-40, -15, 27, 65, 105)
STEP_AT = {"fast": "50n", "micro": "2u"}
NETLIST = "every leaf extracted but the watch"


def sim(out, *arguments, jobs):
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", CONFIG, *arguments, "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed, see {out}.log")


def runs(out, bench):
    folders = sorted(path for path in (out / "spec" / bench).iterdir() if path.is_dir())
    if not folders:
        raise RuntimeError(f"{out}: no runs of {bench}")
    return folders


def write(path, header, rows):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"records: {path} ({len(rows)} rows)")


# DELAY AGAINST OVERDRIVE
def delay_overdrive(folder, jobs):
    out = folder / "model_corners"
    sim(out, "model", jobs=jobs)
    rows = []
    for run in runs(out, "model"):
        modes = detector.load(run / "parameters.json")
        for name, mode in modes.items():
            for overdrive in OVERDRIVES_MV:
                delay = detector.delay(mode, end=detector.TIMING_LEVEL - overdrive * 1e-3)
                if delay is None:
                    raise RuntimeError(f"{run.name} {name}: the model never trips at {overdrive} mV")
                rows.append([run.name, name, overdrive, f"{delay * 1e9:.4f}"])
    write(folder / "delay_overdrive.csv", ["corner", "mode", "overdrive_mv", "model_ns"], rows)


def delay_points(folder, jobs):
    rows = []
    levels = ",".join(f"{detector.TIMING_LEVEL - overdrive * 1e-3:.4f}" for overdrive in POINTS_MV)
    for mode, pin in (("fast", 1), ("micro", 0)):
        out = folder / f"points_{mode}"
        sim(out, "response_overdrive", "--corner", "typical", "--at", f"rail_end={levels}",
            "--at", f"fast_pin={pin}", "--at", f"step_at={STEP_AT[mode]}", jobs=jobs)
        for run in runs(out, "response_overdrive"):
            match = re.search(r"rail_end_([0-9.]+)", run.name)
            if not match:
                raise RuntimeError(f"{run}: no rail_end in the run's name")
            overdrive = round((detector.TIMING_LEVEL - float(match.group(1))) * 1e3)
            delay = extract.figures((run / "run.log").read_text(), ["delay_ns"])["delay_ns"]
            rows.append(["typical", mode, overdrive, f"{delay:.4f}", NETLIST])
    write(folder / "delay_points.csv", ["corner", "mode", "overdrive_mv", "transistor_ns", "netlist"], rows)


# THRESHOLD AGAINST TEMPERATURE
def threshold_temperature(folder, samples, jobs):
    out = folder / "model_temperature"
    temperatures = ",".join(str(temperature) for temperature in TEMPERATURES)
    sim(out, "model", "--corner", "typical", "--at", f"temp={temperatures}", "--samples", str(samples), jobs=jobs)
    rows = []
    for run in runs(out, "model"):
        match = re.search(r"temp_(-?[0-9.]+)(?:_sample_([0-9]+))?$", run.name)
        if not match:
            raise RuntimeError(f"{run}: no temperature in the run's name")
        modes = detector.load(run / "parameters.json")
        printed = (run / "command.log").read_text()
        for name, mode in modes.items():
            transistor = extract.figures(printed, [f"transistor_falling_{name}_v"])[f"transistor_falling_{name}_v"]
            rows.append([float(match.group(1)), name, int(match.group(2) or 0),
                         f"{detector.falling_threshold(mode):.6f}", f"{transistor:.6f}"])
    write(folder / "threshold_temperature.csv", ["temp_c", "mode", "sample", "model_v", "transistor_v"], sorted(rows))


def main():
    parser = argparse.ArgumentParser(description="model records too long for CI")
    parser.add_argument("--out", default=str(ROOT / "build" / "records"))
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("records", nargs="*", help="delay, points or temperature (default: all three)")
    arguments = parser.parse_args()
    unknown = set(arguments.records) - {"delay", "points", "temperature"}
    if unknown:
        parser.error("unknown record " + ", ".join(sorted(unknown)))
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    chosen = arguments.records or ["delay", "points", "temperature"]
    if "delay" in chosen:
        delay_overdrive(folder, arguments.jobs)
    if "points" in chosen:
        delay_points(folder, arguments.jobs)
    if "temperature" in chosen:
        threshold_temperature(folder, arguments.samples, arguments.jobs)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
