# ==========================================================
# loop_post.py  SNDR and swings of the loop bench
# ==========================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from irondelta.record import measure_loop, read_wave
from irondelta.spectrum import MeasurementError


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        figures = measure_loop(read_wave(os.path.join(folder, "loop_wave.txt")), vdd)
    except MeasurementError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "sndr_bin0_db", "x1_peak_v", "y_peak_v", "y_cm_min_v", "y_cm_max_v", "loop_delay_t", "mean_output"):
        print(f"{name} = {figures[name]:.4f}")
    print("code record: " + "".join(str(code) for code in figures["codes"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
