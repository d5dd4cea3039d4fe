# ==========================================================
# decimator_run.py  decimator bench against the model
# ==========================================================
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.decimate import DecimationError, decimate, read_counts, write_words

RTL       = os.path.join(ROOT, "rtl", "decimator.sv")
TESTBENCH = os.path.join(ROOT, "tb", "decimator_tb.sv")

PERIODS     = 16384      # 4,096 words
FIRST_WORDS = 1024       # words of the reset test's record cut short by its second reset

SUMMARY = ("samples", "words", "unknown_outputs", "mismatches")
LINES = (
    re.compile(r"(?P<name>samples|words|unknown_outputs|mismatches) = (?P<value>\d+)"),
    re.compile(r"mismatch word \d+: (-?\d+|\S*[xXzZ]\S*), model -?\d+"),
    re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)"),
)


class BenchError(Exception):
    """A run that gives no figure."""


# ------------------------------------------------------
# Log parsing
# ------------------------------------------------------

def known_line(line):
    for pattern in LINES:
        match = pattern.fullmatch(line)
        if match:
            return match
    return None


def parse_log(text):
    """Summary figures of one testbench run. Every line must be known."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = known_line(line.strip())
        if match is None:
            raise BenchError(f"line {number} not understood: {line!r}")
        if "name" in match.groupdict():
            if match["name"] in figures:
                raise BenchError(f"{match['name']} printed twice")
            figures[match["name"]] = int(match["value"])
    missing = [name for name in SUMMARY if name not in figures]
    if missing:
        raise BenchError("no summary line for " + ", ".join(missing))
    return figures


def read_log(path):
    try:
        with open(path) as stream:
            return parse_log(stream.read())
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}") from error
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from error


def check_counts(figures, samples, words, run):
    if figures["samples"] != samples:
        raise BenchError(f"{run} run read {figures['samples']} samples, not {samples}")
    if figures["words"] != words:
        raise BenchError(f"{run} run compared {figures['words']} words, not {words}")


def totals(main, reset):
    """Figures of the bench, summed over the main and the reset run."""
    return {name: main[name] + reset[name] for name in ("mismatches", "unknown_outputs")}


# ------------------------------------------------------
# Simulation
# ------------------------------------------------------

def execute(command, log=None):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if log:
        with open(log, "w") as stream:
            stream.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}: {(result.stderr or result.stdout).strip()[-2000:]}")
    return result


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def simulate(folder, bitstream, rtl=RTL):
    """Both testbench runs on a bitstream file; returns the summed figures."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    words_path = os.path.join(folder, "decimator_words.txt")
    executable = os.path.join(folder, "decimator_tb.vvp")

    try:
        counts = read_counts(bitstream)
        words = decimate(counts)
    except (OSError, DecimationError) as error:
        raise BenchError(f"reference words: {error}") from error
    if len(words) < FIRST_WORDS:
        raise BenchError(f"{len(words)} words are fewer than the reset test's first record of {FIRST_WORDS}")
    write_words(words_path, words, os.path.basename(bitstream))

    execute([iverilog, "-g2012", "-o", executable, rtl, TESTBENCH])
    files = [f"+bits={bitstream}", f"+words={words_path}"]
    main_log = os.path.join(folder, "decimator_main.log")
    reset_log = os.path.join(folder, "decimator_reset.log")
    execute([vvp, "-n", executable, *files], main_log)
    execute([vvp, "-n", executable, *files, "+reset_test", f"+first_words={FIRST_WORDS}"], reset_log)

    main = read_log(main_log)
    reset = read_log(reset_log)
    check_counts(main, len(counts), len(words), "main")
    check_counts(reset, len(counts), FIRST_WORDS + len(words), "reset")
    return totals(main, reset)


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("usage: decimator_run.py FOLDER (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    bitstream = os.path.join(folder, "decimator_bits.txt")
    try:
        execute([sys.executable, "-m", "model.bitstream", bitstream, "--periods", str(PERIODS)])
        if not os.path.isfile(bitstream):
            raise BenchError(f"model.bitstream wrote no {bitstream}")
        figures = simulate(folder, bitstream)
    except BenchError as error:
        print(f"decimator_run: {error}", file=sys.stderr)
        return 1
    print(f"mismatches = {figures['mismatches']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
