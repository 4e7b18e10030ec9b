#!/usr/bin/env python3
"""The drift of the model's equation at one point split into its parts, and the table that gathers every point."""

import argparse
import csv
import os
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

CORNER_ORDER = ("tt", "slow_cold", "fast_hot")
PARTS = ("resistance_part_pct", "c_node_part_pct", "t_d_part_pct")
COLUMNS = ("corner", "temp", "vdd", "code", "drift_pct", *PARTS, "interaction_pct", "vref_change_pct",
           "t_d_ns", "t_d_trim_ns")
TABLE = "drift_stack.csv"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CORNER = re.compile(r"^# corner (\S+)$")


class StackError(Exception):
    pass


# EQUATION
# t_half = C_node * VREF / I(code) + t_d, with VREF / I(code) the effective
# resistance R_eff = R / k, so VREF itself cancels and moves no part.

def frequency(resistance, c_node, t_d):
    return 1 / (2 * (resistance * c_node + t_d))


def parts(trim, point):
    """Drift and its parts in %, each part with one parameter moved from trim to point and the rest held.

    trim and point are (R_eff, C_node, t_d). The interaction is what the sum of
    the parts leaves of the drift.
    """
    for values in (trim, point):
        if len(values) != 3 or not all(value > 0 for value in values[:2]) or values[2] < 0:
            raise StackError(f"parameters {values} are not a resistance, a capacitance and a delay")
    reference = frequency(*trim)
    drift = 100 * (frequency(*point) / reference - 1)
    moved = []
    for index in range(3):
        values = list(trim)
        values[index] = point[index]
        moved.append(100 * (frequency(*values) / reference - 1))
    return drift, moved, drift - sum(moved)


# ONE POINT

def point_figures(runner, temp, vdd):
    """Fits at 27 C and 1.8 V for the model's code, then at temp and vdd at that code."""
    import model_fit
    import trim_bench

    code, trim, _ = trim_bench.predicted_code(runner)
    fitter = model_fit.Fitter(runner)
    moved = model_fit.Fit(temp, vdd)
    fitter.dac(moved, [code])
    fitter.node(moved)
    fitter.delay(moved, code)
    trim_values = (trim.vref / trim.currents[code], trim.c_node, trim.delays[code])
    point_values = (moved.vref / moved.currents[code], moved.c_node, moved.delays[code])
    drift, moved_parts, interaction = parts(trim_values, point_values)
    figures = {"code": code, "drift_pct": drift, **dict(zip(PARTS, moved_parts)), "interaction_pct": interaction,
               "vref_change_pct": 100 * (moved.vref / trim.vref - 1), "t_d_ns": 1e9 * moved.delays[code],
               "t_d_trim_ns": 1e9 * trim.delays[code]}
    return figures


# GATHER

def read_point(path):
    """Corner, temperature, supply and figures of one point's command log."""
    path = Path(path)
    if not path.is_file():
        raise StackError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        figure, corner = FIGURE.match(line.strip()), CORNER.match(line.strip())
        if figure:
            found[figure[1]] = figure[2]
        elif corner:
            found["corner"] = corner[1]
    missing = [name for name in COLUMNS if name not in found]
    if missing:
        raise StackError(f"{path}: no {', '.join(missing)}")
    try:
        row = {name: found[name] if name == "corner" else float(found[name]) for name in COLUMNS}
    except ValueError as error:
        raise StackError(f"{path}: {error}") from None
    if row["corner"] not in CORNER_ORDER:
        raise StackError(f"{path}: corner {row['corner']!r} is not one of {CORNER_ORDER}")
    return row


def gather(logs, csv_path, rst_path, introduction):
    rows = sorted((read_point(log) for log in logs),
                  key=lambda row: (CORNER_ORDER.index(row["corner"]), row["temp"], row["vdd"]))
    if not rows:
        raise StackError("no points to gather")
    with open(csv_path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    header = ["Corner", "Temp (C)", "VDD (V)", "Code", "Drift (%)", "R_eff (%)", "C_node (%)", "t_d (%)",
              "Rest (%)", "t_d (ns)"]
    lines = ["Drift stack", "===========", "", textwrap.fill(introduction, 78), "", ".. list-table::",
             "   :header-rows: 1", ""]
    for row in ([header] + [[row["corner"], f"{row['temp']:g}", f"{row['vdd']:g}", f"{row['code']:g}",
                                            f"{row['drift_pct']:+.2f}", *(f"{row[part]:+.2f}" for part in PARTS),
                                            f"{row['interaction_pct']:+.3f}", f"{row['t_d_ns']:.2f}"]
                                           for row in rows]):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    Path(rst_path).write_text("\n".join(lines) + "\n")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/drift_stack.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("point", help="one point, as a command bench of signoff sim")
    gathering = commands.add_parser("gather", help="every point's command log into a table")
    gathering.add_argument("csv")
    gathering.add_argument("rst")
    gathering.add_argument("--introduction", required=True)
    gathering.add_argument("logs", nargs="+")
    arguments = parser.parse_args(argv)

    if arguments.command == "gather":
        try:
            gather(arguments.logs, arguments.csv, arguments.rst, arguments.introduction)
        except StackError as error:
            print(f"drift_stack: {error}", file=sys.stderr)
            return 1
        return 0

    import model_fit
    import model_run
    import spice_session
    import trim_bench
    from measure import clock
    try:
        corner = trim_bench.corner_from_environment()
        runner = trim_bench.Runner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        figures = point_figures(runner, corner["temp"], corner["vdd"])
    except (StackError, trim_bench.BenchError, model_fit.FitError, model_run.ModelError, spice_session.SpiceError,
            clock.MeasureError, KeyError) as error:
        print(f"drift_stack: {error}", file=sys.stderr)
        return 1
    print(f"# corner {corner['name']}")
    print(f"temp = {corner['temp']:g}")
    print(f"vdd = {corner['vdd']:g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
