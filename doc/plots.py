#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# plots.py  Datasheet plots from an Erdix sign-off run
# ------------------------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.figures import ACLR_BACKOFF_DB  # noqa: E402
from model.measure import ADJACENT_HZ, CHANNEL_HZ, aclr_sides, spectrum  # noqa: E402
from model.pa import COMPRESSION_DB, ModelRangeError, PaModel, dbm_to_watt  # noqa: E402
from model.signal import uplink_signal  # noqa: E402
from model.sweep import SweepError, read_sweep  # noqa: E402

# ------------------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------------------
CODES          = range(1, 17)
SPARAM_CODES   = (16, 8, 1)
MODEL_CODES    = (16, 8)
SPECTRUM_CODE  = 16
REFERENCE      = "tt"
BAND_GHZ       = (1.7, 2.1)
BAND_900_GHZ   = (0.8, 1.0)
S11_LIMIT_DB   = -8.0
K_LIMIT        = 1.0
WAKE_CORNERS   = ("tt", "ss_cold")
WAKE_ERROR_DB  = 0.2
WAKE_RISE_DB   = 0.5

# The command log prints its figures to three decimals.
AGREE_DB       = 0.002

VALUES_HEADER  = ["row", "where", "value", "unit", "netlist"]
SPARAM_COLUMNS = ("frequency", "s11db", "kr", "dd")
WAKE_COLUMNS   = ("time_ns", "icore_ma", "gain_db")
WAKE_FIGURES   = ("wake_gain_ns", "gain_final_db", "icore_ma")
STEP_LINE      = re.compile(r"^code\s+(\d+)\s+gain\s+(\S+)\s+dB\s*$")
FIGURE_LINE    = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
CELL_TITLE     = re.compile(r"^\* (\w+)(, extracted by Magic)?$", re.MULTILINE)

SIZE           = (6.4, 4.0)
DPI            = 110
COLOURS        = ["black", "tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple",
                  "tab:brown", "tab:gray"]
CODE_COLOURS   = {16: "tab:blue", 8: "tab:orange", 1: "tab:green"}
LIMIT_COLOUR   = "tab:red"


class PlotError(Exception):
    """An input of the run that the plots cannot use."""


def parse_arguments():
    parser = argparse.ArgumentParser(
        description="Draws the Erdix datasheet plots from a sign-off run folder.",
        epilog="example: python3 doc/plots.py build/signoff/erdix --run M1")
    parser.add_argument("folder", type=Path, help="run folder, e.g. build/signoff/erdix")
    parser.add_argument("--run", required=True, help="run name for the footers")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNGs")
    return parser.parse_args()


# ------------------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------------------
def read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read: {error}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not a finite number")
    return value


def run_corners(folder):
    """Plain corner names of values.csv in their order, without samples or --at points."""
    path = folder / "spec" / "values.csv"
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    if next(reader, None) != VALUES_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    corners = []
    for line, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path} line {line}: {len(fields)} fields, not 5")
        where = fields[1].strip()
        if where and " " not in where and where not in corners:
            corners.append(where)
    if REFERENCE not in corners:
        raise PlotError(f"{path}: no rows at {REFERENCE}")
    return corners


def bench_folder(folder, bench, corner):
    path = folder / "spec" / bench / corner
    if not path.is_dir():
        raise PlotError(f"{path}: no run folder of bench {bench} at {corner}")
    return path


def netlist_note(path):
    """Which cells were extracted, from the title comments of the bench's cells.spice."""
    cells = path / "cells.spice"
    text = read_text(cells)
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE))
    extracted, schematic = [], []
    for name, flag in CELL_TITLE.findall(text):
        if name in defined:
            (extracted if flag else schematic).append(name)
    if not extracted and not schematic:
        raise PlotError(f"{cells}: no cell titles")

    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} extracted")
    if schematic:
        parts.append(f"{', '.join(schematic)} schematic")
    return ", ".join(parts)


