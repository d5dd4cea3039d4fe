# ==========================================================
# test_blocks.py  log reading of the model's block runs
# ==========================================================
import json
import os
import re
import shutil
import stat
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)

from model.blocks import (FIGURES, BlockError, assemble, core_is_flat, last_line, main, measure, nodesets, read_log,
                          write_deck)


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def all_figures():
    figures = {}
    for deck in FIGURES:
        figures.update(read_log(case(f"blocks_{deck}.log"), deck, FIGURES[deck]))
    return figures


# known answers

def test_quantizer_log_reads_its_figures():
    figures = read_log(case("blocks_quantizer.log"), "quantizer", FIGURES["quantizer"])
    assert figures["thresholds_0"] == pytest.approx(-0.127721, rel=1e-9)
    assert figures["thresholds_2"] == pytest.approx(0.134721, rel=1e-9)
    assert figures["d_delay"] == pytest.approx(1.68586e-9, rel=1e-9)
    assert figures["noise_q_rms"] == pytest.approx(6.80266e-4, rel=1e-9)
    assert figures["lag"] == pytest.approx(4.2875e-10, rel=1e-9)
    assert figures["lag_worst"] == pytest.approx(7.1036e-10, rel=1e-9)
    assert figures["dac1_delay"] == pytest.approx(3.8512e-10, rel=1e-9)
    assert set(figures) == set(FIGURES["quantizer"])


def test_assembled_parameters():
    result = assemble(all_figures())
    assert result["dac1_units"] == pytest.approx([3.38774e-5] * 3, rel=1e-9)
    assert result["thresholds"] == pytest.approx([-0.127721, 0.0035, 0.134721], rel=1e-9)
    assert result["c_t"] == pytest.approx(1.25922e-12, rel=1e-9)
    assert result["gm"] == pytest.approx(6.33044e-5, rel=1e-9)
    assert result["r_in"] == pytest.approx(5002.82, rel=1e-9)
    assert "dac1_units_0" not in result and "thresholds_1" not in result


# figures that can't be right

def test_negative_gm_fails():
    figures = all_figures()
    figures["gm"] = -figures["gm"]
    with pytest.raises(BlockError, match="gm"):
        assemble(figures)


def test_negative_unit_fails():
    figures = all_figures()
    figures["dac1_units_1"] = -figures["dac1_units_1"]
    with pytest.raises(BlockError, match="dac1_units"):
        assemble(figures)


@pytest.mark.parametrize("first, second", [("thresholds_0", "thresholds_2"), ("thresholds_1", "thresholds_2")])
def test_thresholds_out_of_order_fail(first, second):
    figures = all_figures()
    figures[first], figures[second] = figures[second], figures[first]
    with pytest.raises(BlockError, match="rising order"):
        assemble(figures)


def test_a1_above_one_fails():
    figures = all_figures()
    figures["a1"] = 1.2
    with pytest.raises(BlockError, match="a1"):
        assemble(figures)


# logs of failed runs

def test_missing_figure_fails():
    with pytest.raises(BlockError, match="quantizer: the log has no d_delay$"):
        read_log(case("blocks_missing.log"), "quantizer", FIGURES["quantizer"])


def test_missing_lag_fails():
    with pytest.raises(BlockError, match="quantizer: the log has no lag$"):
        read_log(case("blocks_lag_missing.log"), "quantizer", FIGURES["quantizer"])


def test_garbled_lag_fails():
    with pytest.raises(BlockError, match="lag is not a number"):
        read_log(case("blocks_lag_garbled.log"), "quantizer", FIGURES["quantizer"])


def test_negative_lag_fails():
    figures = all_figures()
    figures["lag"] = -figures["lag"]
    with pytest.raises(BlockError, match="lag"):
        assemble(figures)


def test_error_line_fails_with_its_line():
    with pytest.raises(BlockError, match=r"gmc, line 9: Error: RHS"):
        read_log(case("blocks_error.log"), "gmc", FIGURES["gmc"])


def test_failed_measure_fails():
    with pytest.raises(BlockError, match="failed!"):
        read_log(case("blocks_measure.log"), "quantizer", FIGURES["quantizer"])


