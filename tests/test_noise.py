# ==========================================================
# test_noise.py  seeded input noise of the loop transient
# ==========================================================
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from irondelta.noise import noise_samples, pwl_sources
from irondelta.spectrum import MeasurementError

PSD  = 2e-15
STEP = 1.5625e-9


def test_sample_variance_gives_the_density():
    _, values = noise_samples(PSD, STEP, 20000 * STEP, 1)
    assert np.var(values) == pytest.approx(PSD / (2 * STEP), rel=0.05)


def test_joined_samples_have_the_density_in_band():
    # the PWL waveform on a fine grid, one-sided periodogram averaged up to 10 MHz
    times, values = noise_samples(PSD, STEP, 65536 * STEP, 7)
    fine = np.arange(0, times[-1], STEP / 8)
    wave = np.interp(fine, times, values)
    spectrum = np.abs(np.fft.rfft(wave)) ** 2 * 2 * (STEP / 8) / len(wave)
    frequency = np.fft.rfftfreq(len(wave), STEP / 8)
    band = (frequency > 0) & (frequency <= 10e6)
    assert np.mean(spectrum[band]) == pytest.approx(PSD, rel=0.1)


def test_a_seed_repeats_and_another_differs():
    first = noise_samples(PSD, STEP, 100 * STEP, 1)[1]
    assert np.array_equal(first, noise_samples(PSD, STEP, 100 * STEP, 1)[1])
    assert not np.array_equal(first, noise_samples(PSD, STEP, 100 * STEP, 2)[1])


def test_sources_carry_opposite_halves_and_cover_the_run():
    text = pwl_sources(PSD, STEP, 910e-9, 1)
    blocks = re.findall(r"^(vnoise[pn]) (\w+) (\w+) pwl\(\n((?:\+ .*\n)+)", text, re.MULTILINE)
    assert [block[:3] for block in blocks] == [("vnoisep", "sp", "sp0"), ("vnoisen", "sn", "sn0")]
    numbers = [np.array(" ".join(line[2:] for line in block[3].splitlines()).replace(")", "").split(), dtype=float)
               for block in blocks]
    plus, minus = (values.reshape(-1, 2) for values in numbers)
    assert np.array_equal(plus[:, 0], minus[:, 0])
    assert np.all(np.diff(plus[:, 0]) > 0) and plus[-1, 0] >= 910e-9
    assert plus[:, 1] == pytest.approx(-minus[:, 1], abs=1e-12)
    _, values = noise_samples(PSD, STEP, 910e-9, 1)
    assert plus[:, 1] - minus[:, 1] == pytest.approx(values, rel=1e-5)


def test_ngspice_reads_the_sources(tmp_path):
    (tmp_path / "noise.spice").write_text(pwl_sources(PSD, STEP, 20e-9, 3))
    (tmp_path / "deck.sp").write_text("noise sources\nvp sp0 0 0.6\nvn sn0 0 0.6\n.include noise.spice\n"
                                      "rp sp 0 1k\nrn sn 0 1k\n.control\nset num_threads=1\ntran 0.1n 20n\n"
                                      "let d = v(sp) - v(sn)\nmeas tran at6 find d at=6.25n\n.endc\n.end\n")
    log = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, timeout=60, cwd=tmp_path).stdout
    found = re.search(r"^at6\s*=\s*(\S+)", log, re.MULTILINE)
    assert found, log
    _, values = noise_samples(PSD, STEP, 20e-9, 3)
    assert float(found[1]) == pytest.approx(values[4], rel=1e-4)


@pytest.mark.parametrize("psd", [0.0, -1e-15, float("nan"), math.inf, "2e-15", True, None])
def test_a_density_that_is_no_number_fails(psd):
    with pytest.raises(MeasurementError, match="psd"):
        noise_samples(psd, STEP, 910e-9, 1)


def test_a_record_shorter_than_two_steps_fails():
    with pytest.raises(MeasurementError, match="fewer than two steps"):
        noise_samples(PSD, STEP, STEP, 1)