def read_steps(path):
    """Gain in dB of codes 1..16, from a steps bench's run.log."""
    log = path / "run.log"
    gains = {}
    for line in read_text(log).splitlines():
        match = STEP_LINE.match(line.strip())
        if match:
            code = int(match.group(1))
            if code in gains:
                raise PlotError(f"{log}: code {code} is printed twice")
            gains[code] = number(match.group(2), f"{log}, code {code}")
    missing = [code for code in CODES if code not in gains]
    if missing:
        raise PlotError(f"{log}: no gain of code {', '.join(map(str, missing))}")
    return np.array([gains[code] for code in CODES])


def read_columns(data, names):
    """Named columns of a wrdata file with a header line."""
    lines = [line for line in read_text(data).splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{data}: empty")
    header = lines[0].split()
    absent = [name for name in names if name not in header]
    if absent:
        raise PlotError(f"{data}: no column {', '.join(absent)} in the header")

    rows = []
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if len(fields) != len(header):
            raise PlotError(f"{data} line {line}: {len(fields)} columns, not {len(header)}")
        rows.append([number(field, f"{data} line {line}") for field in fields])
    if not rows:
        raise PlotError(f"{data}: a header and no rows")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def read_sparam(path, code, band=BAND_GHZ):
    """Columns frequency, s11db, kr and dd of one code's wrdata file, by header name."""
    data = path / f"sparam_code{code}"
    columns = read_columns(data, SPARAM_COLUMNS)

    frequency = columns["frequency"] / 1e9
    if len(frequency) < 2 or frequency[0] > band[0] or frequency[-1] < band[1]:
        raise PlotError(f"{data}: the frequencies do not cover {band[0]}-{band[1]} GHz")
    columns["frequency"] = frequency
    return columns


def read_figures(path, name="command.log"):
    """Figures printed as name = value in a bench's log: command.log, or a deck's run.log."""
    log = path / name
    figures = {}
    for line in read_text(log).splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), f"{log}, {match.group(1)}")
    return figures


def expect(figures, name, value, where):
    if name not in figures:
        raise PlotError(f"{where}: no {name} printed")
    if abs(figures[name] - value) > AGREE_DB:
        raise PlotError(f"{where}: {name} = {figures[name]:.3f} printed, {value:.3f} "
                        f"recomputed, so the plot would not show what the run measured")


