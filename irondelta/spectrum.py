# ==========================================================
# spectrum.py  in-band SNDR of a short coherent record
# ==========================================================
"""In-band SNDR of a modulator record with a coherent tone.

The record is read with a rectangular window. A loop whose noise transfer
has a zero at DC leaves a term in the DFT that is the same in every bin:
the change of the first integrator's state over the record, in output
units. It is taken from x1 at the DAC switching instants and subtracted
from the in-band bins, so an offset of the converter (which bin 0 also
holds) does not leak into them.
"""

import math

import numpy as np


class MeasurementError(Exception):
    """A record that can't be measured."""


def dft_bins(values, bins):
    return np.fft.fft(np.asarray(values, dtype=float))[list(bins)]


def integrator_fit(increments, inputs, outputs):
    """Least-squares fit of x1[n+1] - x1[n] = a u[n] - b v[n] + c; returns (a, b, c) and the rms residual.

    b converts a change of x1 (volts) into output units, and c absorbs the
    drift of an offset so it does not bias b.
    """
    increments = np.asarray(increments, dtype=float)
    design = np.column_stack([np.asarray(inputs, dtype=float), -np.asarray(outputs, dtype=float), np.ones(len(increments))])
    if len(increments) < 4 or not np.all(np.isfinite(design)) or not np.all(np.isfinite(increments)):
        raise MeasurementError("the integrator fit needs at least four finite periods")
    coefficients, *_ = np.linalg.lstsq(design, increments, rcond=None)
    return coefficients, float(np.sqrt(np.mean((design @ coefficients - increments) ** 2)))


def integrator_slope(increments, inputs, outputs):
    """b of integrator_fit, which must be positive."""
    (_, slope, _), _ = integrator_fit(increments, inputs, outputs)
    if not slope > 0:
        raise MeasurementError(f"x1 does not integrate the output with negative feedback (slope {slope:.4g})")
    return slope


def integrator_residual(increments, inputs, outputs):
    """rms residual of integrator_fit, in volts of x1."""
    return integrator_fit(increments, inputs, outputs)[1]


def sndr_db(outputs, tone_bin, band_bins, boundary=0.0):
    """SNDR in dB over bins 1..band_bins with the tone in tone_bin.

    outputs are the quantizer levels in units of full scale, one per
    period. boundary is the term that stands in every bin, in the same
    units: minus the x1 change over the record divided by the fitted
    slope. It is subtracted from every in-band bin.
    """
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 1 or len(outputs) < 2 * band_bins + 2:
        raise MeasurementError(f"a record of {outputs.size} samples is too short for {band_bins} in-band bins")
    if not 1 <= tone_bin <= band_bins:
        raise MeasurementError(f"tone bin {tone_bin} is outside bins 1 to {band_bins}")
    if not np.all(np.isfinite(outputs)):
        raise MeasurementError("the record holds a value that is not a number")
    bins = list(range(1, band_bins + 1))
    spectrum = dft_bins(outputs, bins) - boundary
    power = np.abs(spectrum) ** 2
    signal = power[bins.index(tone_bin)]
    noise = sum(power) - signal
    if signal <= 0:
        raise MeasurementError("the tone bin is empty")
    if noise <= 0:
        return math.inf
    return 10 * math.log10(signal / noise)
