# ==========================================================
# record.py  periods of a transient loop record
# ==========================================================
"""Reads the loop bench's waveform file and samples it once a period."""

import math

import numpy as np

from .spectrum import MeasurementError, dft_bins, integrator_residual, integrator_slope, sndr_db

# loop bench stimulus and record
PERIOD     = 3.125e-9
EDGE       = 25e-12
SETTLE     = 32
LENGTH     = 256
TONE_BIN   = 3
BAND_BINS  = 8
FULL_SCALE = 0.5

COLUMNS = ("time", "v(d2)", "v(d1)", "v(d0)", "v(xmod.x1p)", "v(xmod.x1n)", "v(xmod.yp)", "v(xmod.yn)", "v(inp)", "v(inn)")


def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasurementError(f"no waveform file: {error}") from error
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasurementError(f"{path}: the header lacks {', '.join(missing)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: a line is not all numbers ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 10:
        raise MeasurementError(f"{path}: {len(rows)} rows do not form a table of {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: the table holds a value that is not a number")
    return {name: table[:, header.index(name)] for name in COLUMNS}


def at(wave, name, times):
    time = wave["time"]
    if times[0] < time[0] or times[-1] > time[-1]:
        raise MeasurementError(f"{name} is needed from {times[0]:.4g} s to {times[-1]:.4g} s, the record spans {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(times, time, wave[name])


def switching_delay(wave, period, edge, vdd):
    """Median delay from the sampling edge to a change of d, as a fraction of the period."""
    time, delays = wave["time"], []
    for name in ("v(d2)", "v(d1)", "v(d0)"):
        high = wave[name] > vdd / 2
        for index in np.flatnonzero(high[1:] != high[:-1]):
            delays.append(((time[index] - edge) / period) % 1.0)
    if len(delays) < 8:
        raise MeasurementError(f"d changed {len(delays)} times in the record; the quantizer is not switching")
    return float(np.median(delays))


def integrator_read(wave, period, edge, settle, length, delay, full_scale, outputs, span=0.4, step=0.01):
    """The instant after the change of d at which x1 is read, and x1 and the input there.

    DAC1 finishes switching some time after d changes. Read before that, each
    increment of x1 spans two codes and the integrator term is wrong. The
    instant taken is the one, from the change of d to span periods later, at
    which the integrator fit leaves the least residual: there each increment
    holds one code. Returns the offset from the change of d in periods, x1
    at the instants and the input's mean over each interval, in units of
    full scale.
    """
    # the last instant must lie inside the record
    room = (wave["time"][-1] - edge) / period - (settle + length) - delay
    span = min(span, math.floor(room / step) * step)
    if span < 0:
        raise MeasurementError(f"the record ends {-room:.2f} T before the last change of d it needs")
    best = None
    for offset in np.arange(0.0, span + step / 2, step):
        instants = edge + (np.arange(settle, settle + length + 1) + delay + offset) * period
        x1 = at(wave, "v(xmod.x1p)", instants) - at(wave, "v(xmod.x1n)", instants)
        fine = np.linspace(instants[0], instants[-1], 32 * length + 1)
        source = at(wave, "v(inp)", fine) - at(wave, "v(inn)", fine)
        inputs = source[:-1].reshape(length, 32).mean(axis=1) / full_scale
        residual = integrator_residual(np.diff(x1), inputs, outputs)
        if best is None or residual < best[0]:
            best = (residual, float(offset), x1, inputs)
    return best[1:]


def measure(wave, period, edge, settle, length, vdd, tone_bin, band_bins, full_scale):
    """SNDR, tone gain, peaks and the integrator term of the length periods after settle.

    Sampling edges are edge + n period. The code decided at edge n is read
    late in its period; x1 and the input are read at the instants where
    DAC1 has switched (integrator_read), which bound the interval in which
    that code is fed back.
    """
    delay = switching_delay(wave, period, edge, vdd)
    if not 0.3 < delay < 0.9:
        raise MeasurementError(f"d changes {delay:.2f} T after the sampling edge, outside 0.3 to 0.9 T")
    periods = np.arange(settle, settle + length)
    read = edge + (periods + (1 + delay) / 2) * period
    count = sum((at(wave, name, read) > vdd / 2).astype(int) for name in ("v(d2)", "v(d1)", "v(d0)"))
    outputs = (2 * count - 3) / 3.0

    offset, x1, inputs = integrator_read(wave, period, edge, settle, length, delay, full_scale, outputs)
    instants = edge + (np.arange(settle, settle + length + 1) + delay + offset) * period
    slope = integrator_slope(np.diff(x1), inputs, outputs)
    boundary = -(x1[-1] - x1[0]) / slope

    # A loop that has lost its feedback gives a square wave, whose harmonics
    # of the bin-3 tone all lie out of band, so the SNDR can still read
    # high. Its tone then stands at 4/pi of full scale.
    tone_in = abs(dft_bins(inputs, [tone_bin])[0])
    if not tone_in > 0:
        raise MeasurementError("the input holds no tone in its bin")
    tone_out = abs(dft_bins(outputs, [tone_bin])[0] - boundary)

    span = (wave["time"] >= instants[0]) & (wave["time"] <= instants[-1])
    x1_wave = wave["v(xmod.x1p)"][span] - wave["v(xmod.x1n)"][span]
    y_wave = wave["v(xmod.yp)"][span] - wave["v(xmod.yn)"][span]
    y_mid = (wave["v(xmod.yp)"][span] + wave["v(xmod.yn)"][span]) / 2
    return {
        "sndr_db": sndr_db(outputs, tone_bin, band_bins, boundary),
        "sndr_bin0_db": sndr_db(outputs, tone_bin, band_bins, float(np.sum(outputs))),
        "tone_gain_db": 20 * math.log10(tone_out / tone_in) if tone_out > 0 else -math.inf,
        "x1_peak_v": float(np.max(np.abs(x1_wave))),
        "y_peak_v": float(np.max(np.abs(y_wave))),
        "y_cm_min_v": float(np.min(y_mid)),
        "y_cm_max_v": float(np.max(y_mid)),
        "loop_delay_t": delay,
        "x1_read_t": delay + offset,
        "boundary": boundary,
        "mean_output": float(np.mean(outputs)),
        "codes": count,
    }


def measure_loop(wave, vdd):
    """measure() with the loop bench's clock, tone and record length."""
    return measure(wave, PERIOD, EDGE, SETTLE, LENGTH, vdd, TONE_BIN, BAND_BINS, FULL_SCALE)
