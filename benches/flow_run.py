#!/usr/bin/env python3
# ==========================================================
# flow_run.py  decimator flow slack and violations
# ==========================================================
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
DESIGN = os.path.join("ihp-sg13g2", "decimator", "base")

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"early": 0.95, "late": 1.05}

# The flow's worst slack and the corner report round differently.
AGREEMENT_NS = 0.001
UNCONSTRAINED_NS = 1e6
FLOW_TIMEOUT_S = 18 * 60


class FlowError(Exception):
    pass


# ----------------------------------------------------------
# Readers
# ----------------------------------------------------------

def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def corner_slacks(text):
    """{(corner, check): slack in ns} from the flow's 6_corner_slack.rpt."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "check", "slack_ns"]:
        raise FlowError("corner report has no 'corner check slack_ns' header")

    slacks = {}
    for fields in lines[1:]:
        if len(fields) != 3:
            raise FlowError(f"corner report line '{' '.join(fields)}' is not 'corner check slack'")
        corner, check, value = fields
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"corner report names an unknown corner or check: '{corner} {check}'")
        if (corner, check) in slacks:
            raise FlowError(f"corner report gives {corner} {check} twice")
        slack = number(value, f"{corner} {check} slack")
        if abs(slack) >= UNCONSTRAINED_NS:
            raise FlowError(f"{corner} {check} slack {value} ns: no constrained path")
        slacks[corner, check] = slack

    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"corner report has no {check} slack at the {corner} corner")
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def metrics(text, what):
    try:
        found = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{what} is not JSON: {error}") from None
    if not isinstance(found, dict):
        raise FlowError(f"{what} holds no metrics")
    return found


def metric(found, key, what):
    if key not in found:
        raise FlowError(f"{what} has no {key}")
    return number(found[key], f"{what} {key}")


def count(found, key, what):
    value = metric(found, key, what)
    if value < 0 or value != int(value):
        raise FlowError(f"{what} {key} = {found[key]} is not a count")
    return int(value)


def check_agreement(slacks, finish):
    """The corner report must match the finish stage's own worst slack."""
    for check in CHECKS:
        flow = metric(finish, f"finish__timing__{check}__ws", "finish metrics")
        if abs(flow - worst(slacks, check)) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {worst(slacks, check):.4f} ns of the corner "
                            f"report differs from the finish stage's {flow:.4f} ns")


def check_derate(sdc):
    for side, factor in DERATES.items():
        pattern = rf"^set_timing_derate\s+-{side}\s+([-+0-9.eE]+)\s*$"
        found = re.findall(pattern, sdc, re.MULTILINE)
        if not found:
            raise FlowError(f"final SDC sets no -{side} derate")
        for value in found:
            if abs(number(value, f"-{side} derate") - factor) > 1e-6:
                raise FlowError(f"final SDC sets a -{side} derate of {value}, not {factor}")


def drc_markers(text):
    return len(re.findall(r"^violation type:", text, re.MULTILINE))


def route_violations(route, drc_report):
    drc = count(route, "detailedroute__route__drc_errors", "route metrics")
    antenna = count(route, "detailedroute__antenna__violating__nets", "route metrics")
    if drc_markers(drc_report) != drc:
        raise FlowError(f"DRC report lists {drc_markers(drc_report)} violations, "
                        f"the route metrics {drc}")
    return drc + antenna


# ----------------------------------------------------------
# Figures of a finished work folder
# ----------------------------------------------------------

def figures(work):
    reports = os.path.join(work, "reports", DESIGN)
    logs = os.path.join(work, "logs", DESIGN)
    results = os.path.join(work, "results", DESIGN)

    slacks = corner_slacks(read_text(os.path.join(reports, "6_corner_slack.rpt")))
    finish = metrics(read_text(os.path.join(logs, "6_report.json")), "finish metrics")
    check_agreement(slacks, finish)
    check_derate(read_text(os.path.join(results, "6_final.sdc")))

    route = metrics(read_text(os.path.join(logs, "5_2_route.json")), "route metrics")
    drc_report = read_text(os.path.join(reports, "5_route_drc.rpt"))

    return {
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "violations": route_violations(route, drc_report),
        "corners": slacks,
        "cells": count(finish, "finish__design__instance__count__stdcell", "finish metrics"),
        "area_um2": metric(finish, "finish__design__instance__area__stdcell", "finish metrics"),
    }


# ----------------------------------------------------------
# Flow run
# ----------------------------------------------------------

def run_flow(work):
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    log_path = os.path.join(work, "run.log")
    environment = dict(os.environ, FLOW_WORK=work)

    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh")],
                                    cwd=ROOT, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"flow still running after {FLOW_TIMEOUT_S} s, see {log_path}") from None
    seconds = time.monotonic() - start

    if result.returncode != 0:
        with open(log_path, errors="replace") as log:
            tail = "".join(log.readlines()[-20:])
        raise FlowError(f"flow exited with {result.returncode}, see {log_path}\n{tail}")
    return seconds


def main():
    try:
        seconds = run_flow(WORK)
        found = figures(WORK)
    except FlowError as error:
        print(f"flow_run: {error}", file=sys.stderr)
        return 1

    for (corner, check), slack in sorted(found["corners"].items()):
        print(f"flow_run: {corner} {check} slack {slack:.4f} ns", file=sys.stderr)
    print(f"flow_run: {found['cells']} cells, {found['area_um2']:.1f} um2, "
          f"{seconds:.0f} s wall time", file=sys.stderr)

    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
