"""signoff sim of one bench at the typical corner, on stand-in cells whose answers are known."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
# Each pytest-xdist worker keeps configurations and run folders of its own.
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")


def configuration(base, name, cells=()):
    """A configuration from tests/cases/BASE with some cells read from other files: (cell, schematic) pairs."""
    text = (CASES / base).read_text()
    for cell, schematic in cells:
        text += f'\n[[cell]]\nname = "{cell}"\nschematic = "{schematic}"\n'
    path = ROOT / "build" / "tests" / f"{name}-{WORKER}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path.relative_to(ROOT)


def simulate(base, bench, name, cells=()):
    """(exit code, {figure: value}) of one bench, read from the line that signoff sim prints first."""
    done = subprocess.run(["signoff", "sim", str(configuration(base, name, cells)), bench, "--corner", "typical", "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    first = (done.stdout.splitlines() or [""])[0]
    figures = {}
    if first.startswith(f"{bench} typical") and ":" in first:
        for key, value in re.findall(r"(\w+)=([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(?=, |$)", first.partition(": ")[2]):
            figures[key] = float(value)
    return done.returncode, figures


def simulated(name, bench):
    """Whether ngspice got as far as an analysis in the last run of a bench, so that a failure is the circuit's own."""
    log = ROOT / "build" / "signoff" / f"{name}-{WORKER}.sim.{bench}" / "spec" / bench / "typical" / "run.log"
    return log.exists() and "No. of Data Rows" in log.read_text()
