"""Net capacitance of extracted netlists with known answers."""

import pytest

from dratank import wiring
from dratank.measure import MeasureError

NETLIST = """* extracted
.subckt other a b
C1 a b 1p
.ends other
.subckt core outp outn vss
X1 outp outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 outp outn 2e-14
Cw1 outp vss 5f
Cw2 outn vss 3.5e-15
Cw3 vss outp 500a
.ends core
"""


def test_sums_each_net_and_pair():
    print("wiring: two tank nets, a shared capacitor and two to ground")
    totals, pairs = wiring.net_capacitance(NETLIST, "core")
    assert totals["outp"] == pytest.approx(25.5)
    assert totals["outn"] == pytest.approx(23.5)
    assert totals["vss"] == pytest.approx(9.0)
    assert pairs[("outn", "outp")] == pytest.approx(20.0)
    # Both orders of the same pair add up
    assert pairs[("outp", "vss")] == pytest.approx(5.5)


def test_reads_each_suffix():
    print("wiring: femto with and without the unit, atto, pico and plain farads")
    assert wiring.value("5f") == pytest.approx(5e-15)
    assert wiring.value("5fF") == pytest.approx(5e-15)
    assert wiring.value("500a") == pytest.approx(5e-16)
    assert wiring.value("1p") == pytest.approx(1e-12)
    assert wiring.value("2e-14") == pytest.approx(2e-14)


def test_reads_only_the_named_cell():
    print("wiring: a second subcircuit is left out")
    totals, _ = wiring.net_capacitance(NETLIST, "core")
    assert "a" not in totals


def test_refuses_a_missing_cell():
    print("wiring: a cell that the netlist does not hold")
    with pytest.raises(MeasureError):
        wiring.net_capacitance(NETLIST, "nokit_core")


def test_refuses_a_garbled_value():
    print("wiring: a capacitor value that is not a number")
    with pytest.raises(MeasureError):
        wiring.net_capacitance(NETLIST.replace("5f", "5q"), "core")


def test_refuses_a_cut_netlist():
    print("wiring: a subcircuit with no .ends")
    with pytest.raises(MeasureError):
        wiring.net_capacitance(NETLIST.replace(".ends core\n", ""), "core")


def test_main_fails_on_a_missing_file_or_net(tmp_path, capsys):
    print("wiring: a missing netlist and a net with no capacitance")
    assert wiring.main([str(tmp_path / "none.spice"), "core", "outp"]) == 1
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    assert wiring.main([str(path), "core", "outp", "tail"]) == 1
    assert wiring.main([str(path), "core", "outp", "outn"]) == 0
    printed = capsys.readouterr().out
    assert "outp_ff = 25.5" in printed
    assert "all_ff = 29.0" in printed
