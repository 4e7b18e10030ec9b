"""Clock figures from the waveforms that the osc and startup benches write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

PERIOD_MIN = 0.60e-6  # a valid cycle of the function_corners row
PERIOD_MAX = 1.60e-6
SETTLED_CYCLES = 3


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Columns of an ngspice wrdata file, as arrays of floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(rows[-1]) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(rows[-1])} columns where the first row has {len(rows[0])}")
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    table = np.array(rows)
    if table.shape[1] < max(columns) + 1:
        raise MeasureError(f"{path}: {table.shape[1]} columns, column {max(columns)} wanted")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return [table[:, column] for column in columns]


def crossings(time, signal, level, rising):
    """Times where the signal crosses the level, by linear interpolation."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycles(time, clock, vdd, start=0.0):
    """Each whole cycle after start: (rise, next rise, high time, full swing)."""
    rises = crossings(time, clock, vdd / 2, True)
    falls = crossings(time, clock, vdd / 2, False)
    rises = rises[rises >= start]
    found = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges between rises at {begin:.4g} s and {end:.4g} s")
        inside = (time >= begin) & (time <= end)
        swing = clock[inside].max() >= 0.9 * vdd and clock[inside].min() <= 0.1 * vdd
        found.append((begin, end, fall[0] - begin, bool(swing)))
    return found


def settled(found):
    """Frequency and duty cycle over the last three cycles."""
    if len(found) < SETTLED_CYCLES:
        raise MeasureError(f"only {len(found)} whole cycles, {SETTLED_CYCLES} needed")
    last = found[-SETTLED_CYCLES:]
    span = last[-1][1] - last[0][0]
    period = span / SETTLED_CYCLES
    high = np.mean([cycle[2] for cycle in last])
    return 1 / period, high / period, (last[0][0], last[-1][1])


def mean_current(time, current, begin, end):
    """Mean supply current over [begin, end]; ngspice counts current into the source's + node."""
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError("no samples in the averaging window")
    return -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def valid_count(found, begin, end):
    return sum(1 for rise, fall_rise, _, swing in found
               if swing and begin <= rise and fall_rise <= end and PERIOD_MIN <= fall_rise - rise <= PERIOD_MAX)


def oscillation(path, vdd, start):
    time, clock, current = read_table(path, (0, 1, 3))
    found = cycles(time, clock, vdd, start)
    figures = {"valid_cycles": valid_count(found, start, time[-1])}
    frequency, duty, window = settled(found)
    figures["freq_mhz"] = frequency / 1e6
    figures["duty_pct"] = 100 * duty
    figures["idd_ua"] = 1e6 * mean_current(time, current, *window)
    return figures


def first_valid_edge(time, clock, vdd, enable_time):
    """EN rising to the rise that starts the first period within 1% of the settled one."""
    found = cycles(time, clock, vdd, enable_time)
    frequency, _, _ = settled(found)
    period = 1 / frequency
    for rise, next_rise, _, swing in found:
        if swing and abs((next_rise - rise) / period - 1) <= 0.01:
            return rise - enable_time, period
    raise MeasureError("no period within 1% of the settled one")


def shortest_pulse(time, clock, vdd, since=None):
    """The shortest high pulse that ends after since, and whether CLK ends low."""
    rises = crossings(time, clock, vdd / 2, True)
    falls = crossings(time, clock, vdd / 2, False)
    if clock[0] >= vdd / 2:
        rises = np.concatenate([[time[0]], rises])
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        fall = after[0] if len(after) else time[-1]
        if since is None or fall > since:
            widths.append(fall - rise)
    if not widths:
        raise MeasureError("no CLK high pulse ends after the enable falls")
    return min(widths), bool(clock[-1] < 0.1 * vdd)


def startup(run_path, drop_path, vdd, enable_time):
    time, clock = read_table(run_path, (0, 1))
    first, period = first_valid_edge(time, clock, vdd, enable_time)
    found = cycles(time, clock, vdd, enable_time)
    high = np.mean([cycle[2] for cycle in found[-SETTLED_CYCLES:]])
    time, clock, enable = read_table(drop_path, (0, 1, 3))
    drops = crossings(time, enable, vdd / 2, False)
    if len(drops) != 1:
        raise MeasureError(f"EN falls {len(drops)} times in the second run, once expected")
    width, ends_low = shortest_pulse(time, clock, vdd, drops[0])
    return {"first_edge_us": first * 1e6, "period_us": period * 1e6, "shortest_pulse_ns": width * 1e9,
            "shortest_pulse_ratio": width / high, "clk_ends_low": int(ends_low)}


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.clock")
    parser.add_argument("bench", choices=("osc", "startup"))
    parser.add_argument("--start", type=float, required=True, help="osc: window start; startup: EN rising, in s")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if arguments.bench == "osc":
            figures = oscillation(folder / "osc.dat", supply(), arguments.start)
        else:
            figures = startup(folder / "startup.dat", folder / "drop.dat", supply(), arguments.start)
    except MeasureError as error:
        print(f"measure.clock: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
