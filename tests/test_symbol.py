import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "xschem" / "polder_watch.sym"
TESTBENCH = ROOT / "xschem" / "testbench" / "polder_watch_tb.sch"
NETS = {"vss": "GND"}  # nets of the testbench that are not named after their port


def ports():
    for line in (ROOT / "spice" / "polder_watch.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "polder_watch"]:
            return words[2:]
    raise AssertionError("no .subckt polder_watch in spice/polder_watch.spice")


def instance_nets(symbol_folder, output):
    """Nets of the polder_watch instance in the testbench's netlist, with symbol_folder searched first."""
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                           "--tcl", f"set XSCHEM_LIBRARY_PATH {symbol_folder}:$XSCHEM_LIBRARY_PATH",
                           "-o", str(output), "--netlist_filename", "polder_watch_tb.spice", str(TESTBENCH)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = (output / "polder_watch_tb.spice").read_text()
    instances = [line.split() for line in netlist.splitlines()
                 if line[:1].lower() == "x" and line.split()[-1] == "polder_watch"]
    assert len(instances) == 1, netlist
    return instances[0][1:-1]


def in_port_order(nets):
    return nets == [NETS.get(port, port) for port in ports()]


def test_testbench_instance_follows_the_port_order(tmp_path):
    assert in_port_order(instance_nets(SYMBOL.parent, tmp_path))


def test_symbol_with_two_pins_swapped_is_caught(tmp_path):
    text = SYMBOL.read_text()
    numbers = dict(re.findall(r"name=(\w+) dir=\w+ sim_pinnumber=(\d+)", text))
    swap = {"rail": numbers["vref"], "vref": numbers["rail"]}
    garbled = re.sub(r"name=(rail|vref) dir=(\w+) sim_pinnumber=\d+",
                     lambda match: f"name={match[1]} dir={match[2]} sim_pinnumber={swap[match[1]]}", text)
    assert garbled != text
    (tmp_path / "polder_watch.sym").write_text(garbled)

    output = tmp_path / "netlist"
    output.mkdir()
    assert not in_port_order(instance_nets(tmp_path, output))
