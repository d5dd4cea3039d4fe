#!/usr/bin/env python3
# ==========================================================
# wiring.py  extracted wiring capacitance against the budgets
# ==========================================================
"""Reads the extracted quantizer core (Magic, parasitics "c") and prints each budgeted
net's wiring capacitance, worst over the three comparators, beside its budget.

    python3 layout/wiring.py build/signoff/qcore/netlists/qcore.spice
"""
import re
import sys
from collections import defaultdict

SLICES = ("xc2", "xc1", "xc0")
UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpn]?)$")

# net or (net, partner), budget in fF; a comparator net is read in all three slices
BUDGETS = [
    (("sn", "sp"), 6.0, "StrongARM outputs"),
    (("sn:sp",), 1.5, "StrongARM outputs, between them"),
    (("ns", "x1", "x2"), 4.0, "StrongARM inner nodes"),
    (("bn", "bp"), 4.0, "output buffers"),
    (("srq", "srqb"), 8.0, "SR latch"),
    (("la", "lb"), 2.0, "SR latch series nodes"),
    (("rstg", "dn", "dp"), 6.0, "reset gate and detector"),
    (("op", "on"), 20.0, "preamplifier outputs"),
    (("clki",), 80.0, "clock to the StrongARMs"),
    (("clkbi",), 60.0, "inverted clock"),
    (("yp", "yn"), 30.0, "summing node"),
    (("d2", "d1", "d0", "d2b", "d1b", "d0b"), 30.0, "d lines"),
    (("d:d",), 5.0, "between two d lines"),
]
CORE_NETS = {"clki", "clkbi", "clkr", "yp", "yn", "d2", "d1", "d0", "d2b", "d1b", "d0b"}
D_LINES = ("d2", "d1", "d0", "d2b", "d1b", "d0b")


class WiringError(Exception):
    """An extracted netlist that can't be read."""


def farads(text, where):
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"{where}: {text} is not a capacitance")
    if match[2]:
        return float(match[1]) * UNITS[match[2]]
    return float(match[1]) * 1e15


def capacitors(text):
    """{net: total fF} and {(net, net): coupling fF} of every C line."""
    total, coupling = defaultdict(float), defaultdict(float)
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1].upper() == "C":
            continue
        words = line.split()
        if len(words) < 4:
            raise WiringError(f"line {number}: a capacitor needs two nets and a value: {line}")
        a, b, value = words[1], words[2], farads(words[3], f"line {number}")
        total[a] += value
        total[b] += value
        coupling[tuple(sorted((a, b)))] += value
        found = True
    if not found:
        raise WiringError("no capacitor in the netlist")
    return total, coupling


def table(text):
    """[(nets, budget, worst fF, net at the worst, about)] for every budgeted group."""
    total, coupling = capacitors(text)
    rows = []
    for nets, budget, about in BUDGETS:
        if nets == ("sn:sp",):
            values = [(coupling[tuple(sorted((f"{s}_sn", f"{s}_sp")))], f"{s}_sn:{s}_sp") for s in SLICES]
        elif nets == ("d:d",):
            values = [(coupling[tuple(sorted((a, b)))], f"{a}:{b}") for i, a in enumerate(D_LINES) for b in D_LINES[i + 1:]]
        else:
            names = [net if net in CORE_NETS else f"{s}_{net}" for net in nets for s in (SLICES if net not in CORE_NETS else ("",))]
            missing = [name for name in names if name not in total]
            if missing:
                raise WiringError(f"no capacitance on {', '.join(missing)}")
            values = [(total[name], name) for name in names]
        worst, name = max(values)
        rows.append((nets, budget, worst, name, about))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: wiring.py EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as stream:
            rows = table(stream.read())
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"{'net':28s} {'budget fF':>9s} {'worst fF':>9s}  worst at")
    for nets, budget, worst, name, about in rows:
        flag = "" if worst <= budget else "  over"
        print(f"{', '.join(nets):28s} {budget:9.1f} {worst:9.2f}  {name}{flag}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