def read_wake(path):
    """Core current and tone gain every 5 ns after release, and the figures of run.log."""
    data = path / "wake_gain_curve"
    columns = read_columns(data, WAKE_COLUMNS)
    figures = read_figures(path, "run.log")
    absent = [name for name in WAKE_FIGURES if name not in figures]
    if absent:
        raise PlotError(f"{path / 'run.log'}: no {', '.join(absent)} printed")

    # A wake time left at its failing preset lies past the end of the curve.
    time = columns["time_ns"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise PlotError(f"{data}: the times do not rise")
    if not time[0] < 0 < figures["wake_gain_ns"] < time[-1]:
        raise PlotError(f"{data}: the wake time {figures['wake_gain_ns']:g} ns lies outside "
                        f"{time[0]:g}-{time[-1]:g} ns")
    return columns, figures


# ------------------------------------------------------------------------------------------
# Model at tt
# ------------------------------------------------------------------------------------------
def model_of(sweep, code):
    try:
        return PaModel.from_sweep(sweep.codes[code])
    except ValueError as error:
        raise PlotError(f"{sweep.path}: no fit to the points of code {code}: "
                        f"{error}") from None


def compression_input(code_sweep, op1db):
    # compression_point interpolates input and output along one segment, so the gain there
    # is exactly the AC gain less 1 dB.
    return op1db - (code_sweep.gain_db - COMPRESSION_DB)


def read_model(path):
    sweep = read_sweep(path / "sweep.csv")
    if sweep.corner != REFERENCE:
        raise PlotError(f"{sweep.path}: rows of corner {sweep.corner}, not {REFERENCE}")
    models = {code: model_of(sweep, code) for code in MODEL_CODES}
    op1db = {code: sweep.codes[code].op1db_dbm() for code in MODEL_CODES}
    if op1db[SPECTRUM_CODE] is None:
        raise PlotError(f"{sweep.path}: code {SPECTRUM_CODE} never reaches "
                        f"1 dB compression")
    return sweep, models, op1db


def aclr_spectra(model, op1db, figures, where):
    """Spectra behind the ACLR1 figure, drive and output taken as the model bench does."""
    expect(figures, "op1db_dbm", op1db, where)
    signal = uplink_signal()
    target = op1db - ACLR_BACKOFF_DB
    try:
        level = model.drive_for_output(signal.samples, target)
    except ModelRangeError as error:
        raise PlotError(f"{where}: {error}") from None
    output = model.apply(signal.samples * np.sqrt(dbm_to_watt(level)))
    distorted = spectrum(output, signal.sample_rate)
    sides = aclr_sides(*distorted)
    expect(figures, "aclr1_dbc", max(sides), where)

    # Undistorted signal at the same average output
    clean = signal.samples * np.sqrt(np.mean(np.abs(output) ** 2))
    return target, distorted, spectrum(clean, signal.sample_rate), sides


# ------------------------------------------------------------------------------------------
# Figure helpers
# ------------------------------------------------------------------------------------------
def footer(figure, run, source):
    figure.text(0.01, 0.01, f"doc/plots.py, run {run}, {source}", fontsize=6.5,
                color="dimgray", ha="left", va="bottom")


def save(figure, run, source, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, run, source)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots.py: wrote {path} ({path.stat().st_size} bytes)")


def decibel_milliwatt(psd):
    # A PSD bin of exactly zero would break the line, so it is floored far below the rest.
    return 10 * np.log10(np.maximum(psd, np.max(psd) * 1e-20)) + 30


# ------------------------------------------------------------------------------------------
# Gain against code
# ------------------------------------------------------------------------------------------
def draw_gain_codes(axes, gains, corners, frequency, legend_size):
    codes = np.array(CODES)
    for index, corner in enumerate(corners):
        axes.plot(codes, gains[corner], marker="o", markersize=3,
                  linewidth=1.6 if corner == REFERENCE else 1.0,
                  color=COLOURS[index % len(COLOURS)], label=corner)
    ideal = gains[REFERENCE][-1] + 20 * np.log10(codes / 16)
    axes.plot(codes, ideal, "k--", linewidth=0.9, label="20log10(N/16), tt code 16")

    axes.set_xlabel("Code N (segments on)")
    axes.set_ylabel(f"Power gain at {frequency} (dB)")
    axes.set_xticks(codes)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=legend_size, loc="lower right", ncol=1 if legend_size > 7 else 2)


