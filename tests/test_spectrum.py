# ==========================================================
# test_spectrum.py  known answers for the SNDR measurement
# ==========================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from irondelta.record import COLUMNS, measure, read_wave
from irondelta.spectrum import MeasurementError, integrator_slope, sndr_db

N = 256
n = np.arange(N)


def tone(amplitude, k, phase=0.0):
    return amplitude * np.sin(2 * math.pi * k * n / N + phase)


# known answers

def test_tone_and_spur_read_40_db():
    assert sndr_db(tone(0.5, 3) + tone(0.005, 6), 3, 8) == pytest.approx(40.0, abs=0.5)


def test_double_tone_reads_6_db_more():
    assert sndr_db(tone(1.0, 3) + tone(0.005, 6), 3, 8) == pytest.approx(46.02, abs=0.5)


def test_tone_in_another_bin_is_noise():
    assert sndr_db(tone(0.5, 3) + tone(0.005, 6), 6, 8) == pytest.approx(-40.0, abs=0.5)


def impulse(height):
    """A change of integrator state over the record: one step in the first period."""
    return height * (n == 0)


def test_boundary_term_is_removed_with_its_sign():
    outputs = tone(0.5, 3) + tone(0.005, 6) + impulse(1.0)
    assert sndr_db(outputs, 3, 8, 1.0) == pytest.approx(40.0, abs=0.5)
    assert sndr_db(outputs, 3, 8, -1.0) < 30
    assert sndr_db(outputs, 3, 8) < 30


def test_offset_does_not_leak_into_band():
    outputs = tone(0.5, 3) + tone(0.005, 6) + impulse(1.0) + 0.006
    assert sndr_db(outputs, 3, 8, 1.0) == pytest.approx(40.0, abs=0.5)
    assert sndr_db(outputs, 3, 8, float(np.sum(outputs))) < 30


def test_integrator_slope_recovers_b():
    rng = np.random.default_rng(7)
    u = rng.uniform(-0.5, 0.5, 200)
    v = rng.choice([-1, -1 / 3, 1 / 3, 1], 200)
    increments = 0.8 * u - 0.685 * v + 0.004
    assert integrator_slope(increments, u, v) == pytest.approx(0.685, rel=1e-6)
    with pytest.raises(MeasurementError):
        integrator_slope(-increments, u, v)


# garbled input

def test_short_record_fails():
    with pytest.raises(MeasurementError):
        sndr_db(np.ones(10), 3, 8)


def test_nan_record_fails():
    outputs = tone(0.5, 3)
    outputs[7] = float("nan")
    with pytest.raises(MeasurementError):
        sndr_db(outputs, 3, 8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no waveform file"):
        read_wave(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="not all numbers"):
        read_wave(os.path.join(ROOT, "tests", "cases", "garbled_wave.txt"))


def test_header_without_x1_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(d2)\n0 0\n1 1\n")
    with pytest.raises(MeasurementError, match="lacks"):
        read_wave(path)


# whole record

def write_wave(path, offset=0.0, amplitude=0.5, delay=0.56, vdd=1.2, feedback=1.0):
    """A transient record of the ideal loop as the bench writes it.

    With feedback under 1, DAC1 carries that fraction of its current and
    the code follows the sign of the input, as in a loop without DAC1.
    """
    period, edge, total = 3.125e-9, 25e-12, 290
    u = amplitude * np.sin(2 * math.pi * 3 * np.arange(total) / N)
    e1 = e2 = 0.0
    levels, x1 = [], [0.0]
    for value in u:
        wanted = value + offset - 2 * e1 + e2
        count = int(min(3, max(0, math.floor((wanted + 1) * 1.5 + 0.5))))
        if feedback < 1:
            count = 3 if value > 0 else 0
        level = (2 * count - 3) / 3
        e2, e1 = e1, level - wanted
        levels.append(count)
        x1.append(x1[-1] + 0.685 * (value + offset - feedback * level))
    time = np.arange(0, (total + 1) * period, period / 64)
    index = np.clip(np.floor((time - edge) / period - delay).astype(int), 0, total - 1)
    counts = np.array(levels)[index]
    position = np.clip((time - edge) / period - delay, 0, total)
    x1_wave = np.interp(position, np.arange(total + 1), x1)
    source = amplitude * 0.5 * np.sin(2 * math.pi * 3.75e6 * (time - edge - (delay + 0.5) * period))
    columns = [time, (counts >= 3) * vdd, (counts >= 2) * vdd, (counts >= 1) * vdd,
               0.6 + x1_wave / 2, 0.6 - x1_wave / 2, 0.6 + 0 * time, 0.6 + 0 * time, 0.6 + source / 2, 0.6 - source / 2]
    np.savetxt(path, np.column_stack(columns), header=" ".join(COLUMNS), comments="")
    return path


def test_whole_record_reads_an_ideal_loop(tmp_path):
    figures = measure(read_wave(write_wave(tmp_path / "w.txt")), 3.125e-9, 25e-12, 32, 256, 1.2, 3, 8, 0.5)
    assert figures["loop_delay_t"] == pytest.approx(0.56, abs=0.02)
    assert 45 < figures["sndr_db"] < 70


def test_whole_record_with_offset_reads_the_same(tmp_path):
    clean = measure(read_wave(write_wave(tmp_path / "a.txt")), 3.125e-9, 25e-12, 32, 256, 1.2, 3, 8, 0.5)
    shifted = measure(read_wave(write_wave(tmp_path / "b.txt", offset=0.006)), 3.125e-9, 25e-12, 32, 256, 1.2, 3, 8, 0.5)
    assert shifted["sndr_db"] > 45
    assert shifted["sndr_bin0_db"] < 30
    assert abs(shifted["sndr_db"] - clean["sndr_db"]) < 6


def test_tone_gain_of_an_ideal_loop_is_0_db_at_two_levels(tmp_path):
    full = measure(read_wave(write_wave(tmp_path / "a.txt")), 3.125e-9, 25e-12, 32, 256, 1.2, 3, 8, 0.5)
    half = measure(read_wave(write_wave(tmp_path / "b.txt", amplitude=0.25)), 3.125e-9, 25e-12, 32, 256, 1.2, 3, 8, 0.5)
    assert full["tone_gain_db"] == pytest.approx(0, abs=0.3)
    assert half["tone_gain_db"] == pytest.approx(0, abs=0.5)


def test_tone_gain_of_a_loop_without_dac1_reads_its_square_wave(tmp_path):
    figures = measure(read_wave(write_wave(tmp_path / "w.txt", feedback=0.01)), 3.125e-9, 25e-12, 32, 256, 1.2, 3, 8, 0.5)
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(4 / math.pi / 0.5), abs=0.5)


def test_loop_bench_fails_outside_signoff(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loop_run.py")], capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