def test_timestep_too_small_fails():
    with pytest.raises(BlockError, match="Timestep too small"):
        read_log(case("blocks_timestep.log"), "quantizer", FIGURES["quantizer"])


def test_aborted_run_fails():
    with pytest.raises(BlockError, match=r"simulation\(s\) aborted"):
        read_log("noise_q_rms = 1e-3\nnoise simulation(s) aborted\n", "quantizer", ["noise_q_rms"])


def test_figure_that_is_not_a_number_fails():
    with pytest.raises(BlockError, match="c_t is not a number"):
        read_log(case("blocks_garbled.log"), "gmc", FIGURES["gmc"])


def test_figure_with_two_values_fails():
    with pytest.raises(BlockError, match="printed twice"):
        read_log("gm = 6.3e-05\ngm = 3.1e-05\n", "gmc", ["gm"])
    assert read_log("gm = 6.3e-05\ngm = 6.3e-05\n", "gmc", ["gm"]) == {"gm": 6.3e-05}


def test_stopped_run_is_explained_by_the_deck():
    assert last_line("noise_q_rms = 1e-3\ntiming run codes wrong or unread: 1\nngspice-45 done\n") == \
        "timing run codes wrong or unread: 1"
    assert last_line("gm = 1e-5\nError: no such vector\nd lines not at the rails\n") == "Error: no such vector"
    assert last_line("") == "(empty log)"


# operating point for the nodesets

def test_nodesets_take_the_comparators_nodes_and_the_bias_nets():
    # xdac1.xccas.1 lies inside a device and xdut.xlad.n1 is the ladder's: both left out
    lines = nodesets(case("blocks_quantizer_op.log"), "quantizer_op")
    assert lines == [".nodeset v(xbias.vcas)=7.2660183158e-01", ".nodeset v(xdut.xc1_op)=8.7937300000e-01",
                     ".nodeset v(xdut.xc1_srq)=6.8142299411e-01", ".nodeset v(xdut.xc0.sp)=1.0800000000e+00"]


def test_nodesets_take_dac1_nets_one_level_down_only():
    text = ("xdac1.g = 5.4390000000e-01\nxdac1.xccas.1 = 4.1363401931e-01\nxdac1.tmr#branch = 1e-9\n"
            "xdut.xc2_sp = 1.0800000000e+00\n")
    assert nodesets(text, "quantizer_op") == [".nodeset v(xdac1.g)=5.4390000000e-01",
                                               ".nodeset v(xdut.xc2_sp)=1.0800000000e+00"]


def test_bias_nets_without_the_comparators_fail():
    with pytest.raises(BlockError, match="quantizer_op: the log holds no operating point of the comparators"):
        nodesets("xdac1.g = 5.4390000000e-01\nxbias.vcas = 7.2660183158e-01\n", "quantizer_op")


def test_log_without_operating_point_fails():
    with pytest.raises(BlockError, match="quantizer_op: the log holds no operating point"):
        nodesets(case("blocks_gmc.log"), "quantizer_op")


def test_operating_point_deck_keeps_the_circuit(tmp_path):
    path = write_deck("quantizer", "/h.spice", "/c.spice", str(tmp_path), True, operating_point=True)
    assert path.endswith("blocks_quantizer_op.sp")
    text = open(path).read()
    assert "xdut   vdd 0 yp yn vrefp vrefn clk ib_cmp" in text
    assert text.count(".control") == 1 and "\nop\nprint all\n" in text and "tran" not in text


# netlist names

def test_extracted_core_is_flat():
    decks = ["v(xdut.xc1.op) v(xdut.xc2.srq)"]
    assert core_is_flat(os.path.join(CASES, "blocks_flat.spice"), decks) is True


def test_schematic_core_is_not_flat():
    decks = ["v(xdut.xc1.op) v(xdut.xc2.srq)"]
    assert core_is_flat(os.path.join(CASES, "blocks_schematic.spice"), decks) is False


def test_extracted_core_without_a_net_fails():
    with pytest.raises(BlockError, match="xc1_on, xc1_op"):
        core_is_flat(os.path.join(CASES, "blocks_flat_short.spice"), ["v(xdut.xc1.op, xdut.xc1.on)"])