def plot_gain_codes(gains, corners, source, run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    draw_gain_codes(axes, gains, corners, "1.9 GHz", 7.5)
    save(figure, run, f"1.9 GHz board, {source}", out / "gain_codes.png")


# ------------------------------------------------------------------------------------------
# S11 and Rollett K
# ------------------------------------------------------------------------------------------
def draw_sparam(top, bottom, data, band, legend_size):
    for axes in (top, bottom):
        axes.axvspan(*band, color="tab:green", alpha=0.12, linewidth=0)
        axes.grid(True, linewidth=0.4)

    for code in SPARAM_CODES:
        columns = data[code]
        colour = CODE_COLOURS[code]
        top.plot(columns["frequency"], columns["s11db"], color=colour, linewidth=1.1,
                 label=f"code {code}")
        bottom.plot(columns["frequency"], columns["kr"], color=colour, linewidth=1.1,
                    label=f"code {code}")

    top.hlines(S11_LIMIT_DB, *band, colors=LIMIT_COLOUR, linewidth=1.6,
               label=f"limit {S11_LIMIT_DB:g} dB, {band[0]}-{band[1]} GHz")
    top.set_ylabel("S11 (dB)")
    top.legend(fontsize=legend_size, loc="lower right")

    # K spans five decades. A K at or below zero needs a symmetric-log axis, whose linear
    # part near zero otherwise prints a stray 0 under 10^0, so a positive K gets a log axis.
    bottom.axhline(K_LIMIT, color=LIMIT_COLOUR, linewidth=1.2, label="K = 1")
    lowest = min(float(np.min(data[code]["kr"])) for code in SPARAM_CODES)
    highest = max(float(np.max(data[code]["kr"])) for code in SPARAM_CODES)
    if lowest > 0:
        bottom.set_yscale("log")
        bottom.set_ylim(min(0.5, lowest / 2), 2 * highest)
    else:
        bottom.set_yscale("symlog", linthresh=1.0, linscale=0.5)
        bottom.set_ylim(2 * lowest, 2 * highest)
    bottom.set_ylabel("Rollett K")
    bottom.set_xlabel("Frequency (GHz)")
    span = data[SPARAM_CODES[0]]["frequency"]
    for axes in (top, bottom):
        axes.set_xlim(span[0], span[-1])
    bottom.legend(fontsize=legend_size, loc="upper right")


def plot_sparam(data, source, run, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    draw_sparam(top, bottom, data, BAND_GHZ, 7.5)
    save(figure, run, f"tt, 1.9 GHz board, {source}", out / "sparam.png")


# ------------------------------------------------------------------------------------------
# 900 MHz board: gain per code, S11 and K
# ------------------------------------------------------------------------------------------
def plot_band_900(gains, corners, data, sources, run, out):
    figure, (first, top, bottom) = plt.subplots(3, 1, figsize=(6.4, 7.6),
                                                height_ratios=(1.1, 1, 1))
    draw_gain_codes(first, gains, corners, "0.9 GHz", 7)
    draw_sparam(top, bottom, data, BAND_900_GHZ, 7)
    top.set_ylabel("S11, tt (dB)")
    bottom.set_ylabel("Rollett K, tt")
    source = sources[0] if len(set(sources)) == 1 else "; ".join(sources)
    save(figure, run, f"900 MHz board, {source}", out / "band_900.png")


# ------------------------------------------------------------------------------------------
# AM/AM and AM/PM
# ------------------------------------------------------------------------------------------
def plot_am_am_pm(sweep, models, op1db, source, run, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)

    for code in MODEL_CODES:
        model = models[code]
        points = sweep.codes[code]
        colour = CODE_COLOURS[code]
        phase = np.unwrap(points.phase_deg, period=360.0)
        phase = phase - phase[0]
        grid = np.linspace(model.bottom_dbm, model.top_dbm, 400)

        top.plot(points.pin_dbm, points.pout_dbm - points.pin_dbm, "o", markersize=3.5,
                 color=colour, label=f"code {code}, sweep")
        top.plot(grid, model.gain_db(grid), color=colour, linewidth=1.0,
                 label=f"code {code}, model")
        bottom.plot(points.pin_dbm, phase, "o", markersize=3.5, color=colour)
        bottom.plot(grid, model.phase_deg(grid), color=colour, linewidth=1.0)

        # 1 dB compression point
        if op1db[code] is not None:
            pin = compression_input(points, op1db[code])
            top.plot(pin, op1db[code] - pin, "v", markersize=7, color=colour,
                     markerfacecolor="none")
            top.annotate(f"OP1dB {op1db[code]:.1f} dBm", (pin, op1db[code] - pin),
                         xytext=(4, 6), textcoords="offset points", fontsize=7,
                         color=colour)
            bottom.plot(pin, model.phase_deg(pin), "v", markersize=7, color=colour,
                        markerfacecolor="none")

    # Held-out points, phase against their own code's lowest level
    held = [point for point in (sweep.holdout, sweep.op1db_holdout) if point is not None]
    for index, point in enumerate(held):
        first = sweep.codes[point.code].phase_deg[0]
        point_phase = (point.phase_deg - first + 180.0) % 360.0 - 180.0
        label = f"held out, code {point.code}" if index == 0 else None
        top.plot(point.pin_dbm, point.pout_dbm - point.pin_dbm, "s", markersize=7,
                 markerfacecolor="none", color="black", label=label)
        bottom.plot(point.pin_dbm, point_phase, "s", markersize=7, markerfacecolor="none",
                    color="black")

    top.set_ylabel("AM/AM: gain (dB)")
    top.grid(True, linewidth=0.4)
    top.legend(fontsize=7, loc="lower left", ncol=2)
    bottom.set_ylabel("AM/PM: phase (deg)")
    bottom.set_xlabel("Input power (dBm)")
    bottom.grid(True, linewidth=0.4)
    save(figure, run, f"model on the {sweep.corner} sweep ({source})", out / "am_am_pm.png")


# ------------------------------------------------------------------------------------------
# Output spectrum at the ACLR1 point
# ------------------------------------------------------------------------------------------
def plot_spectrum(spectra, op1db, corner, source, run, out):
    target, (frequency, psd), (clean_frequency, clean_psd), (lower, upper) = spectra
    output_dbm = decibel_milliwatt(psd)
    clean_dbm = decibel_milliwatt(clean_psd)

    figure, axes = plt.subplots(figsize=SIZE)
    for centre, name in ((-ADJACENT_HZ, f"ACLR1\n{lower:.1f} dBc"), (0.0, "main\nchannel"),
                         (ADJACENT_HZ, f"ACLR1\n{upper:.1f} dBc")):
        low, high = (centre - CHANNEL_HZ / 2) / 1e3, (centre + CHANNEL_HZ / 2) / 1e3
        axes.axvspan(low, high, color="tab:green" if centre == 0 else "tab:orange",
                     alpha=0.12, linewidth=0)
        axes.text(centre / 1e3, 0.97, name, transform=axes.get_xaxis_transform(),
                  ha="center", va="top", fontsize=7.5)

    axes.plot(clean_frequency / 1e3, clean_dbm, color="tab:gray", linewidth=0.9,
              label="test signal, undistorted")
    axes.plot(frequency / 1e3, output_dbm, color=CODE_COLOURS[SPECTRUM_CODE], linewidth=1.0,
              label=f"code {SPECTRUM_CODE} output, {target:.2f} dBm\n"
                    f"(OP1dB {op1db:.2f} dBm less {ACLR_BACKOFF_DB:g} dB)")

    axes.set_xlabel("Offset from the carrier (kHz)")
    axes.set_ylabel("PSD (dBm/Hz)")
    axes.set_xlim(frequency[0] / 1e3, frequency[-1] / 1e3)
    axes.set_ylim(min(np.min(clean_dbm), np.min(output_dbm)) - 5, np.max(output_dbm) + 18)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, run, f"model on the {corner} sweep ({source})", out / "spectrum.png")


# ------------------------------------------------------------------------------------------
# Wake-up from power-down
# ------------------------------------------------------------------------------------------
def plot_wake_up(wake, corners, source, run, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for axes in (top, bottom):
        axes.axvline(0.0, color="dimgray", linewidth=0.8)
        axes.grid(True, linewidth=0.4)

    # Gain is drawn against each corner's own .ac gain, so the small errors near the end show.
    bottom.axhspan(-WAKE_ERROR_DB, WAKE_ERROR_DB, color="tab:green", alpha=0.12, linewidth=0,
                   label=f"\u00b1{WAKE_ERROR_DB:g} dB, error at the wake time")
    bottom.axhline(WAKE_RISE_DB, color=LIMIT_COLOUR, linewidth=1.2,
                   label=f"+{WAKE_RISE_DB:g} dB, highest rise")
    # Each corner keeps its colour of the gain plot.
    for corner in WAKE_CORNERS:
        columns, figures = wake[corner]
        colour = COLOURS[corners.index(corner) % len(COLOURS)]
        time = columns["time_ns"]
        error = columns["gain_db"] - figures["gain_final_db"]
        wake_ns = figures["wake_gain_ns"]
        top.plot(time, columns["icore_ma"], color=colour, linewidth=1.1,
                 label=f"{corner}, {figures['icore_ma']:.2f} mA by .op")
        bottom.plot(time, error, color=colour, linewidth=1.1,
                    label=f"{corner}, final {figures['gain_final_db']:.2f} dB by .ac")
        for axes in (top, bottom):
            axes.axvline(wake_ns, color=colour, linewidth=0.9, linestyle="--")
        bottom.plot(wake_ns, np.interp(wake_ns, time, error), "o", markersize=5,
                    markerfacecolor="none", color=colour)
        top.annotate(f"wake {wake_ns:.0f} ns", (wake_ns, 0.05), xytext=(3, 0),
                     textcoords="offset points", xycoords=("data", "axes fraction"),
                     fontsize=7, color=colour, rotation=90, va="bottom")

    top.set_ylabel("Core current (mA)")
    top.legend(fontsize=7, loc="center right")
    bottom.set_ylabel("Tone gain less final (dB)")
    bottom.set_ylim(-1.0, 1.0)
    bottom.set_xlabel("Time after pd falls through vdd/2 (ns)")
    start = max(wake[corner][0]["time_ns"][0] for corner in WAKE_CORNERS)
    end = min(wake[corner][0]["time_ns"][-1] for corner in WAKE_CORNERS)
    bottom.set_xlim(start, end)
    bottom.legend(fontsize=7, loc="lower right")
    save(figure, run, f"-30 dBm tone at 1.9 GHz, code 16, {source}", out / "wake_up.png")


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------
def main():
    arguments = parse_arguments()
    folder, run, out = arguments.folder, arguments.run, arguments.out

    # Every input is read and checked before the first PNG is written, so a failed run
    # never leaves a mix of old and new plots in the documents.
    try:
        if not folder.is_dir():
            raise PlotError(f"{folder}: no run folder")
        if not out.is_dir():
            raise PlotError(f"{out}: no output folder")

        corners = run_corners(folder)
        gains = {corner: read_steps(bench_folder(folder, "steps", corner))
                 for corner in corners}
        steps_source = netlist_note(bench_folder(folder, "steps", REFERENCE))

        sparam_path = bench_folder(folder, "sparam", REFERENCE)
        sparam = {code: read_sparam(sparam_path, code) for code in SPARAM_CODES}
        sparam_source = netlist_note(sparam_path)

        gains_900 = {corner: read_steps(bench_folder(folder, "steps_900", corner))
                     for corner in corners}
        sparam_900_path = bench_folder(folder, "sparam_900", REFERENCE)
        sparam_900 = {code: read_sparam(sparam_900_path, code, BAND_900_GHZ)
                      for code in SPARAM_CODES}
        sources_900 = [netlist_note(bench_folder(folder, "steps_900", REFERENCE)),
                       netlist_note(sparam_900_path)]

        model_path = bench_folder(folder, "model", REFERENCE)
        sweep, models, op1db = read_model(model_path)
        model_source = netlist_note(model_path)
        spectra = aclr_spectra(models[SPECTRUM_CODE], op1db[SPECTRUM_CODE],
                               read_figures(model_path), model_path / "command.log")

        absent = [corner for corner in WAKE_CORNERS if corner not in corners]
        if absent:
            raise PlotError(f"{folder}: no rows at {', '.join(absent)}")
        wake = {corner: read_wake(bench_folder(folder, "wake_gain", corner))
                for corner in WAKE_CORNERS}
        wake_source = netlist_note(bench_folder(folder, "wake_gain", REFERENCE))
    except (PlotError, SweepError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 2

    plot_gain_codes(gains, corners, steps_source, run, out)
    plot_sparam(sparam, sparam_source, run, out)
    plot_band_900(gains_900, corners, sparam_900, sources_900, run, out)
    plot_am_am_pm(sweep, models, op1db, model_source, run, out)
    plot_spectrum(spectra, op1db[SPECTRUM_CODE], sweep.corner, model_source, run, out)
    plot_wake_up(wake, corners, wake_source, run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
