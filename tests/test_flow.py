# ==========================================================
# test_flow.py  slack and violation reading of the flow bench
# ==========================================================
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import flow_run as bench
from flow_run import FlowError


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def work_tree(tmp_path, slack="flow_corner_slack.rpt", finish="flow_finish_metrics.json",
              sdc="flow_final.sdc", route="flow_route_metrics.json",
              drc="flow_route_drc_clean.rpt"):
    """A finished work folder laid out as the flow leaves it, from the cases."""
    places = [
        (slack, "reports", "6_corner_slack.rpt"),
        (finish, "logs", "6_report.json"),
        (sdc, "results", "6_final.sdc"),
        (route, "logs", "5_2_route.json"),
        (drc, "reports", "5_route_drc.rpt"),
    ]
    for name, kind, target in places:
        if name is None:
            continue
        folder = tmp_path / kind / bench.DESIGN
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(CASES, name), folder / target)
    return str(tmp_path)


# ------------------------------------------------------
# Corner report
# ------------------------------------------------------

def test_corner_report_known_answer():
    slacks = bench.corner_slacks(case("flow_corner_slack.rpt"))
    assert slacks["slow", "setup"] == pytest.approx(0.6474, abs=1e-6)
    assert slacks["fast", "hold"] == pytest.approx(0.0944, abs=1e-6)
    assert bench.worst(slacks, "setup") == pytest.approx(0.6474, abs=1e-6)
    assert bench.worst(slacks, "hold") == pytest.approx(0.0944, abs=1e-6)


def test_worst_is_picked_at_either_corner():
    slacks = bench.corner_slacks(case("flow_corner_slack_swapped.rpt"))
    assert bench.worst(slacks, "setup") == pytest.approx(0.4120, abs=1e-6)
    assert bench.worst(slacks, "hold") == pytest.approx(0.0610, abs=1e-6)


def test_line_order_does_not_matter():
    lines = case("flow_corner_slack_swapped.rpt").splitlines()
    reordered = "\n".join([lines[0]] + lines[:0:-1])
    assert bench.corner_slacks(reordered) == bench.corner_slacks(case("flow_corner_slack_swapped.rpt"))


def test_negative_slack_keeps_its_sign():
    slacks = bench.corner_slacks(case("flow_corner_slack_negative.rpt"))
    assert bench.worst(slacks, "setup") == pytest.approx(-0.2315, abs=1e-6)
    assert bench.worst(slacks, "hold") == pytest.approx(-0.0123, abs=1e-6)


@pytest.mark.parametrize("name", [
    "flow_corner_slack_no_fast.rpt",
    "flow_corner_slack_garbled.rpt",
    "flow_corner_slack_cut.rpt",
    "flow_corner_slack_unconstrained.rpt",
])
def test_bad_corner_report_fails(name):
    with pytest.raises(FlowError):
        bench.corner_slacks(case(name))


def test_empty_or_headless_corner_report_fails():
    with pytest.raises(FlowError):
        bench.corner_slacks("")
    with pytest.raises(FlowError):
        bench.corner_slacks("\n".join(case("flow_corner_slack.rpt").splitlines()[1:]))


def test_repeated_line_fails():
    text = case("flow_corner_slack.rpt") + "slow     setup    0.9000\n"
    with pytest.raises(FlowError):
        bench.corner_slacks(text)


# ------------------------------------------------------
# Derate, metrics and violations
# ------------------------------------------------------

def test_derate_is_found():
    bench.check_derate(case("flow_final.sdc"))


@pytest.mark.parametrize("name", ["flow_final_early_only.sdc", "flow_final_wrong_derate.sdc"])
def test_missing_or_wrong_derate_fails(name):
    with pytest.raises(FlowError):
        bench.check_derate(case(name))


def test_corner_report_must_agree_with_finish_metrics():
    finish = bench.metrics(case("flow_finish_metrics.json"), "finish metrics")
    bench.check_agreement(bench.corner_slacks(case("flow_corner_slack.rpt")), finish)
    with pytest.raises(FlowError):
        bench.check_agreement(bench.corner_slacks(case("flow_corner_slack_swapped.rpt")), finish)


def test_violations_add_drc_and_antenna():
    route = bench.metrics(case("flow_route_metrics_dirty.json"), "route metrics")
    assert bench.route_violations(route, case("flow_route_drc_dirty.rpt")) == 3
    clean = bench.metrics(case("flow_route_metrics.json"), "route metrics")
    assert bench.route_violations(clean, case("flow_route_drc_clean.rpt")) == 0


def test_drc_report_must_agree_with_metrics():
    route = bench.metrics(case("flow_route_metrics.json"), "route metrics")
    with pytest.raises(FlowError):
        bench.route_violations(route, case("flow_route_drc_dirty.rpt"))


def test_garbled_or_short_metrics_fail():
    with pytest.raises(FlowError):
        bench.metrics(case("flow_route_metrics.json")[:-40], "route metrics")
    route = bench.metrics(case("flow_route_metrics.json"), "route metrics")
    del route["detailedroute__antenna__violating__nets"]
    with pytest.raises(FlowError):
        bench.route_violations(route, "")
    route["detailedroute__antenna__violating__nets"] = "n/a"
    with pytest.raises(FlowError):
        bench.route_violations(route, "")


# ------------------------------------------------------
# Work folder and bench
# ------------------------------------------------------

def test_work_folder_figures(tmp_path):
    found = bench.figures(work_tree(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(0.6474, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.0944, abs=1e-6)
    assert found["violations"] == 0
    assert found["cells"] == 420


def test_work_folder_with_violations(tmp_path):
    found = bench.figures(work_tree(tmp_path, route="flow_route_metrics_dirty.json",
                                    drc="flow_route_drc_dirty.rpt"))
    assert found["violations"] == 3


@pytest.mark.parametrize("missing", ["slack", "finish", "sdc", "route", "drc"])
def test_work_folder_missing_report_fails(tmp_path, missing):
    with pytest.raises(FlowError):
        bench.figures(work_tree(tmp_path, **{missing: None}))


def fake_flow(tmp_path, monkeypatch, script):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "run.sh").write_text(script)
    monkeypatch.setattr(bench, "ROOT", str(tmp_path))
    monkeypatch.setattr(bench, "WORK", str(tmp_path / "work"))


def test_failed_flow_prints_no_figures(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "echo routing failed\nexit 3\n")
    assert bench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "exited with 3" in output.err


def test_flow_without_reports_prints_no_figures(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "exit 0\n")
    assert bench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "missing" in output.err


def test_previous_work_folder_is_removed(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "exit 0\n")
    work_tree(tmp_path / "work")
    assert bench.main() == 1
    assert capsys.readouterr().out == ""
