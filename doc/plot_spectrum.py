# ==========================================================
# plot_spectrum.py  loop bench output spectrum to PNG
# ==========================================================
"""Writes the datasheet's spectrum plot from a loop bench waveform file.

Usage: plot_spectrum.py WAVE_FILE PNG_FILE
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from irondelta.record import LENGTH, PERIOD, measure_loop, read_wave
from irondelta.spectrum import MeasurementError


def main(wave_path, png_path):
    try:
        figures = measure_loop(read_wave(wave_path), float(os.environ.get("VDD", "1.2")))
    except MeasurementError as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1
    outputs = (2 * figures["codes"] - 3) / 3.0
    spectrum = np.fft.rfft(outputs)
    spectrum[1:] -= figures["boundary"]
    level = 20 * np.log10(np.abs(spectrum) / (LENGTH / 2) + 1e-12)
    frequency = np.arange(len(spectrum)) / (LENGTH * PERIOD) / 1e6

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(frequency[1:], level[1:], marker=".", linewidth=0.8)
    axes.axvline(10, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"transistor loop, 256 periods, SNDR {figures['sndr_db']:.1f} dB in 10 MHz")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"wrote {png_path}: SNDR {figures['sndr_db']:.2f} dB")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
