# ==========================================================
# test_decimator.py  reference words and decimator bench
# ==========================================================
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import decimator_run as bench
from model.decimate import TAPS, DecimationError, decimate, decimate_levels, read_counts


def case(name):
    return os.path.join(CASES, name)


# ------------------------------------------------------
# Reference decimation
# ------------------------------------------------------

def test_taps_are_three_boxcars_of_four():
    boxcar = np.ones(4, dtype=int)
    assert list(TAPS) == list(np.convolve(np.convolve(boxcar, boxcar), boxcar))
    assert TAPS.sum() == 64


def test_full_scale_counts_settle_at_192():
    assert list(decimate(np.full(40, 3))) == [60, 180] + [192] * 8
    assert list(decimate(np.full(40, 0))) == [-60, -180] + [-192] * 8


def test_mid_counts_settle_at_64_with_sign():
    assert decimate(np.full(40, 2))[-1] == 64
    assert decimate(np.full(40, 1))[-1] == -64


@pytest.mark.parametrize("position, expected", [
    (3, [1, 12, 3, 0]),
    (2, [3, 12, 1, 0]),
    (1, [6, 10, 0, 0]),
    (0, [10, 6, 0, 0]),
    (7, [0, 1, 12, 3]),
])
def test_impulse_gives_the_taps_at_the_word_phase(position, expected):
    values = np.zeros(16, dtype=int)
    values[position] = 1
    assert list(decimate_levels(values)) == expected


def test_one_count_step_moves_words_by_twice_the_taps():
    counts = np.full(16, 1)
    counts[3] = 2
    assert list(decimate(counts) - decimate(np.full(16, 1))) == [2, 24, 6, 0]


@pytest.mark.parametrize("counts", [[0, 1, 4, 2], [0, -1, 2, 3], [0, 1.5, 2, 3], [0.0, 1.0, 2.0, 3.0], [], [[1, 2], [3, 0]]])
def test_malformed_counts_raise(counts):
    with pytest.raises(DecimationError):
        decimate(np.array(counts))


def test_bitstream_file_with_a_count_of_4_raises():
    with pytest.raises(DecimationError, match=r"\.txt:5: .*'4'"):
        read_counts(case("decimator_bad_count.txt"))


def test_bitstream_file_without_comment_line_raises(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n2\n3\n0\n")
    with pytest.raises(DecimationError, match="comment"):
        read_counts(str(path))


def test_missing_bitstream_file_raises():
    with pytest.raises(OSError):
        read_counts(case("no_such_bitstream.txt"))


# ------------------------------------------------------
# Log parsing
# ------------------------------------------------------

def test_main_log_known_answer():
    assert bench.read_log(case("decimator_main.log")) == {"samples": 16384, "words": 4096, "unknown_outputs": 0, "mismatches": 3}


def test_reset_log_known_answer():
    assert bench.read_log(case("decimator_reset.log")) == {"samples": 16384, "words": 5120, "unknown_outputs": 7, "mismatches": 2}


def test_totals_add_each_figure_to_its_own():
    main = bench.read_log(case("decimator_main.log"))
    reset = bench.read_log(case("decimator_reset.log"))
    assert bench.totals(main, reset) == {"mismatches": 5, "unknown_outputs": 7}
    assert bench.totals(reset, main) == {"mismatches": 5, "unknown_outputs": 7}


@pytest.mark.parametrize("name", ["decimator_garbled.log", "decimator_cut.log", "no_such.log"])
def test_garbled_cut_or_missing_log_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_log(case(name))


def test_summary_printed_twice_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_log("samples = 4\nwords = 1\nunknown_outputs = 0\nmismatches = 0\nmismatches = 0\n")


def test_empty_log_fails():
    with pytest.raises(bench.BenchError, match="no summary"):
        bench.parse_log("")


def test_word_count_must_match():
    figures = bench.read_log(case("decimator_main.log"))
    bench.check_counts(figures, 16384, 4096, "main")
    for samples, words in ((16384, 4097), (16384, 4095), (16385, 4096)):
        with pytest.raises(bench.BenchError):
            bench.check_counts(figures, samples, words, "main")


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) != 0


# ------------------------------------------------------
# Decimator in Icarus
# ------------------------------------------------------

def write_bitstream(path, periods, seed=5):
    counts = np.random.default_rng(seed).integers(0, 4, periods)
    path.write_text("# random counts, one a line\n" + "".join(f"{count}\n" for count in counts))
    return str(path)


def test_decimator_matches_the_model(tmp_path):
    bitstream = write_bitstream(tmp_path / "bits.txt", 16384)
    assert bench.simulate(str(tmp_path), bitstream) == {"mismatches": 0, "unknown_outputs": 0}


def test_phase_swap_fault_is_seen(tmp_path):
    shutil.copytree(os.path.join(ROOT, "rtl"), tmp_path / "rtl")
    with open(os.path.join(ROOT, "tests", "faults", "decimator_phase_swap.patch")) as patch:
        subprocess.run(["patch", "-p1"], cwd=tmp_path, stdin=patch, check=True, capture_output=True)
    bitstream = write_bitstream(tmp_path / "bits.txt", 16384)
    figures = bench.simulate(str(tmp_path), bitstream, rtl=str(tmp_path / "rtl" / "decimator.sv"))
    assert figures["mismatches"] > 1000
    assert figures["unknown_outputs"] == 0


def test_unreset_output_is_counted_unknown(tmp_path):
    with open(bench.RTL) as stream:
        source = stream.read()
    reset_line = "            word   <= '0;\n"
    assert source.count(reset_line) == 1
    rtl = tmp_path / "decimator.sv"
    rtl.write_text(source.replace(reset_line, ""))
    bitstream = write_bitstream(tmp_path / "bits.txt", 16384)
    figures = bench.simulate(str(tmp_path), bitstream, rtl=str(rtl))
    assert figures["unknown_outputs"] > 0
    assert figures["mismatches"] == 0


def test_short_bitstream_fails(tmp_path):
    bitstream = write_bitstream(tmp_path / "bits.txt", 1000)
    with pytest.raises(bench.BenchError, match="fewer"):
        bench.simulate(str(tmp_path), bitstream)
