# ==========================================================
# datasheet.py  results tables of the datasheet from a run
# ==========================================================
"""Writes doc/datasheet_tables.rst from what a sign-off run leaves.

Usage: datasheet.py RUN_NAME SIGNOFF_BUILD RECORDS_NAME RECORDS_JSON OUT_RST

SIGNOFF_BUILD is the build/signoff folder of a whole `signoff run` of
both configurations (iron_delta/spec/values.csv, qcore/spec/values.csv,
and the model bench's model.json at each corner). RECORDS_JSON is the
output of `make records`. RUN_NAME and RECORDS_NAME name the two runs in
the tables that come from them.
"""

import csv
import glob
import json
import os
import sys
import math
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model.spice import SpiceError, figures  # noqa: E402
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
K2_PER_GM_T_CT = 2 * 0.685 / 0.2


class DatasheetError(Exception):
    """A run that lacks what a table needs."""


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    rows = {}
    with open(os.path.join(ROOT, config), "rb") as stream:
        table = tomllib.load(stream)
    if "include" in table:
        rows |= rows_of(table["include"])
    for row in table.get("spec", []):
        rows[row["name"]] = row
    return rows


def values_of(path):
    """{row: [(where, value, netlist)]} from a values.csv."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    found = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable line {record}") from None
            found.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    if not found:
        raise DatasheetError(f"{path} holds no values")
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']}")
    if "max" in row:
        parts.append(f"<= {row['max']}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


# what each bench simulates
SOURCES = {"quantizer": "extracted core", "thresholds": "extracted core", "gmc": "schematic, extracted core on y",
           "loop": "extracted core in the loop", "model": "model", "ota": "schematic", "psr": "schematic, DAC1 at code 011",
           "dac1": "schematic", "startup": "schematic", "decimator": "Icarus", "flow": "routed layout"}


def source(config, row):
    bench = row["figure"].split(".")[0]
    if config == "qcore":
        return "extracted core"
    if bench not in SOURCES:
        raise DatasheetError(f"no source is known for bench {bench}")
    return SOURCES[bench] + (" against the model" if row["name"] == "model_agreement" else "")


def table(title, header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [title, "", rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule, ""])


def results(run, build):
    lines = []
    for config in ("iron_delta", "qcore"):
        rows = rows_of(f"signoff/{config}.toml")
        values = values_of(os.path.join(build, config, "spec", "values.csv"))
        for name, row in rows.items():
            found = values.get(name)
            if not found:
                lines.append((config, name, limit_text(row), "", "", "", "not measured", ""))
                continue
            numbers = [value for _, value, _ in found]
            typical = [value for where, value, _ in found if where.split()[0] == "tt"]
            judged = [value for value in numbers]
            worst = min(judged) if "min" in row else max(judged)
            met = ("min" not in row or worst >= row["min"]) and ("max" not in row or worst <= row["max"])
            state = ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")
            lines.append((config, name, limit_text(row), f"{min(numbers):.4g}", f"{typical[0]:.4g}" if typical else "",
                          f"{max(numbers):.4g}", state, source(config, row)))
    return table(f"The rows below come from the {run}. Minimum and maximum are taken over every corner and sample a row "
                 "is judged at, and typical is the tt figure (the first sample where a row has several).",
                 ("Configuration", "Row", "Limit", "Minimum", "Typical", "Maximum", "Status", "Source"), lines)


def models(run, build):
    paths = sorted(glob.glob(os.path.join(build, "iron_delta", "spec", "model", "*", "model.json")))
    stored = {}
    for path in paths:
        corner = os.path.basename(os.path.dirname(path))
        with open(path) as stream:
            stored[corner] = json.load(stream)
    if not stored:
        raise DatasheetError(f"no model.json under {build}/iron_delta/spec/model")
    lines = []
    for corner in [name for name in CORNERS if name in stored]:
        parameters, figures = stored[corner]["parameters"], stored[corner]["figures"]
        lines.append((corner, f"{2 * parameters['r_in'] * sum(parameters['dac1_units']):.3f}",
                      f"{parameters['gm'] * 1e6:.1f}", f"{parameters['c_t'] * 1e12:.3f}",
                      f"{parameters['ota_fu'] / 1e6:.0f}", f"{parameters['gm_delay'] * 1e9:.3f}",
                      f"{parameters['loop_delay'] / parameters['period']:.3f}",
                      f"{(parameters['loop_delay'] + parameters['dac1_delay']) / parameters['period']:.3f}",
                      f"{stored[corner]['nominal_sndr_db']:.1f}", f"{stored[corner]['sndr_db']:.1f}",
                      f"{stored[corner]['ideal_sndr_db']:.1f}"))
    return table(f"The model's block figures and records at each corner, from the model bench of the {run}. The full scale "
                 "is the differential peak-to-peak input whose current equals DAC1's full scale through R_in.",
                 ("Corner", "Full scale (Vpp)", "Gm (uS)", "C_T (pF)", "OTA f_u (MHz)", "Gm-C delay (ns)",
                  "d delay (T)", "DAC1 switches (T)", "SNDR, no mismatch (dB)", "SNDR, worst of 8 draws (dB)", "Ideal SNDR (dB)"), lines)


def records(run, path):
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}; run make records")
    with open(path) as stream:
        stored = json.load(stream)
    sweep = stored["sweep"]
    corners = [name for name in sweep if name != "levels_dbfs"]
    lines = [(f"{level:.0f}", *(f"{sweep[corner][k]:.1f}" for corner in corners)) for k, level in enumerate(sweep["levels_dbfs"])]
    text = table(f"Model SNDR against input level at tt and at the worst corner ({stored['worst_corner']}), "
                 f"65,536-point records, from {run}.", ("Level (dBFS)", *(f"SNDR {corner} (dB)" for corner in corners)), lines)
    lines = [(row["loop"], row["order"], row["levels"], f"{row['sqnr_db']:.1f}") for row in stored["departures"]]
    text += "\n" + table(f"Ideal loops at OSR 16 and -6 dBFS, 65,536 points with a Hann window, from {run}.",
                         ("Loop", "Order", "Levels", "SQNR (dB)"), lines)
    return text


def logged(build, bench, corner, names):
    """Figures a bench printed at a corner of the iron_delta run, from its log."""
    folder = os.path.join(build, "iron_delta", "spec", bench, corner)
    for log in ("run.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            with open(path) as stream:
                try:
                    return figures(stream.read(), names, f"{bench} at {corner}")
                except SpiceError as error:
                    raise DatasheetError(str(error)) from None
    raise DatasheetError(f"no log of bench {bench} in {folder}")


def per_corner(run, build):
    """Trim, stability and power tables, one line a corner."""
    trim, stability, power = [], [], []
    csv_values = values_of(os.path.join(build, "iron_delta", "spec", "values.csv"))
    for corner in CORNERS:
        gm = logged(build, "gmc", corner, ["gm_min_us", "gm_us", "gm_max_us", "gm_t_ct_000", "gm_t_ct_100", "gm_t_ct_111"])
        k2 = [K2_PER_GM_T_CT * gm[f"gm_t_ct_{code}"] for code in ("000", "100", "111")]
        trim.append((corner, f"{gm['gm_min_us']:.1f}", f"{gm['gm_us']:.1f}", f"{gm['gm_max_us']:.1f}",
                     *(f"{value:.3f}" for value in k2)))
        margins = []
        for row in ("ota_ugf", "ota_pm", "ota_cm_pm", "gm_cm_pm"):
            found = [value for where, value, _ in csv_values.get(row, []) if where == corner]
            if not found:
                raise DatasheetError(f"no {row} at {corner} in the run")
            margins.append(f"{found[0]:.1f}")
        stability.append((corner, *margins))
    for corner in ("tt",):
        ota = logged(build, "ota", corner, ["idd_ma"])
        gmc = logged(build, "gmc", corner, ["idd_ma"])
        core = logged(build, "quantizer", corner, ["idd_ma"])
        loop = logged(build, "loop", corner, ["power_mw", "vdd_power_mw"])
        vdd = 1.2
        blocks = {"OTA": ota["idd_ma"] * vdd, "Gm-C": gmc["idd_ma"] * vdd, "quantizer core": core["idd_ma"] * vdd}
        for name, value in blocks.items():
            power.append((name, f"{value:.2f}", "block bench, static"))
        power.append(("DAC1, bias and the rest of VDD", f"{loop['vdd_power_mw'] - sum(blocks.values()):.2f}", "loop bench less the above"))
        power.append(("references and IBIAS", f"{loop['power_mw'] - loop['vdd_power_mw']:.2f}", "loop bench"))
        power.append(("total", f"{loop['power_mw']:.2f}", "loop bench"))
    text = table(f"Gm of the Gm-C at trim codes 000, 100 and 111, and k2 = 2 Gm T V_X1 / (C_T V_QFS) with V_X1 = 0.685 V and "
                 f"V_QFS = 0.2 V, from the gmc bench of the {run} (design: k2 = 1 at code 100).",
                 ("Corner", "Gm 000 (uS)", "Gm 100 (uS)", "Gm 111 (uS)", "k2 000", "k2 100", "k2 111"), trim)
    text += "\n" + table(f"Unity-gain frequency and phase margins of every feedback loop at each corner, from the {run}.",
                          ("Corner", "OTA loop UGF (MHz)", "OTA PM (deg)", "OTA CM PM (deg)", "Gm-C CM PM (deg)"), stability)
    text += "\n" + table(f"Power at tt and 1.2 V by block, from the {run}.", ("Block", "Power (mW)", "Source"), power)
    return text


def startup(run, build):
    lines = []
    for corner in CORNERS:
        found = logged(build, "startup", corner, ["settle_fast_ns", "settle_100us_ns", "settle_bias_ramp_ns", "startup_error_pct"])
        lines.append((corner, f"{found['settle_fast_ns']:.0f}", f"{max(found['settle_100us_ns'], 0):.0f}",
                      f"{max(found['settle_bias_ramp_ns'], 0):.0f}", f"{found['startup_error_pct']:.2g}"))
    return table(f"DAC1's full-scale current after a supply ramp from 0 V, code 111, from the startup bench of the {run}. "
                 "Times are from the end of each ramp to the current's last exit from 0.5% of its operating point (0 where "
                 "it was inside before the ramp ended), and the error is the worst of the three ramps 2 us after each. The "
                 "table covers the 10 ns and 100 us ramps only; section 3 gives DAC1's start-up after a ramp of about 1 us.",
                 ("Corner", "10 ns ramp (ns)", "100 us ramp (ns)", "100 us ramp with IBIAS (ns)", "Error at 2 us (%)"), lines)


def noise(run, build):
    lines = []
    for corner in CORNERS:
        path = os.path.join(build, "iron_delta", "spec", "model", corner, "model.json")
        if not os.path.isfile(path):
            raise DatasheetError(f"no {path}")
        with open(path) as stream:
            stored = json.load(stream)["figures"]
        density = stored["noise_in_psd"]
        signal = 0.25 ** 2 / 2
        lines.append((corner, f"{density ** 0.5 * 1e9:.1f}", f"{(density * 10e6) ** 0.5 * 1e6:.0f}",
                      f"{10 * math.log10(signal / (density * 10e6)):.1f}", f"{stored['noise_q_rms'] * 1e3:.2f}"))
    return table(f"Thermal noise, an estimate from .noise runs of the first integrator with DAC1 and of a comparator's "
                 f"preamplifier in its tracking phase (the model bench of the {run}). The SNR is that of a -6 dBFS tone "
                 "against the integrator's noise in 10 MHz alone.",
                 ("Corner", "Input density (nV/rtHz, differential)", "Input rms in 10 MHz (uV)", "SNR from it (dB)",
                  "Preamplifier noise at y (mV rms)"), lines)


def main(run, build, records_run, records_path, out):
    try:
        text = "\n".join([results(run, build), models(run, build), per_corner(run, build), startup(run, build), noise(run, build),
                          records(records_run, records_path)])
    except (DatasheetError, KeyError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as stream:
        stream.write(".. Generated by doc/datasheet.py from a sign-off run; edit the script, not this file.\n\n" + text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 6:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