def test_schematic_comparator_without_a_net_fails():
    with pytest.raises(BlockError, match="comparator lacks rstg"):
        core_is_flat(os.path.join(CASES, "blocks_schematic.spice"), ["v(xq.xc1.rstg)"])


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ota vdd vss inp inn outp outn vcm ib\n.ends ota\n")
    with pytest.raises(BlockError, match="has no qcore"):
        core_is_flat(str(path), [""])


def test_flat_deck_takes_extracted_names(tmp_path):
    path = write_deck("gmc", "/corner/header.spice", "/corner/cells.spice", str(tmp_path), True)
    lines = open(path).read().split("\n")
    assert lines[0].startswith("model block run")
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    text = "\n".join(lines)
    assert "xq.xc2_srqb" in text and ".xc2." not in text


# whole runs, with a stand-in for ngspice that prints a case log

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """An ngspice that prints tests/cases/blocks_NAME.log for blocks_NAME.sp, or fails on $FAIL_DECK."""
    folder = tmp_path / "bin"
    folder.mkdir()
    logs = tmp_path / "logs"
    shutil.copytree(CASES, logs)
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\nname=$(basename "$2" .sp)\ncat "$LOG_DIR/$name.log"\n'
                      'if [ "$name" = "$FAIL_DECK" ]; then echo "timing run codes wrong or unread: 3"; echo "ngspice-45 done"; exit 1; fi\n')
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("LOG_DIR", str(logs))
    monkeypatch.delenv("FAIL_DECK", raising=False)
    return logs


def test_measure_reads_every_deck(stand_in, tmp_path):
    timing = {}
    result = measure("/corner/header.spice", os.path.join(CASES, "blocks_flat.spice"), str(tmp_path / "run"), timing)
    assert result == assemble(all_figures())
    assert set(timing) == set(FIGURES) | {"quantizer_op"}
    nodeset = (tmp_path / "run" / "blocks_quantizer.nodeset").read_text()
    assert nodeset.startswith(".nodeset v(xbias.vcas)=7.2660183158e-01\n.nodeset v(xdut.xc1_op)=8.7937300000e-01\n")
    assert str(tmp_path / "run" / "blocks_quantizer.nodeset") in (tmp_path / "run" / "blocks_quantizer.sp").read_text()


def test_measure_fails_on_an_exit_code(stand_in, tmp_path, monkeypatch):
    monkeypatch.setenv("FAIL_DECK", "blocks_quantizer")
    with pytest.raises(BlockError, match="quantizer: ngspice exited with 1: timing run codes wrong"):
        measure("/h.spice", os.path.join(CASES, "blocks_flat.spice"), str(tmp_path / "run"))


def test_measure_fails_on_a_missing_figure(stand_in, tmp_path):
    shutil.copy(stand_in / "blocks_missing.log", stand_in / "blocks_quantizer.log")
    with pytest.raises(BlockError, match="the log has no d_delay"):
        measure("/h.spice", os.path.join(CASES, "blocks_flat.spice"), str(tmp_path / "run"))


def test_measure_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlockError, match="ngspice is not installed"):
        measure("/h.spice", os.path.join(CASES, "blocks_flat.spice"), str(tmp_path / "run"))


