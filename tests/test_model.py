# ==========================================================
# test_model.py  loop model, its records and draws
# ==========================================================
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from irondelta.spectrum import MeasurementError
from model.loop import PERIOD, Parameters, Record, Tone, mismatch, simulate, simulate_euler
from model.records import mean, record_sndr, worst

IMPAIRED = Parameters(ota_a0=300.0, ota_fu=1.2e9, c_vg=0.1e-12, gm_delay=0.3e-9, g_out=2e-6,
                      loop_delay=0.5 * PERIOD, dac1_transition=0.002)


def synthetic(length, tone_bin, amplitude, spur_bin, spur):
    """A record whose in-band content is a tone and one spur, with x1 integrating input less output."""
    n = np.arange(length)
    inputs = amplitude * np.sin(2 * math.pi * tone_bin * n / length)
    levels = inputs + spur * np.sin(2 * math.pi * spur_bin * n / length)
    x1 = np.concatenate([[0.1], 0.1 + 0.685 * np.cumsum(inputs - levels)])
    counts = np.zeros(length, dtype=int)
    return Record(counts, levels, np.zeros(length), x1, inputs, np.zeros((length, 2)), ("x1", "z"))


# exact stepping
def test_exact_run_matches_fine_euler():
    tone = Tone(0.25, 3.75e6)
    exact = simulate(IMPAIRED, tone, 24)
    euler = simulate_euler(IMPAIRED, tone, 24, 4000, exact.counts)
    scale = np.max(np.abs(exact.states), axis=0)
    assert np.max(np.abs(euler - exact.states) / scale) < 2e-3


def test_exact_run_with_dac1_late_matches_fine_euler():
    tone = Tone(0.25, 3.75e6)
    late = Parameters(**{**IMPAIRED.__dict__, "dac1_delay": 0.15 * PERIOD})
    exact = simulate(late, tone, 24)
    euler = simulate_euler(late, tone, 24, 4000, exact.counts)
    scale = np.max(np.abs(exact.states), axis=0)
    assert np.max(np.abs(euler - exact.states) / scale) < 2e-3
    # the same codes with DAC1 switching with d move the states
    early = simulate_euler(IMPAIRED, tone, 24, 4000, exact.counts)
    assert np.max(np.abs(early - exact.states) / scale) > 0.02


def test_dac1_feeds_the_old_code_until_it_switches():
    # open loop, zero input, code 3 forced from the first edge: x1 falls by one
    # full-scale unit a period, read at DAC1's instant 0.55 T or 0.75 T alike
    for delay in (0.0, 0.2 * PERIOD):
        record = simulate(Parameters(dac1_delay=delay), lambda t: 0 * t, 4, forced=[3, 3, 3, 3])
        assert np.diff(record.x1_switch)[1:] == pytest.approx([-0.6853] * 3, rel=1e-3)
    # until DAC1 switches at 0.75 T it feeds the starting code 1 (v = -1/3),
    # which raises x1 by a third of a unit a period
    record = simulate(Parameters(dac1_delay=0.2 * PERIOD), lambda t: 0 * t, 2, forced=[3, 3])
    assert record.x1_switch[0] == pytest.approx(0.6853 / 3 * 0.75, rel=1e-3)


def test_rejects_dac1_switching_beyond_the_period():
    with pytest.raises(ValueError, match="DAC1 switches"):
        Parameters(loop_delay=0.7 * PERIOD, dac1_delay=0.35 * PERIOD)
    with pytest.raises(ValueError, match="dac1_delay"):
        Parameters(dac1_delay=-0.1 * PERIOD)


def test_euler_check_sees_a_halved_dac2():
    tone = Tone(0.25, 3.75e6)
    exact = simulate(IMPAIRED, tone, 24)
    halved = Parameters(**{**IMPAIRED.__dict__, "dac2_step": IMPAIRED.dac2_step / 2})
    euler = simulate_euler(halved, tone, 24, 4000, exact.counts)
    scale = np.max(np.abs(exact.states), axis=0)
    assert np.max(np.abs(euler - exact.states) / scale) > 0.05


def test_ideal_loop_reads_its_planning_figure():
    tone = Tone(0.25, 769 / (65536 * PERIOD))
    record = simulate(Parameters(), tone, 65536 + 256)
    assert record_sndr(record, 256, 65536, 769, 2048) == pytest.approx(52.5, abs=1.0)


def test_open_loop_input_moves_x1_by_one_unit_a_period():
    record = simulate(Parameters(), lambda t: 0.5 + 0 * t, 4, forced=[3, 3, 3, 3])
    step = np.diff(record.x1_switch)
    assert step == pytest.approx([0.0] * 4, abs=1e-9)
    record = simulate(Parameters(), lambda t: 0 * t, 4, forced=[3, 3, 3, 3])
    assert np.diff(record.x1_switch)[1:] == pytest.approx([-0.6853] * 3, rel=1e-3)


def test_preamplifier_lag_reaches_one_less_its_exponential():
    # y held at 0.1 V by z alone, the lagged view starting from zero
    parameters = Parameters(a1=0.0, gm=1e-30, tau_pre=2e-9)
    record = simulate(parameters, lambda t: 0 * t, 3, initial=[0.0, 0.1, 0.0], forced=[1, 1, 1])
    assert record.names == ("x1", "z", "yp")
    assert record.y == pytest.approx([0.0, 0.0790389, 0.0956063], abs=2e-7)


