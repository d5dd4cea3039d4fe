# ==========================================================
# blocks.py  block runs for the loop model
# ==========================================================
"""Short ngspice runs of the blocks at one corner, read into the loop model's parameters."""

import json
import math
import os
import re
import subprocess
import sys
import time

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")

# figures each deck prints, in SI units
FIGURES = {
    "quantizer": ("noise_q_rms", "thresholds_0", "thresholds_1", "thresholds_2",
                  "decision_time", "d_delay", "d_delay_worst", "lag", "lag_worst", "dac1_delay"),
    "int1":      ("r_in", "dac1_units_0", "dac1_units_1", "dac1_units_2",
                  "c1", "c_vg", "ota_a0", "ota_fu", "noise_in_psd"),
    "gmc":       ("gm", "gm_delay", "g_out", "c_t", "a1", "dac2_step"),
}
LISTS = {"dac1_units": 3, "thresholds": 3}
JOBS  = 2

FIGURE  = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")
NUMBER  = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
INNER   = re.compile(r"\.(xc[0-2])\.(\w+)")
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|\bmeas\b.*\bfailed!", re.IGNORECASE)
NODE    = re.compile(r"^([A-Za-z_]\w*(?:\.[\w.]+)+)\s*=\s*(\S+)$")
COMPARATOR = re.compile(r"\.xc[0-2][._]")
BIAS_NET   = re.compile(r"^x(dac1|bias)\.\w+$")
CLOSING = re.compile(r"^(ngspice-\S+ done|Note: Simulation executed from \.control section)$")


class BlockError(Exception):
    """A block run whose figures can't be trusted."""


# ==========================================================
# logs
# ==========================================================

def read_log(text, deck, names):
    """The figures named in names from one deck's log. A sign of a failed run raises."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("Error") or FAILURE.search(stripped):
            raise BlockError(f"{deck}, line {number}: {stripped}")

        match = FIGURE.match(stripped)
        if not match or match[1] not in names:
            continue
        if not NUMBER.match(match[2]):
            raise BlockError(f"{deck}, line {number}: {match[1]} is not a number: {stripped}")
        value = float(match[2])
        if match[1] in found and found[match[1]] != value:
            raise BlockError(f"{deck}, line {number}: {match[1]} printed twice with two values")
        found[match[1]] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{deck}: the log has no {', '.join(missing)}")
    return found


def last_line(text):
    """The line that explains a stopped run: its first error, else the deck's last words."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if line.startswith("Error") or FAILURE.search(line):
            return line
    words = [line for line in lines if not CLOSING.match(line)]
    return words[-1] if words else "(empty log)"


def nodesets(text, deck):
    """.nodeset lines for the comparators' nodes and for the nets of DAC1 and the
    bias block, from an operating point printed by print all.

    With the comparators' nodes alone, the quantizer deck at slow_cold under
    mismatch (sample 1) hung in a transient operating point once DAC1 had its
    gate boost (CI run of commit e6f4dd2); with DAC1's and the bias block's own
    nets as well it converged. Nets inside their devices are left out, and so
    is every other net: a nodeset on some (the ladder's n1 on the schematic
    core) stops ngspice with 'out of memory'.
    """
    lines, comparators = [], 0
    for line in text.splitlines():
        match = NODE.match(line.strip())
        if not match or "#" in match[1] or not NUMBER.match(match[2]):
            continue
        if COMPARATOR.search(match[1]):
            comparators += 1
        elif not BIAS_NET.match(match[1]):
            continue
        lines.append(f".nodeset v({match[1]})={match[2]}")
    if not comparators:
        raise BlockError(f"{deck}: the log holds no operating point of the comparators")
    return lines


def assemble(figures):
    """The loop model's parameters from the decks' figures, lists joined and signs checked."""
    result = {}
    for name, value in figures.items():
        base, _, index = name.rpartition("_")
        if base in LISTS:
            result.setdefault(base, [None] * LISTS[base])[int(index)] = value
        else:
            result[name] = value

    # Every figure but the thresholds is a magnitude, so a sign slip shows.
    for name, value in result.items():
        values = value if isinstance(value, list) else [value]
        if name != "thresholds" and not all(item > 0 for item in values):
            raise BlockError(f"{name} = {value} is not positive")
    if not result["thresholds"][0] < result["thresholds"][1] < result["thresholds"][2]:
        raise BlockError(f"thresholds {result['thresholds']} are not in rising order")
    if not result["a1"] < 1:
        raise BlockError(f"a1 = {result['a1']} is not a fraction of C_T")
    return result


# ==========================================================
# decks
# ==========================================================

def subcircuit(text, name):
    """The body of .subckt name in a netlist, ports included, in lower case, or None."""
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return match[1].lower() if match else None


def core_is_flat(netlist, decks):
    """True when qcore comes extracted (xc1_op), False when it instantiates its comparators.

    Either way every inner net that the decks name must exist, because a source
    on a missing node would make a new node without a word.
    """
    try:
        with open(netlist) as stream:
            text = stream.read()
    except OSError as error:
        raise BlockError(f"no netlist: {error}") from None
    core = subcircuit(text, "qcore")
    if core is None:
        raise BlockError(f"{netlist} has no qcore")
    inner = {(cell, net.lower()) for deck in decks for cell, net in INNER.findall(deck)}

    if re.search(r"^x\S*\s.*\bcomparator\s*$", core, re.MULTILINE):
        comparator = subcircuit(text, "comparator")
        if comparator is None:
            raise BlockError(f"{netlist} instantiates comparator but does not define it")
        missing = sorted({net for _, net in inner} - set(re.findall(r"[\w.]+", comparator)))
        if missing:
            raise BlockError(f"the comparator lacks {', '.join(missing)}")
        return False

    missing = sorted({f"{cell}_{net}" for cell, net in inner} - set(re.findall(r"[\w.]+", core)))
    if missing:
        raise BlockError(f"the extracted qcore lacks {', '.join(missing)}")
    return True


