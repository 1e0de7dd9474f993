import subprocess
import sys
from pathlib import Path

import pytest

from layout.wiring import WiringError, net_capacitance, spread

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "layout" / "wiring.py"


def test_both_ends_counted():
    totals = net_capacitance((CASES / "wiring_small.spice").read_text())
    assert totals["p0"] == pytest.approx(5.0)
    assert totals["p1"] == pytest.approx(3.5)
    assert totals["vss"] == pytest.approx(4.5)


def test_spread_in_either_order():
    assert spread([30.0, 36.0]) == pytest.approx(6 / 33)
    assert spread([36.0, 30.0]) == pytest.approx(6 / 33)


def test_garbled_value_fails():
    with pytest.raises(WiringError):
        net_capacitance((CASES / "wiring_garbled.spice").read_text())


def test_empty_netlist_fails():
    with pytest.raises(WiringError):
        net_capacitance("* vco\n.subckt vco a b\n.ends\n")


def test_command_prints_and_fails():
    good = subprocess.run([sys.executable, SCRIPT, CASES / "wiring_small.spice", "p0", "p1"],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "wiring_fF.p0 = 5.00" in good.stdout
    assert "phase_spread_pct = 35.3" in good.stdout
    for args in (["p9"], []):
        bad = subprocess.run([sys.executable, SCRIPT, CASES / "wiring_small.spice", *args],
                             capture_output=True, text=True)
        assert bad.returncode != 0
    missing = subprocess.run([sys.executable, SCRIPT, CASES / "no_such.spice", "p0"],
                             capture_output=True, text=True)
    assert missing.returncode != 0


def test_parameter_deck_sets_its_values_after_the_includes():
    from essaline.spice import parameter_deck
    text = parameter_deck("title", ["a.sp", "b.sp"], {"band": 5, "vc": 0.9}, lines=["x1 a b c"],
                          control=["op"])
    lines = text.splitlines()
    assert lines[:4] == ["title", ".include a.sp", ".include b.sp", "x1 a b c"]
    assert lines[4:6] == [".param band=5", ".param vc=0.9"]
    assert lines.index(".control") > 5 and "rusage all" in lines and lines[-1] == ".end"
