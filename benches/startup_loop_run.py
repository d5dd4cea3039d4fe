# ==========================================================
# startup_loop_run.py  modulator record after a supply ramp
# ==========================================================
"""Runs benches/startup_loop.sp at the corner of $SIGNOFF_HEADER and reads the record.

The supply ramps from 0 V over 10 ns, and the 256-period record starts at
the first sampling edge 32 periods after the ramp's end.
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from irondelta.record import BAND_BINS, EDGE, FULL_SCALE, LENGTH, PERIOD, SETTLE, TONE_BIN, measure, read_wave
from irondelta.spectrum import MeasurementError
from model import spice
from model.spice import environment

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "startup_loop.sp")
RAMP = 10e-9
FIRST = math.ceil((RAMP - EDGE) / PERIOD) + SETTLE


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        spice.run(spice.body(DECK), folder, "startup_loop", environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), minutes=60)
        wave = read_wave(os.path.join(folder, "startup_loop_wave.txt"))
        figures = measure(wave, PERIOD, EDGE, FIRST, LENGTH, vdd, TONE_BIN, BAND_BINS, FULL_SCALE)
    except (MeasurementError, spice.SpiceError) as error:
        print(f"startup_loop bench: {error}", file=sys.stderr)
        return 1
    print(f"first_period = {FIRST}")
    for name in ("sndr_db", "tone_gain_db", "x1_peak_v", "y_peak_v", "loop_delay_t", "mean_output"):
        print(f"{name} = {figures[name]:.4f}")
    print("code record: " + "".join(str(code) for code in figures["codes"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