def write_deck(name, header, netlist, folder, flat, includes=(), operating_point=False):
    """benches/model/NAME.sp under the corner's header and netlist, as blocks_NAME.sp in folder.

    With operating_point, the deck's control section gives way to one that
    prints its operating point, written as blocks_NAME_op.sp.
    """
    with open(os.path.join(DECKS, f"{name}.sp")) as stream:
        title, _, body = stream.read().partition("\n")
    if flat:
        body = INNER.sub(r".\1_\2", body)
    if operating_point:
        circuit = re.split(r"^\.control\b", body, maxsplit=1, flags=re.IGNORECASE | re.MULTILINE)
        if len(circuit) != 2:
            raise BlockError(f"{name}.sp has no control section")
        body = circuit[0] + ".control\nset num_threads=1\nop\nprint all\n.endc\n.end\n"
        name = f"{name}_op"
    lines = [title, f'.include "{header}"', f'.include "{netlist}"'] + [f'.include "{path}"' for path in includes]
    path = os.path.join(folder, f"blocks_{name}.sp")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n" + body)
    return path


def run_decks(decks, folder, jobs=JOBS):
    """Runs ngspice on each deck of decks (name: figures it prints), at most jobs at once.

    Each log is checked as its run ends. Returns the figures of every deck,
    the text of each log and the CPU seconds of each run.
    """
    pending, running, figures, texts, seconds = list(decks), {}, {}, {}, {}
    try:
        while pending or running:
            while pending and len(running) < jobs:
                name = pending.pop(0)
                log = open(os.path.join(folder, f"blocks_{name}.log"), "w")
                try:
                    process = subprocess.Popen(["ngspice", "-b", f"blocks_{name}.sp"], cwd=folder,
                                               stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
                except FileNotFoundError:
                    log.close()
                    raise BlockError("ngspice is not installed") from None
                running[process.pid] = (name, process, log)

            # Each run is reaped here, so its own CPU time can be read.
            done = None
            while done is None:
                for pid in list(running):
                    reaped, status, usage = os.wait4(pid, os.WNOHANG)
                    if reaped:
                        done = pid
                        break
                else:
                    time.sleep(0.1)
            name, process, log = running.pop(done)
            process.returncode = os.waitstatus_to_exitcode(status)
            log.close()
            seconds[name] = usage.ru_utime + usage.ru_stime

            with open(os.path.join(folder, f"blocks_{name}.log")) as stream:
                text = stream.read()
            texts[name] = text
            if process.returncode != 0:
                raise BlockError(f"{name}: ngspice exited with {process.returncode}: {last_line(text)}")
            figures.update(read_log(text, name, decks[name]))
    finally:
        for name, process, log in running.values():
            process.kill()
            process.wait()
            log.close()
    return figures, texts, seconds


def measure(header, netlist, folder, timing=None):
    """The loop model's parameters at the corner of header, from the cells of netlist.

    The decks and their logs are written into folder. timing, if given, is
    filled with each deck's CPU seconds.
    """
    os.makedirs(folder, exist_ok=True)
    decks = {}
    for name in FIGURES:
        with open(os.path.join(DECKS, f"{name}.sp")) as stream:
            decks[name] = stream.read()
    flat = core_is_flat(netlist, decks.values())
    nodeset = os.path.join(folder, "blocks_quantizer.nodeset")
    write_deck("quantizer", header, netlist, folder, flat, [nodeset])
    write_deck("quantizer", header, netlist, folder, flat, operating_point=True)
    write_deck("int1", header, netlist, folder, flat)
    write_deck("gmc", header, netlist, folder, flat)

    # The quantizer's transients start from nodesets of its own operating point.
    # Without them the core's operating point at slow_cold needs gmin stepping
    # in every transient, and now and then a pseudo-transient of two minutes.
    figures, texts, seconds = run_decks({"quantizer_op": (), "int1": FIGURES["int1"]}, folder)
    with open(nodeset, "w") as stream:
        stream.write("\n".join(nodesets(texts["quantizer_op"], "quantizer_op")) + "\n")
    more, _, more_seconds = run_decks({"quantizer": FIGURES["quantizer"], "gmc": FIGURES["gmc"]}, folder)
    figures.update(more)
    seconds.update(more_seconds)

    if timing is not None:
        timing.update(seconds)
    return assemble(figures)


# ==========================================================
# command line
# ==========================================================

def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.blocks OUT.json", file=sys.stderr)
        return 2
    timing = {}
    try:
        variables = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                raise BlockError(f"${name} is not set. The block runs go under signoff")
            variables[name] = os.environ[name]
        figures = measure(variables["SIGNOFF_HEADER"], variables["SIGNOFF_NETLIST"], variables["SIGNOFF_DIR"], timing)
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    with open(argv[1], "w") as stream:
        json.dump(figures, stream, indent=1)
    for name, value in figures.items():
        if isinstance(value, list):
            for index, item in enumerate(value):
                print(f"{name}_{index} = {item:.6g}")
        else:
            print(f"{name} = {value:.6g}")
    for name, value in timing.items():
        print(f"deck {name}: {value:.1f} s of CPU")
    print(f"decks together: {math.fsum(timing.values()):.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
