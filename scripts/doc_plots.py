#!/usr/bin/env python3
"""Datasheet plots from the model sweep table, the drift stack tables, and a signoff run's spec/values.csv and noise spectrum."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import noise  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
WHERE = re.compile(r"^(\w+) temp=(-?[\d.]+) vdd=([\d.]+)$")
SIZE = (5.5, 3.6)  # inches
DPI = 110


class PlotError(Exception):
    pass


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no values table {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise PlotError(f"{path} lacks the row, where and value columns")
        return list(reader)


def drift_points(values, row="drift"):
    """{(corner, vdd): [(temp, drift_pct)]} from the drift row."""
    points = {}
    for entry in values:
        if entry["row"] != row:
            continue
        found = WHERE.match(entry["where"])
        if not found:
            raise PlotError(f"cannot read where {entry['where']!r} of row {row}")
        corner, temp, vdd = found[1], float(found[2]), float(found[3])
        points.setdefault((corner, vdd), []).append((temp, float(entry["value"])))
    if not points:
        raise PlotError(f"the values table holds no {row} row")
    return {key: sorted(set(value)) for key, value in points.items()}


def drift_curves(axes, points):
    """One line a corner and supply, temperature on x."""
    for (corner, vdd), curve in sorted(points.items()):
        temps, drifts = zip(*curve)
        axes.plot(temps, drifts, "o-" if vdd < 1.8 else "s--", color=COLOURS.get(corner, "k"),
                  label=f"{corner}, {vdd:g} V")


def plot_drift(values, output):
    figure, axes = plt.subplots(figsize=SIZE)
    drift_curves(axes, drift_points(values))
    axes.axhspan(-4, 4, color="0.92", zorder=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("change from 27 C, 1.8 V (%)")
    axes.set_title("Drift after trim at 27 C and 1.8 V (every cell extracted)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def stack_points(path):
    """{(corner, vdd): [(temp, drift_pct)]} from a drift stack table."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no drift stack table {path}")
    points = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"corner", "temp", "vdd", "drift_pct"} <= set(reader.fieldnames or ()):
            raise PlotError(f"{path} lacks the corner, temp, vdd and drift_pct columns")
        for entry in reader:
            key = (entry["corner"], float(entry["vdd"]))
            points.setdefault(key, []).append((float(entry["temp"]), float(entry["drift_pct"])))
    if not points:
        raise PlotError(f"{path} holds no points")
    return {key: sorted(value) for key, value in points.items()}


def plot_stacks(stacks, output):
    """Side by side, the drift of the model's equation in each stage of the correction."""
    figure, panels = plt.subplots(1, len(stacks), figsize=(SIZE[0] * 1.6, SIZE[1]), sharey=True)
    for axes, (title, points) in zip(panels, stacks):
        drift_curves(axes, points)
        axes.axhspan(-1.5, 1.5, color="0.92", zorder=0)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("change from 27 C, 1.8 V (%)")
    panels[-1].legend(fontsize=6, ncol=2)
    figure.suptitle("Drift of the model's equation from its block fits", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no sweep table {path}")
    curves = {}
    with path.open(newline="") as handle:
        for entry in csv.DictReader(handle):
            curve = curves.setdefault(entry["corner"], {"code": [], "model": [], "transistors": []})
            curve["code"].append(int(entry["code"]))
            curve["model"].append(float(entry["model_freq_mhz"]))
            if entry["transistor_freq_mhz"]:
                curve["transistors"].append((int(entry["code"]), float(entry["transistor_freq_mhz"])))
    if set(curves) != set(CORNERS):
        raise PlotError(f"{path} holds corners {sorted(curves)}, not {list(CORNERS)}")
    return curves


def plot_codes(sweep, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = sweep[corner]
        axes.plot(curve["code"], curve["model"], "-", color=COLOURS[corner], label=f"{corner}, model")
        codes, frequencies = zip(*curve["transistors"])
        axes.plot(codes, frequencies, "o", color=COLOURS[corner], mfc="none", label=f"{corner}, transistors")
    axes.axhline(1.0, color="k", lw=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Frequency against code at 27 C and 1.8 V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def plot_noise(spectrum, output):
    frequency, density = noise.read_spectrum(spectrum)
    corner = noise.flicker_corner(frequency, density)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, density * 1e9, color="tab:blue")
    axes.axvline(corner, color="tab:red", ls="--", label=f"flicker corner {corner / 1e3:.1f} kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/sqrt(Hz))")
    axes.set_title("Comparator input noise at its trip point, tt (.noise)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/doc_plots.py")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    plots = parser.add_subparsers(dest="plots", required=True)
    codes = plots.add_parser("codes", help="frequency against code, from the model sweep table")
    codes.add_argument("--sweep", default=str(ROOT / "doc" / "model_sweep.csv"))
    run = plots.add_parser("signoff", help="drift and comparator noise, from a signoff run")
    run.add_argument("--values", required=True, help="spec/values.csv of the run")
    run.add_argument("--noise", required=True, help="comparator_noise.txt of the comparator_noise bench at tt")
    stack = plots.add_parser("stack", help="drift before and after the correction, from drift stack tables")
    stack.add_argument("stacks", nargs="+", metavar="TITLE=CSV")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        if arguments.plots == "codes":
            plot_codes(read_sweep(arguments.sweep), out / "frequency_code.png")
        elif arguments.plots == "stack":
            stacks = []
            for item in arguments.stacks:
                title, separator, path = item.partition("=")
                if not separator:
                    raise PlotError(f"{item!r} is not TITLE=CSV")
                stacks.append((title, stack_points(path)))
            plot_stacks(stacks, out / "drift_stack.png")
        else:
            plot_drift(read_values(arguments.values), out / "drift.png")
            plot_noise(arguments.noise, out / "comparator_noise.png")
    except (PlotError, noise.MeasureError, KeyError, ValueError) as error:
        print(f"doc_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
