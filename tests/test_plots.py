import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"

HEADER = "temp_c,mode,sample,model_v,transistor_v\n"


def temperature_table(rows):
    lines = [HEADER]
    for temp in (-40, 105):
        for mode in ("fast", "micro"):
            for sample in range(3):
                lines.append("%d,%s,%d,%.4f,%.4f\n" % (temp, mode, sample, 1.08 + 0.001 * sample, 1.08))
    lines.extend(rows)
    return "".join(lines)


def plot(tmp_path, name):
    out = tmp_path / "out"
    return subprocess.run([sys.executable, str(SCRIPT), name, "--records", str(tmp_path),
                           "--out", str(out)], capture_output=True, text=True), out


def test_missing_record_fails(tmp_path):
    result, out = plot(tmp_path, "threshold_temperature")
    assert result.returncode == 1
    assert "missing input" in result.stderr and "threshold_temperature.csv" in result.stderr
    assert not (out / "threshold_temperature.png").exists()


def test_garbled_record_fails(tmp_path):
    (tmp_path / "threshold_temperature.csv").write_text(temperature_table(["27,fast,1,1.08x,1.08\n"]))
    result, _ = plot(tmp_path, "threshold_temperature")
    assert result.returncode == 1
    assert "line 14" in result.stderr and "model_v" in result.stderr


def test_record_lacking_a_mode_fails(tmp_path):
    table = "".join(line for line in temperature_table([]).splitlines(True) if ",micro," not in line)
    (tmp_path / "threshold_temperature.csv").write_text(table)
    result, _ = plot(tmp_path, "threshold_temperature")
    assert result.returncode == 1
    assert "no rows for mode micro" in result.stderr


def test_sound_record_is_drawn(tmp_path):
    (tmp_path / "threshold_temperature.csv").write_text(temperature_table([]))
    result, out = plot(tmp_path, "threshold_temperature")
    assert result.returncode == 0, result.stderr
    assert (out / "threshold_temperature.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
