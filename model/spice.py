# ==========================================================
# spice.py  ngspice runs for command benches
# ==========================================================
"""Runs a deck under the corner of $SIGNOFF_HEADER and reads its figures."""

import os
import re
import subprocess

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                   r"timestep too small|no such command|Unable to open|^Undefined parameter|is not a valid .* line")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SpiceError(Exception):
    """A run whose figures can't be trusted."""


def environment(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"${name} is not set; the bench runs under signoff")
    return value


def check(log, name):
    """The lines of a log that make its figures worthless, as an exception."""
    for line in log.split("\n"):
        if FAILED_MEASURE.match(line):
            raise SpiceError(f"{name}: a measure failed: {line.strip()[:160]}")
        if ERROR.search(line):
            raise SpiceError(f"{name}: {line.strip()[:160]}")


def figures(log, names, name):
    """The last value printed as 'name = number' for each of names; a missing one fails."""
    found = {}
    for line in log.split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [figure for figure in names if figure.lower() not in found]
    if missing:
        raise SpiceError(f"{name}: the log has no {', '.join(missing)}")
    return {figure: found[figure.lower()] for figure in names}


def run(body, folder, name, header, netlist, minutes=30):
    """Runs title, header, netlist and body as one deck in folder; returns the log's text."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    # The corner's parameters are stated again after the body, because ngspice keeps the
    # last .param of a name and a deck's own default (tone_phase) would win.
    with open(header) as stream:
        corner = "".join(line for line in stream if line.lower().startswith(".param "))
    with open(deck, "w") as stream:
        stream.write(f"* {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n{corner}.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(log)
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {done.returncode}; see {folder}/{name}.log")
    check(log, name)
    return log


def body(path):
    """A deck's text less its title line, with .include paths taken from the project root."""
    with open(path) as stream:
        lines = stream.read().split("\n")[1:]
    fixed = []
    for line in lines:
        match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$""", line)
        if match and not os.path.isabs(match[1]):
            line = f'.include "{os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(path)), match[1]))}"'
        if line.strip().lower() != ".end":
            fixed.append(line)
    return "\n".join(fixed)
