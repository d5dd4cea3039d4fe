# ==========================================================
# records.py  SNDR of model records
# ==========================================================
"""SNDR of model records, read as the transistor loop bench reads its own.

The term that stands in every bin (the change of the first integrator's
state over the record) is taken from x1 at the DAC switching instants, with
the slope fitted to the record itself, and subtracted from the in-band bins.
"""

import numpy as np

from irondelta.spectrum import MeasurementError, integrator_slope, sndr_db


def record_sndr(record, settle, length, tone_bin, band_bins):
    """SNDR of periods settle .. settle + length - 1 of a model record."""
    if len(record.levels) < settle + length or len(record.x1_switch) < settle + length + 1:
        raise MeasurementError(f"a record of {len(record.levels)} periods is shorter than {settle} + {length}")
    outputs = record.levels[settle:settle + length]
    x1 = record.x1_switch[settle:settle + length + 1]
    slope = integrator_slope(np.diff(x1), record.inputs[settle:settle + length], outputs)
    return sndr_db(outputs, tone_bin, band_bins, -(x1[-1] - x1[0]) / slope)


def worst(values):
    """The lowest of a list of SNDR figures, and its place."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError(f"no worst of {values}")
    place = int(np.argmin(values))
    return values[place], place


def mean(values):
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError(f"no mean of {values}")
    return float(np.mean(values))


def recovery(x1, y, burst_end, tail=128, margin=1.25):
    """Periods after burst_end until x1 and y stay within margin times their peaks over the last tail periods."""
    x1, y = np.abs(np.asarray(x1, dtype=float)), np.abs(np.asarray(y, dtype=float))
    if len(x1) != len(y) or len(x1) < burst_end + 2 * tail:
        raise MeasurementError(f"{len(x1)} periods leave no room for a tail of {tail} after the burst at {burst_end}")
    if not np.all(np.isfinite(x1)) or not np.all(np.isfinite(y)):
        raise MeasurementError("the record holds a value that is not a number")
    outside = (x1 > margin * np.max(x1[-tail:])) | (y > margin * np.max(y[-tail:]))
    late = np.flatnonzero(outside[burst_end:])
    return int(late[-1] + 1) if len(late) else 0
