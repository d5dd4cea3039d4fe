# ==========================================================
# test_wiring.py  extracted wiring capacitance table
# ==========================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from layout.wiring import WiringError, capacitors, farads, main, table

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def rows():
    return {nets: (budget, worst, name) for nets, budget, worst, name, _ in table(case("wiring_core.spice"))}


def test_units_are_read_in_femtofarads():
    assert farads("1.5f", "x") == pytest.approx(1.5)
    assert farads("0.004p", "x") == pytest.approx(4.0)
    assert farads("2.5e-15", "x") == pytest.approx(2.5)
    assert farads("300a", "x") == pytest.approx(0.3)


def test_a_net_sums_every_capacitor_on_it():
    total, coupling = capacitors(case("wiring_core.spice"))
    assert total["xc1_sn"] == pytest.approx(4.7)
    assert total["xc1_sp"] == pytest.approx(2.2)
    assert coupling[("xc1_sn", "xc1_sp")] == pytest.approx(1.2)


def test_the_worst_slice_is_reported():
    budget, worst, name = rows()[("sn", "sp")]
    assert (budget, worst, name) == (6.0, pytest.approx(4.7), "xc1_sn")
    budget, worst, name = rows()[("la", "lb")]
    assert (worst, name) == (pytest.approx(3.0), "xc0_la")


def test_couplings_between_partners_and_d_lines():
    assert rows()[("sn:sp",)][1:] == (pytest.approx(1.2), "xc1_sn:xc1_sp")
    assert rows()[("d:d",)][1:] == (pytest.approx(4.0), "d2:d1")


def test_garbled_value_fails():
    with pytest.raises(WiringError, match="1.5q is not a capacitance"):
        table(case("wiring_garbled.spice"))


def test_missing_net_fails():
    with pytest.raises(WiringError, match="no capacitance on yn"):
        table(case("wiring_no_yn.spice"))


def test_missing_file_fails(capsys):
    assert main(["wiring.py", os.path.join(CASES, "no_such.spice")]) == 1
    assert "wiring:" in capsys.readouterr().err
