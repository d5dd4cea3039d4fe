# ==========================================================
# overload_run.py  recovery of the modulator from overload
# ==========================================================
"""Runs benches/overload.sp at the corner of $SIGNOFF_HEADER and prints the recovery."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from irondelta.record import EDGE, FULL_SCALE, PERIOD, at, measure, read_wave
from irondelta.spectrum import MeasurementError
from model import spice
from model.spice import environment
from model.records import recovery
from model.sweeps import AFTER, BURST

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "overload.sp")


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        spice.run(spice.body(DECK), folder, "overload", environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), minutes=120)
        wave = read_wave(os.path.join(folder, "overload_wave.txt"))
        edges = EDGE + np.arange(BURST + AFTER) * PERIOD
        x1 = at(wave, "v(xmod.x1p)", edges) - at(wave, "v(xmod.x1n)", edges)
        y = at(wave, "v(xmod.yp)", edges) - at(wave, "v(xmod.yn)", edges)
        periods = recovery(x1, y, BURST)
        tail = measure(wave, PERIOD, EDGE, BURST + AFTER - 257, 256, vdd, 3, 8, FULL_SCALE)
    except (MeasurementError, spice.SpiceError) as error:
        print(f"overload bench: {error}", file=sys.stderr)
        return 1
    print(f"recovery_periods = {periods}")
    print(f"tail_sndr_db = {tail['sndr_db']:.3f}")
    print(f"burst_x1_peak_v = {np.max(np.abs(x1[:BURST])):.4f}")
    print(f"tail_x1_peak_v = {np.max(np.abs(x1[-128:])):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