def test_exact_run_with_lag_matches_fine_euler():
    tone = Tone(0.25, 3.75e6)
    lagged = Parameters(**{**IMPAIRED.__dict__, "tau_pre": 0.4e-9})
    exact = simulate(lagged, tone, 24)
    euler = simulate_euler(lagged, tone, 24, 4000, exact.counts)
    scale = np.max(np.abs(exact.states), axis=0)
    assert np.max(np.abs(euler - exact.states) / scale) < 2e-3


def test_no_lag_leaves_the_run_unchanged():
    parameters = Parameters(**{**IMPAIRED.__dict__, "jitter_rms": 1e-12, "noise_in_psd": 1e-17, "noise_q_rms": 1e-3})
    record = simulate(parameters, Tone(0.3, 769 / (65536 * PERIOD)), 200, seed=3)
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "loop_no_lag.txt")) as stream:
        rows = [line.split() for line in stream if not line.startswith("#")]
    assert len(rows) == 200
    assert [int(row[0]) for row in rows] == list(record.counts)
    # The matrix exponential's last bits follow the BLAS kernels of the machine.
    assert [float.fromhex(row[1]) for row in rows] == pytest.approx(list(record.y), rel=1e-9, abs=1e-12)
    assert [float.fromhex(row[2]) for row in rows] == pytest.approx(list(record.x1_switch[:200]), rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("value", [-1e-10, float("nan"), math.inf, "0.2n", None, True])
def test_rejects_a_lag_that_is_no_time_constant(value):
    with pytest.raises(ValueError, match="tau_pre"):
        Parameters(tau_pre=value)


def test_blocks_set_the_lag():
    figures = {"r_in": 5e3, "c1": 0.456e-12, "c_vg": 0.0, "ota_a0": 300.0, "ota_fu": 1.2e9, "dac1_units": [3.3e-5] * 3,
               "gm": 5.6e-5, "g_out": 2e-6, "gm_delay": 0.3e-9, "c_t": 1.2e-12, "a1": 0.6, "dac2_step": 0.19,
               "thresholds": [0.13, -0.13, 0.0], "d_delay": 1.72e-9, "noise_in_psd": 1e-17, "noise_q_rms": 7e-4,
               "lag": 0.43e-9, "dac1_delay": 0.4e-9}
    assert Parameters.from_blocks(figures).tau_pre == 0.43e-9
    assert Parameters.from_blocks(figures).dac1_delay == 0.4e-9
    del figures["lag"]
    with pytest.raises(ValueError, match="gave no lag"):
        Parameters.from_blocks(figures)
    figures["lag"] = 0.43e-9
    del figures["dac1_delay"]
    with pytest.raises(ValueError, match="gave no dac1_delay"):
        Parameters.from_blocks(figures)


def test_rejects_a_delay_beyond_a_period():
    with pytest.raises(ValueError):
        Parameters(loop_delay=1.2 * PERIOD)


# SNDR of a record
def test_spur_at_half_the_tone_reads_6_db():
    assert record_sndr(synthetic(4096, 17, 0.5, 40, 0.25), 0, 4096, 17, 128) == pytest.approx(6.0206, abs=0.01)


def test_spur_outside_band_is_not_counted():
    record = synthetic(4096, 17, 0.5, 40, 0.25)
    record.levels = record.levels + 0.01 * np.sin(2 * math.pi * 300 * np.arange(4096) / 4096)
    record.x1_switch = np.concatenate([[0.1], 0.1 + 0.685 * np.cumsum(record.inputs - record.levels)])
    assert record_sndr(record, 0, 4096, 17, 128) == pytest.approx(6.0206, abs=0.01)


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        record_sndr(synthetic(256, 3, 0.5, 5, 0.1), 32, 256, 3, 8)


def test_garbled_record_fails():
    record = synthetic(256, 3, 0.5, 5, 0.1)
    record.levels[10] = np.nan
    with pytest.raises(MeasurementError):
        record_sndr(record, 0, 256, 3, 8)


# draws
def test_worst_is_the_lowest_in_either_order():
    assert worst([48.0, 44.5, 51.0]) == (44.5, 1)
    assert worst([51.0, 44.5, 48.0]) == (44.5, 1)
    assert worst([44.5, 51.0]) == (44.5, 0)
    assert worst([51.0, 44.5]) == (44.5, 1)


def test_worst_and_mean_fail_on_missing_values():
    for function in (worst, mean):
        with pytest.raises(MeasurementError):
            function([])
        with pytest.raises(MeasurementError):
            function([45.0, float("nan")])


def test_mean_is_the_mean():
    assert mean([40.0, 50.0]) == pytest.approx(45.0)


def test_draws_are_fixed_and_differ():
    first, again, other = mismatch(Parameters(), 1), mismatch(Parameters(), 1), mismatch(Parameters(), 2)
    assert first == again
    assert first.thresholds != other.thresholds
    assert max(abs(a - b) for a, b in zip(first.thresholds, Parameters().thresholds)) < 0.06
