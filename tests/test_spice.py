# ==========================================================
# test_spice.py  ngspice log checks of command benches
# ==========================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.spice import SpiceError, body, check, figures, run

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def log(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def test_figures_are_read_with_sign_and_exponent():
    found = figures(log("spice_good.log"), ["power_mw", "vdd_power_mw", "offset_v"], "loop")
    assert found == {"power_mw": pytest.approx(4.9123), "vdd_power_mw": pytest.approx(4.1), "offset_v": pytest.approx(-2.5e-3)}


def test_a_clean_log_passes_its_check():
    check(log("spice_good.log"), "loop")


def test_missing_figure_fails():
    with pytest.raises(SpiceError, match="no idd_ma"):
        figures(log("spice_good.log"), ["power_mw", "idd_ma"], "loop")


def test_error_line_fails():
    with pytest.raises(SpiceError, match="Timestep too small"):
        check(log("spice_timestep.log"), "loop")


def test_failed_measure_fails():
    with pytest.raises(SpiceError, match="measure failed"):
        check(log("spice_measure.log"), "loop")


def test_body_drops_title_and_end_and_roots_includes(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("title line\n.include ../ip/int1.spice\nr1 a 0 1k\n.end\n")
    text = body(str(deck))
    assert "title line" not in text and ".end" not in text.split("\n")
    assert f'.include "{tmp_path}/ip/int1.spice"' in text


def test_corner_parameters_win_over_a_decks_default(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param level=2\n")
    netlist.write_text("* no cells\n")
    deck = (".param level = 0\nv1 a 0 {level}\nr1 a 0 1k\n.control\nop\nlet found = v(a)\n"
            'echo "level_v = $&found"\n.endc\n')
    log = run(deck, str(tmp_path / "run"), "probe", str(header), str(netlist), minutes=1)
    assert figures(log, ["level_v"], "probe") == {"level_v": pytest.approx(2.0)}