def test_command_line_writes_and_prints(stand_in, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "blocks_flat.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    out = tmp_path / "blocks.json"
    assert main(["blocks", str(out)]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert "thresholds_0 = -0.127721" in printed
    assert "dac1_units_2 = 3.38774e-05" in printed
    assert json.loads(out.read_text())["thresholds"] == pytest.approx([-0.127721, 0.0035, 0.134721])


def test_command_line_without_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert main(["blocks", str(tmp_path / "blocks.json")]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert not (tmp_path / "blocks.json").exists()


# preamplifier lag, the decks' own measure on an RC stand-in

def lag_run(tmp_path, deck, steps, values):
    """The lag block of deck run on tests/cases/lag_preamp.spice with the given parameters."""
    with open(os.path.join(ROOT, deck)) as stream:
        block = re.search(r"^\* preamplifier lag.*?\n\n", stream.read(), re.DOTALL | re.MULTILINE)
    assert block, f"{deck} has no preamplifier lag block"
    changes = "".join(f"alterparam {name}={value}\n" for name, value in values.items())
    text = (f"lag stand-in\n.include {os.path.join(CASES, 'lag_preamp.spice')}\n.include {os.path.join(CASES, steps)}\n"
            f".control\nset num_threads=1\n{changes}reset\ntran 5p $&tstop 0 7p\nlet missing = 0\nlet short = 0\n"
            f"{block[0]}let failed = missing + short\nlet worst = vecmax(tlag)\nlet average = mean(tlag)\n"
            'echo "failed = $&failed"\necho "worst = $&worst"\necho "average = $&average"\n.endc\n.end\n')
    path = tmp_path / "lag.sp"
    path.write_text(text)
    log = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path).stdout
    figures = dict(re.findall(r"^(failed|worst|average) = (\S+)$", log, re.MULTILINE))
    assert set(figures) == {"failed", "worst", "average"}, log
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("deck, steps", [("benches/quantizer.sp", "lag_steps_bench.spice"),
                                         ("benches/model/quantizer.sp", "lag_steps_model.spice")])
@pytest.mark.parametrize("taus", [("0.3n", "0.1n", "0.2n"), ("0.1n", "0.3n", "0.2n")])
def test_lag_reads_the_time_constant(tmp_path, deck, steps, taus):
    figures = lag_run(tmp_path, deck, steps, dict(zip(("tau2", "tau1", "tau0"), taus)))
    assert figures["failed"] == 0
    assert figures["worst"] == pytest.approx(0.3e-9, rel=0.02)
    assert figures["average"] == pytest.approx(0.2e-9, rel=0.02)


@pytest.mark.parametrize("deck, steps", [("benches/quantizer.sp", "lag_steps_bench.spice"),
                                         ("benches/model/quantizer.sp", "lag_steps_model.spice")])
def test_lag_without_a_step_fails(tmp_path, deck, steps):
    assert lag_run(tmp_path, deck, steps, {"gain": 0})["failed"] >= (3 if deck == "benches/quantizer.sp" else 6)


# DAC1's delay, the model deck's own measure on a stand-in

def dac1_delay_run(tmp_path, values):
    """The DAC1 delay block of the model's quantizer deck run on tests/cases/dac1_delay_steps.spice."""
    with open(os.path.join(ROOT, "benches", "model", "quantizer.sp")) as stream:
        block = re.search(r"^\* DAC1's own delay.*?\n\n", stream.read(), re.DOTALL | re.MULTILINE)
    assert block, "benches/model/quantizer.sp has no DAC1 delay block"
    changes = "".join(f"alterparam {name}={value}\n" for name, value in values.items())
    text = (f"DAC1 delay stand-in\n.include {os.path.join(CASES, 'dac1_delay_steps.spice')}\n"
            f".control\nset num_threads=1\n{changes}reset\ntran 5p $&tstop 0 7p\nlet short = 0\nlet stop = $&tstop\n"
            "let tdel = vector(6)\nlet tdel = tdel*0 + $&tdelay\n"
            f"{block[0]}let average = mean(tdac)\n"
            'echo "failed = $&short"\necho "average = $&average"\n.endc\n.end\n')
    path = tmp_path / "dac1_delay.sp"
    path.write_text(text)
    log = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path).stdout
    figures = dict(re.findall(r"^(failed|average) = (\S+)$", log, re.MULTILINE))
    assert set(figures) == {"failed", "average"}, log
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("lag", ["0.4n", "0.15n"])
def test_dac1_delay_reads_the_current_after_d(tmp_path, lag):
    figures = dac1_delay_run(tmp_path, {"lag": lag})
    assert figures["failed"] == 0
    assert figures["average"] == pytest.approx(float(lag[:-1]) * 1e-9, rel=0.02)


def test_dac1_delay_without_a_current_step_fails(tmp_path):
    assert dac1_delay_run(tmp_path, {"gain": 0})["failed"] >= 6
