# ==========================================================
# bench.py  model bench: block runs, then long records
# ==========================================================
"""python3 -m model.bench: the model's SNDR at one corner.

The blocks are simulated at the corner of $SIGNOFF_HEADER, the loop model
takes their figures, and a 65,536-point record at -6 dBFS is run for each
of eight fixed-seed mismatch draws and once with every impairment off.
Thermal noise enters from .noise runs and is an estimate.
"""

import dataclasses
import json
import math
import os
import sys

import numpy as np

from irondelta import record as loop_record
from irondelta.spectrum import MeasurementError
from model import blocks
from model.spice import SpiceError, environment
from model.loop import RECORD, RECORD_BAND, RECORD_TONE, Parameters, System, Tone, mismatch, record_tone, simulate
from model.records import record_sndr, worst

SETTLE = 256
DRAWS  = range(1, 9)


def long_sndr(parameters, seed, fraction=0.5):
    record = simulate(parameters, record_tone(fraction), SETTLE + RECORD, seed=seed)
    return record_sndr(record, SETTLE, RECORD, RECORD_TONE, RECORD_BAND)


def short_records(parameters, count=32):
    """SNDR of count records of the loop bench's stimulus and length that differ only in initial state."""
    frequency = loop_record.TONE_BIN / (loop_record.LENGTH * loop_record.PERIOD)
    tone = Tone(loop_record.FULL_SCALE / 2, frequency, 2 * math.pi * frequency * loop_record.EDGE)
    system = System(parameters)
    values = []
    for seed in range(1, count + 1):
        generator = np.random.default_rng(seed)
        x1, z = generator.uniform(-0.3, 0.3), generator.uniform(-0.2, 0.2)
        start = {"vg": x1 / parameters.ota_a0, "x1": x1, "ig": parameters.gm * x1, "z": z, "yp": parameters.a1 * x1 + z}
        initial = [start[name] for name in system.names]
        record = simulate(parameters, tone, loop_record.SETTLE + loop_record.LENGTH, seed=1, initial=initial)
        values.append(record_sndr(record, loop_record.SETTLE, loop_record.LENGTH, loop_record.TONE_BIN, loop_record.BAND_BINS))
    return values


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        figures = blocks.measure(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), folder)
        base = Parameters.from_blocks(figures)
        draws = [long_sndr(mismatch(base, seed), seed) for seed in DRAWS]
        sndr, place = worst(draws)
        ideal = long_sndr(base.ideal(), 1)
        nominal = long_sndr(base, 1)
    except (MeasurementError, ValueError, blocks.BlockError, SpiceError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.3f}")
    print(f"ideal_sndr_db = {ideal:.3f}")
    print(f"nominal_sndr_db = {nominal:.3f}")
    print(f"worst_draw = {list(DRAWS)[place]}")
    for seed, value in zip(DRAWS, draws):
        print(f"draw{seed}_sndr_db = {value:.3f}")
    for name, value in base.coefficients().items():
        print(f"{name} = {value:.4f}")
    used = os.times()
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")
    with open(os.path.join(folder, "model.json"), "w") as stream:
        json.dump({"parameters": dataclasses.asdict(base), "figures": figures, "draws": draws,
                   "sndr_db": sndr, "ideal_sndr_db": ideal, "nominal_sndr_db": nominal}, stream, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
