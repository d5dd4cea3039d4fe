# ==========================================================
# decimate.py  reference sinc-cubed decimation by 4
# ==========================================================
"""Reference words of the decimator, by direct convolution.

Each thermometer count t of the modulator becomes the level x[n] = 2t - 3.
The levels are convolved with the ten taps of ((1 - z^-4)/(1 - z^-1))^3,
with x[n] = 0 before the first count, and every fourth sum is kept:

    word[m] = sum_k TAPS[k] x[4m + 3 - k]

so the first word ends on the fourth count, as the decimator's first word
after reset does.
"""

import re
import sys

import numpy as np

TAPS   = np.array([1, 3, 6, 10, 12, 12, 10, 6, 3, 1])
FACTOR = 4
PHASE  = 3            # sample a word ends on, within its group of four

COUNT_LINE = re.compile(r"[0-3]")


class DecimationError(ValueError):
    """A bitstream that can't be decimated."""


def levels(counts):
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise DecimationError("the counts must be a non-empty sequence")
    if counts.dtype.kind not in "iu":
        raise DecimationError(f"the counts must be integers, not {counts.dtype}")
    if counts.min() < 0 or counts.max() > 3:
        raise DecimationError(f"a count lies outside 0 to 3 ({counts.min()} to {counts.max()})")
    return 2 * counts.astype(np.int64) - 3


def decimate_levels(values):
    filtered = np.convolve(values, TAPS)[: len(values)]
    return filtered[PHASE::FACTOR]


def decimate(counts):
    return decimate_levels(levels(counts))


# ------------------------------------------------------
# Files
# ------------------------------------------------------

def read_counts(path):
    """One count a line after a first comment line."""
    with open(path) as stream:
        lines = stream.read().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DecimationError(f"{path}: the first line must be a comment")
    counts = []
    for number, line in enumerate(lines[1:], start=2):
        if not COUNT_LINE.fullmatch(line.strip()):
            raise DecimationError(f"{path}:{number}: not a count from 0 to 3: {line!r}")
        counts.append(int(line))
    if not counts:
        raise DecimationError(f"{path}: no counts")
    return np.array(counts)


def write_words(path, words, source):
    with open(path, "w") as stream:
        stream.write(f"# sinc-cubed words of {source}, one a line\n")
        for word in words:
            stream.write(f"{int(word)}\n")


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m model.decimate BITSTREAM WORDS", file=sys.stderr)
        return 2
    bitstream, output = arguments
    try:
        words = decimate(read_counts(bitstream))
    except (OSError, DecimationError) as error:
        print(f"decimate: {error}", file=sys.stderr)
        return 1
    write_words(output, words, bitstream)
    print(f"words = {len(words)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
