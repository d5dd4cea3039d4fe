# ==========================================================
# loop_run.py  transistor loop against its model
# ==========================================================
"""Loop bench: the whole modulator on transistors, then the model from block runs.

The blocks are simulated at the corner of $SIGNOFF_HEADER first. Their
input-referred noise density goes into the transient as seeded PWL
sources, and 32 model records of the same stimulus and length, which
differ only in initial state, give the mean that the transistor SNDR is
compared with. benches/loop.sp then runs at the same corner, and its
record gives the SNDR, the swings and the loop delay.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from irondelta.noise import pwl_sources
from irondelta.record import PERIOD, measure_loop, read_wave
from irondelta.spectrum import MeasurementError
from model import blocks, spice
from model.bench import short_records
from model.spice import environment
from model.loop import Parameters
from model.records import mean

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop.sp")

# noise sources, past the deck's 903 ns stop
NOISE_STEP = PERIOD / 2
NOISE_STOP = 910e-9
NOISE_SEED = 1


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        parameters = Parameters.from_blocks(blocks.measure(header, netlist, os.path.join(folder, "blocks")))
        model = mean(short_records(parameters))

        noise = pwl_sources(parameters.noise_in_psd, NOISE_STEP, NOISE_STOP, NOISE_SEED)
        log = spice.run(spice.body(DECK) + "\n" + noise, folder, "loop", header, netlist, minutes=35)
        power = spice.figures(log, ["power_mw", "vdd_power_mw"], "loop")
        figures = measure_loop(read_wave(os.path.join(folder, "loop_wave.txt")), vdd)
    except (MeasurementError, ValueError, spice.SpiceError, blocks.BlockError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1

    for name, value in power.items():
        print(f"{name} = {value:.4f}")
    for name in ("sndr_db", "sndr_bin0_db", "x1_peak_v", "y_peak_v", "y_cm_min_v", "y_cm_max_v", "loop_delay_t", "x1_read_t", "mean_output"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"model_sndr_db = {model:.4f}")
    print(f"model_gap_signed_db = {figures['sndr_db'] - model:.4f}")
    print(f"model_gap_db = {abs(figures['sndr_db'] - model):.4f}")
    print(f"model_delay_t = {parameters.loop_delay / parameters.period:.4f}")
    print(f"model_dac1_t = {(parameters.loop_delay + parameters.dac1_delay) / parameters.period:.4f}")
    print(f"noise_in_psd = {parameters.noise_in_psd:.4g}")
    print("code record: " + "".join(str(code) for code in figures["codes"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
