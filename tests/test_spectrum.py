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

from irondelta.record import COLUMNS, integrator_read, measure, read_wave
from irondelta.spectrum import MeasurementError, integrator_residual, integrator_slope, sndr_db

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

def write_wave(path, offset=0.0, amplitude=0.5, delay=0.56, vdd=1.2, feedback=1.0, dac=None):
    """A transient record of the ideal loop as the bench writes it.

    d changes delay periods after each edge and DAC1 switches dac periods
    after it (delay by default). With feedback under 1, DAC1 carries that
    fraction of its current and the code follows the sign of the input, as
    in a loop without DAC1.
    """
    dac = delay if dac is None else dac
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
    position = np.clip((time - edge) / period - dac, 0, total)
    x1_wave = np.interp(position, np.arange(total + 1), x1)
    source = amplitude * 0.5 * np.sin(2 * math.pi * 3.75e6 * (time - edge - (dac + 0.5) * period))
    columns = [time, (counts >= 3) * vdd, (counts >= 2) * vdd, (counts >= 1) * vdd,
               0.6 + x1_wave / 2, 0.6 - x1_wave / 2, 0.6 + 0 * time, 0.6 + 0 * time, 0.6 + source / 2, 0.6 - source / 2]
    np.savetxt(path, np.column_stack(columns), header=" ".join(COLUMNS), comments="")
    return path


def test_whole_record_reads_an_ideal_loop(tmp_path):
    figures = measure(read_wave(write_wave(tmp_path / "w.txt")), 3.125e-9, 25e-12, 32, 256, 1.2, 3, 8, 0.5)
    assert figures["loop_delay_t"] == pytest.approx(0.56, abs=0.02)
    assert 45 < figures["sndr_db"] < 70


def test_x1_is_read_where_dac1_switches_not_where_d_changes(tmp_path):
    # The same loop with DAC1 switching 0.13 T after d must read as the loop whose
    # DAC1 switches with d: x1 read at 0.66 T, the SNDR and the integrator term the
    # same. The codes fed back at the record's two ends differ (2 and 3), so x1
    # read at the change of d gives an integrator term 0.04 off.
    common = dict(delay=0.53, amplitude=0.5, offset=0.003)
    aligned = measure(read_wave(write_wave(tmp_path / "a.txt", **common)), 3.125e-9, 25e-12, 32, 256, 1.2, 3, 8, 0.5)
    wave = read_wave(write_wave(tmp_path / "b.txt", dac=0.66, **common))
    late = measure(wave, 3.125e-9, 25e-12, 32, 256, 1.2, 3, 8, 0.5)
    ends = measure(wave, 3.125e-9, 25e-12, 31, 257, 1.2, 3, 8, 0.5)["codes"]
    assert (ends[0], ends[-1]) == (2, 3)
    assert aligned["x1_read_t"] == pytest.approx(0.53, abs=0.015)
    assert late["x1_read_t"] == pytest.approx(0.66, abs=0.015)
    assert late["loop_delay_t"] == pytest.approx(0.53, abs=0.02)
    assert late["sndr_db"] == pytest.approx(aligned["sndr_db"], abs=0.1)
    assert late["boundary"] == pytest.approx(aligned["boundary"], abs=0.002)

    outputs = (2 * late["codes"] - 3) / 3
    _, x1, inputs = integrator_read(wave, 3.125e-9, 25e-12, 32, 256, late["loop_delay_t"], 0.5, outputs, span=0.0)
    at_d = -(x1[-1] - x1[0]) / integrator_slope(np.diff(x1), inputs, outputs)
    assert abs(at_d - aligned["boundary"]) > 0.02


def cut(wave, end):
    keep = wave["time"] <= end
    return {name: values[keep] for name, values in wave.items()}


def test_x1_read_stays_inside_a_record_that_ends_early(tmp_path):
    # 0.2 T of room after the last change of d, DAC1 at 0.13 T after it
    wave = read_wave(write_wave(tmp_path / "w.txt", delay=0.53, dac=0.66))
    short = cut(wave, 25e-12 + (288 + 0.53 + 0.2) * 3.125e-9)
    figures = measure(short, 3.125e-9, 25e-12, 32, 256, 1.2, 3, 8, 0.5)
    assert figures["x1_read_t"] == pytest.approx(0.66, abs=0.015)
    with pytest.raises(MeasurementError, match="record ends"):
        measure(cut(wave, 25e-12 + (288 + 0.4) * 3.125e-9), 3.125e-9, 25e-12, 32, 256, 1.2, 3, 8, 0.5)


def test_integrator_residual_is_least_where_the_increments_hold_one_code():
    rng = np.random.default_rng(3)
    outputs = rng.choice([-1.0, -1 / 3, 1 / 3, 1.0], 64)
    inputs = 0.5 * np.sin(np.arange(64) / 5)
    clean = 0.7 * inputs - 0.6 * outputs + 0.01
    mixed = 0.7 * inputs - 0.6 * (0.6 * outputs + 0.4 * np.roll(outputs, 1)) + 0.01
    assert integrator_residual(clean, inputs, outputs) < 1e-12
    assert integrator_residual(mixed, inputs, outputs) > 0.05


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
