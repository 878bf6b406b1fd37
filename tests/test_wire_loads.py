import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'scripts'))
import wire_loads

CASES = ROOT / 'tests' / 'cases' / 'wire_loads'


@pytest.fixture
def nets(monkeypatch):
    monkeypatch.setattr(wire_loads, 'NETS', {'a': [('left', 'out'), ('right', 'in')]})


def leaves():
    return {'left': CASES / 'left.spice', 'right': CASES / 'right.spice'}


def test_capacitance_counts_a_coupling_on_both_nets():
    totals = wire_loads.capacitance(CASES / 'top.spice')
    assert totals['a'] == pytest.approx(7.0)
    assert totals['b'] == pytest.approx(4.5)
    assert totals['vss'] == pytest.approx(5.5)


def test_wiring_is_the_top_less_the_leaves(nets):
    whole, inside = wire_loads.wire_loads(CASES / 'top.spice', leaves())['a']
    assert whole == pytest.approx(7.0)
    assert inside == pytest.approx(2.0)


def test_a_net_missing_from_the_top_fails(nets, monkeypatch):
    monkeypatch.setattr(wire_loads, 'NETS', {'absent': [('left', 'out')]})
    with pytest.raises(SystemExit):
        wire_loads.wire_loads(CASES / 'top.spice', leaves())


def test_a_garbled_value_fails(tmp_path):
    garbled = tmp_path / 'garbled.spice'
    garbled.write_text('C1 a vss four\n')
    with pytest.raises(SystemExit):
        wire_loads.capacitance(garbled)


def test_a_missing_netlist_fails(nets, tmp_path):
    with pytest.raises(FileNotFoundError):
        wire_loads.wire_loads(tmp_path / 'none.spice', leaves())
