# ==========================================================
# plot_records.py  model plots of the datasheet
# ==========================================================
"""Writes the model's spectrum and SNDR-against-level plots.

Usage: plot_records.py RECORDS_JSON MODEL_JSON OUT_FOLDER
"""
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.loop import PERIOD, RECORD, RECORD_TONE, record_tone, simulate
from model.sweeps import SETTLE, load


def level_plot(records, path):
    sweep = records["sweep"]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in (name for name in sweep if name != "levels_dbfs"):
        axes.plot(sweep["levels_dbfs"], sweep[corner], marker=".", label=corner)
    axes.axhline(46, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 10 MHz (dB)")
    axes.set_ylim(bottom=0)
    axes.set_title("model, 65,536 points, block figures of the corner")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def spectrum_plot(parameters, path):
    levels = simulate(parameters, record_tone(), SETTLE + RECORD).levels[SETTLE:]
    window = np.hanning(RECORD)
    spectrum = np.abs(np.fft.rfft(levels * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(spectrum)) / (RECORD * PERIOD) / 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(frequency[1:], 20 * np.log10(spectrum[1:] + 1e-12), linewidth=0.5)
    axes.axvline(10, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"model at tt, -6 dBFS in bin {RECORD_TONE}, 65,536 points, Hann window")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(records_path, model_path, folder):
    with open(records_path) as stream:
        records = json.load(stream)
    level_plot(records, os.path.join(folder, "model_sndr_level.png"))
    spectrum_plot(load(model_path), os.path.join(folder, "model_spectrum_tt.png"))
    print(f"wrote {folder}/model_sndr_level.png and {folder}/model_spectrum_tt.png")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
