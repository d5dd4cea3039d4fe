# ==========================================================
# sweeps.py  long model records for the datasheet
# ==========================================================
"""Long records that CI has no time for: python3 -m model.sweeps RUNS OUT.

RUNS is the folder of the model bench's runs (one folder a corner, each
with its model.json); OUT receives records.json with the input-level
sweeps, the full scale at each corner, the overload recovery and the
ideal loops of other order and resolution.
"""

import json
import math
import os
import sys

import numpy as np

from irondelta.spectrum import MeasurementError
from model import published
from model.loop import FULL_SCALE, PERIOD, RECORD, RECORD_BAND, RECORD_TONE, Parameters, Tone, record_tone, simulate
from model.records import record_sndr, recovery

LEVELS   = np.arange(-60, 1, 3)
SETTLE   = 256
BURST    = 1000
AFTER    = 320
OVERLOAD = 1.2


def load(path):
    with open(path) as stream:
        stored = json.load(stream)["parameters"]
    return Parameters(**{name: tuple(value) if isinstance(value, list) else value for name, value in stored.items()})


def level_sweep(parameters):
    """SNDR at each input level in dBFS; an unstable record reads as it is."""
    figures = []
    for level in LEVELS:
        record = simulate(parameters, record_tone(10 ** (level / 20)), SETTLE + RECORD)
        figures.append(record_sndr(record, SETTLE, RECORD, RECORD_TONE, RECORD_BAND))
    return figures


def overload(parameters, frequency=3.75e6):
    """Periods after a 1000-period burst at 1.2 FS until x1 and y return to their peaks at -6 dBFS.

    The model has no clipping, so a loop that a burst throws into a limit cycle
    stays there; that is reported as no recovery (None), with the peaks.
    """
    burst_end = BURST * parameters.period

    def tone(time):
        amplitude = np.where(time < burst_end, OVERLOAD * FULL_SCALE, 0.5 * FULL_SCALE)
        return amplitude * np.sin(2 * math.pi * frequency * time)

    record = simulate(parameters, tone, BURST + AFTER)
    clean = simulate(parameters, lambda time: 0.5 * FULL_SCALE * np.sin(2 * math.pi * frequency * time), BURST + AFTER)
    x1 = np.abs(record.states[:, record.names.index("x1")])
    x1_clean = np.abs(clean.states[:, clean.names.index("x1")])

    # A tail far above the clean run's peaks has not recovered, whatever its own peaks say.
    recovered = np.max(x1[-128:]) < 1.5 * np.max(x1_clean[-128:])
    return {"recovery_periods": recovery(x1, record.y, BURST) if recovered else None,
            "tail_sndr_db": record_sndr(record, BURST + AFTER - 256, 256, 3, 8),
            "clean_sndr_db": record_sndr(clean, BURST + AFTER - 256, 256, 3, 8),
            "tail_x1_peak_v": float(np.max(x1[-128:])), "clean_x1_peak_v": float(np.max(x1_clean[-128:]))}


def hann_sndr(levels):
    """In-band SNDR with a Hann window; the tone takes its bin and the two beside it."""
    power = np.abs(np.fft.fft(np.asarray(levels) * np.hanning(len(levels)))[:RECORD_BAND + 1]) ** 2
    if not np.all(np.isfinite(power)):
        raise MeasurementError("the record holds a value that is not a number")
    signal = power[RECORD_TONE - 1:RECORD_TONE + 2].sum()
    return 10 * math.log10(signal / (power[2:].sum() - signal))


def departures():
    """Ideal SQNR at -6 dBFS, OSR 16, of the published loop and of each step towards this one."""
    runs = [("published: third order, 4-bit, DAC1 at T, DAC2 at T/2", 3, 16, 1.0, 0.5),
            ("second order, 4-bit, DAC1 at T, DAC2 at T/2", 2, 16, 1.0, 0.5),
            ("second order, 2-bit, DAC1 at T, DAC2 at T/2", 2, 4, 1.0, 0.5),
            ("this loop: second order, 2-bit, both DACs at 0.55 T", 2, 4, 0.55, 0.55),
            ("third order, 2-bit, DAC1 at T, DAC2 at T/2", 3, 4, 1.0, 0.5)]
    rows = []
    for name, order, levels, dac1, dac2 in runs:
        tone = lambda periods: 0.5 * np.sin(2 * math.pi * RECORD_TONE * periods / RECORD)
        fed = published.simulate(order, levels, dac1, dac2, tone, SETTLE + RECORD)[SETTLE:]
        rows.append({"loop": name, "order": order, "levels": levels, "sqnr_db": hann_sndr(fed)})
    return rows


def main(runs, out):
    corners = sorted(name for name in os.listdir(runs) if os.path.isfile(os.path.join(runs, name, "model.json")))
    if "tt" not in corners:
        raise MeasurementError(f"{runs} holds no model run at tt")
    parameters = {corner: load(os.path.join(runs, corner, "model.json")) for corner in corners}
    nominal = {corner: record_sndr(simulate(p, record_tone(), SETTLE + RECORD), SETTLE, RECORD, RECORD_TONE, RECORD_BAND)
               for corner, p in parameters.items()}
    worst_corner = min(nominal, key=nominal.get)
    results = {
        "corners": {corner: {"sndr_db": nominal[corner], **p.coefficients()} for corner, p in parameters.items()},
        "sweep": {"levels_dbfs": [float(level) for level in LEVELS],
                  **{corner: level_sweep(parameters[corner]) for corner in dict.fromkeys(["tt", worst_corner])}},
        "worst_corner": worst_corner,
        "overload": overload(parameters["tt"]),
        "departures": departures(),
    }
    with open(os.path.join(out, "records.json"), "w") as stream:
        json.dump(results, stream, indent=1)
    print(json.dumps(results, indent=1))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        sys.exit(1)
