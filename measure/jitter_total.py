import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from spicelib import RawRead

from measure.noise import MeasureError, read_spectrum
from scripts.size_timing_resistor import netlist_network

JITTER_BAND = (10.0, 10e6)
WANDER_BAND = (10.0, 10e3)
BOLTZMANN = 1.380649e-23
POINTS_PER_DECADE = 100_000

# Cells of the charge path, by instance. The extracted cells name their
# devices afresh, so sources are grouped by cell, and the timing resistor is
# told from the rest of fc_iref by its kind, the only resistors there.
CELLS = (
    ("ota", "xota.", "fc_ota"),
    ("iref_other", "xiref.", "fc_iref"),
    ("mirror", "xtrim.", "fc_trim"),
    ("ladder", "xladder_bias.", "fc_ladder"),
    ("switches", "xswitches.", "fc_switches"),
)
CHARGE_PATH = ("ota", "timing_resistor", "iref_other", "mirror", "ladder", "switches")
OP_VECTORS = ("iout_a", "vref_volts", "fb_volts", "split_volts", "middle_volts", "chain_a", "ramp_s", "period_s")
FC_IREF = Path(__file__).resolve().parent.parent / "spice" / "fc_iref.spice"


# FILES

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text()


def read_raw(path):
    """Real vectors of an ngspice raw file, ASCII or binary, by name, read with spicelib."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        # every trace in one pass; read one at a time, spicelib rescans the file for each
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        vectors = {}
        for name in names:
            values = np.asarray(raw.get_wave(name))
            if np.iscomplexobj(values):
                raise MeasureError(f"{path}: complex data")
            values = values.astype(float)
            # spicelib wraps a vector's name in v() or i() by its type
            key = name[2:-1] if name.startswith(("v(", "i(")) and name.endswith(")") else name
            vectors[key] = values.copy()
    except MeasureError:
        raise
    except Exception as error:  # spicelib raises several kinds on a damaged file
        raise MeasureError(f"{path}: unreadable raw file ({error})") from None
    if not vectors or len({len(values) for values in vectors.values()}) != 1 or not len(next(iter(vectors.values()))):
        raise MeasureError(f"{path}: unreadable raw file")
    return vectors


def parallel_to_series(netlist=FC_IREF):
    """Resistance of the parallel res_generic_po branch over the series one, from the schematic's segments.

    Both are res_generic_po of one width, so their ratio is that of their
    numbers of squares at every corner and temperature. The heads, a fraction
    of a percent of a segment, are left out of both.
    """
    network = netlist_network(Path(netlist).read_text())
    if network.parallel_generic is None:
        raise MeasureError(f"{netlist}: fc_iref has no parallel res_generic_po branch")
    squares = [piece.segments * piece.segment_length / piece.width
               for piece in (network.parallel_generic, network.series_generic)]
    return squares[0] / squares[1]


def read_operating_point(path, netlist=FC_IREF):
    """The bench's operating point, with the timing resistor's split worked out from its labelled nets.

    The current of the whole chain comes in through PG. The series segments
    give the sheet at this corner, the parallel generic branch follows from
    them, and what it leaves of the chain current runs in the res_xhigh_po pair.
    """
    vectors = read_raw(path)
    missing = [name for name in OP_VECTORS if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    values = {name: float(vectors[name][0]) for name in OP_VECTORS}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise MeasureError(f"{path}: operating point values not all positive")
    fb, split, chain = values["fb_volts"], values["split_volts"], values["chain_a"]
    if not split < fb:
        raise MeasureError(f"{path}: the split node is not below FB")
    if abs(values["middle_volts"] / split - 0.5) > 0.02:
        raise MeasureError(f"{path}: rx1 at {values['middle_volts'] / split:.3f} of the split node, not midway")
    series = (fb - split) / chain
    xhigh_current = chain - split / (series * parallel_to_series(netlist))
    if not 0 < xhigh_current < chain:
        raise MeasureError(f"{path}: the res_xhigh_po pair carries {xhigh_current:.3g} A of {chain:.3g} A")
    values["timing_r_ohm"] = fb / chain
    values["xhigh_body_ohm"] = split * xhigh_current / chain**2
    return values


# SOURCES

def device_densities(vectors):
    """Each device's output density, keyed by its kind letter and its path in the netlist.

    ngspice lists a device's total and then its parts, named as the total
    with a suffix (.id, .1overf, _thermal), so a name whose stem is itself a
    vector is a part.
    """
    names = set(vectors)
    devices = {}
    for name in vectors:
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum":
            continue
        if name.rsplit(".", 1)[0] in names or name.rsplit("_", 1)[0] in names:
            continue
        path = name[len("onoise."):]
        kind = path[0]
        if path[1:2] == ".":
            path = path[2:]
        devices[(kind, path)] = vectors[name]
    return devices


def group_of(kind, path):
    if kind == "r" and path.startswith("xiref."):
        return "timing_resistor"
    for group, prefix, _ in CELLS:
        if path.startswith(prefix):
            return group
    return "fixture"


def group_powers(devices, length):
    powers = {group: np.zeros(length) for group in CHARGE_PATH + ("fixture",)}
    for (kind, path), density in devices.items():
        powers[group_of(kind, path)] += density**2
    return powers


def shorted_resistors(netlist_text):
    """Paths of the resistors in the charge path's cells whose two ends are one net.

    A drawn cell keeps dummy segments with both ends on one net. Their noise
    current circulates in the short and reaches no node, so they read silent.
    """
    shorted = set()
    for _, prefix, cell in CELLS:
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
        if not found:
            raise MeasureError(f"the cells netlist has no {cell}")
        for name, first, second in re.findall(r"(?im)^(x\S+)\s+(\S+)\s+(\S+)\s.*__res_\w+", found[0]):
            if first.lower() == second.lower():
                shorted.add(f"{prefix}{name.lower()}.")
    return shorted


def silent_resistors(devices, shorted=frozenset()):
    return [path for (kind, path), density in devices.items()
            if kind == "r" and group_of(kind, path) in CHARGE_PATH and np.max(density) <= 0
            and not path.startswith(tuple(shorted))]


# INTEGRALS

def fine_grid(frequency, power, band):
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise MeasureError(f"spectrum does not cover {band[0]:g} to {band[1]:g} Hz")
    decades = np.log10(band[1] / band[0])
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), int(decades * POINTS_PER_DECADE) + 1)
    floor = np.finfo(float).tiny
    logs = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, floor)))
    return grid, np.exp(logs)


def band_power(frequency, power, band):
    """Integral of a power density over the band, power-law between points."""
    grid, fine = fine_grid(frequency, power, band)
    return float(np.trapezoid(fine, grid))


def ramp_window(frequency, ramp, half_period):
    """|W(f)|^2 of the charge taken over both ramps of one period.

    The two ramps are drawn from the same mirror, one half period apart, so
    they are taken as correlated: the windows are added before squaring. That
    gives twice one ramp for white noise and four times for noise far below
    1/ramp, which two independent ramps would understate by half.
    """
    one_ramp = (np.sin(np.pi * frequency * ramp) / (np.pi * frequency)) ** 2
    return one_ramp * 4 * np.cos(np.pi * frequency * half_period) ** 2


def charge_variance(frequency, power, ramp, half_period, band=JITTER_BAND):
    """Variance of the charge error over one period (C^2) from a current density (A^2/Hz)."""
    grid, fine = fine_grid(frequency, power, band)
    return float(np.trapezoid(fine * ramp_window(grid, ramp, half_period), grid))


def current_jitter_pct(frequency, power, current, ramp, period, band=JITTER_BAND):
    charge = np.sqrt(charge_variance(frequency, power, ramp, period / 2, band))
    return 100 * charge / current / period


def comparator_jitter_pct(frequency, power, vref, ramp, period, band=JITTER_BAND):
    """As the jitter bench: rms input noise over the slope, two independent crossings."""
    slope = vref / ramp
    return 100 * np.sqrt(2 * band_power(frequency, power, band)) / slope / period


def wander_ppm(frequency, power, level, band=WANDER_BAND):
    return 1e6 * np.sqrt(band_power(frequency, power, band)) / level


# FIGURES

def measure(noise_vectors, op, comparator, temperature, shorted=frozenset()):
    frequency = noise_vectors.get("frequency")
    if frequency is None or "onoise_spectrum" not in noise_vectors or "inoise_spectrum" not in noise_vectors:
        raise MeasureError("charge noise file lacks frequency, onoise_spectrum or inoise_spectrum")
    total = noise_vectors["onoise_spectrum"] ** 2
    if not np.all(np.isfinite(total)) or np.any(total <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("charge noise spectrum not positive or frequencies not rising")
    devices = device_densities(noise_vectors)
    powers = group_powers(devices, len(frequency))
    if not np.allclose(sum(powers.values()), total, rtol=1e-3):
        raise MeasureError("device densities do not add up to the output density")
    silent = silent_resistors(devices, shorted)
    if silent:
        raise MeasureError(f"resistors without noise: {', '.join(silent)}")

    # TIMING RESISTOR BODY
    # ngspice runs the res_xhigh_po body as a behavioural source, which makes
    # no noise. Its 4kT/R is added here: a noise voltage in series with the
    # chain reaches IOUT as a current across the whole chain (Iprobe), whose
    # gain is the ratio of output to input-referred density.
    kelvin = temperature + 273.15
    gain = (noise_vectors["onoise_spectrum"] / noise_vectors["inoise_spectrum"]) ** 2
    across_chain = 4 * BOLTZMANN * kelvin / op["timing_r_ohm"] ** 2 * gain
    powers["xhigh_body"] = across_chain * op["xhigh_body_ohm"]
    expected = across_chain * (op["timing_r_ohm"] - op["xhigh_body_ohm"])
    resistor_ratio = float(np.median(powers["timing_resistor"] / expected))
    if not 0.9 < resistor_ratio < 1.1:
        raise MeasureError(f"timing resistor noise {resistor_ratio:.3g} of 4kT/R")
    xhigh_simulated = np.zeros(len(frequency))
    for (kind, path), density in devices.items():
        # the kit's res_xhigh_po subcircuit names its two heads rend1 and rend2
        if group_of(kind, path) == "timing_resistor" and path.endswith((".rend1", ".rend2")):
            xhigh_simulated += density**2
    total = total + powers["xhigh_body"]

    current, ramp, period = op["iout_a"], op["ramp_s"], op["period_s"]
    comparator_frequency, comparator_density = comparator
    figures = {}
    at_10hz = np.argmin(abs(frequency - 10))
    at_100khz = np.argmin(abs(frequency - 1e5))
    figures["current_10hz_pa"] = 1e12 * np.sqrt(total[at_10hz])
    figures["current_100khz_pa"] = 1e12 * np.sqrt(total[at_100khz])
    for group in CHARGE_PATH + ("xhigh_body",):
        figures[f"{group}_100khz_pa"] = 1e12 * np.sqrt(powers[group][at_100khz])
        figures[f"{group}_jitter_pct"] = current_jitter_pct(frequency, powers[group], current, ramp, period)
    figures["resistor_noise_ratio"] = resistor_ratio
    figures["timing_r_kohm"] = op["timing_r_ohm"] * 1e-3
    figures["xhigh_body_kohm"] = op["xhigh_body_ohm"] * 1e-3
    series = op["timing_r_ohm"] / np.sqrt(gain[at_100khz])
    figures["xhigh_simulated_nv"] = 1e9 * np.sqrt(xhigh_simulated[at_100khz]) * series
    figures["xhigh_expected_nv"] = 1e9 * np.sqrt(4 * BOLTZMANN * kelvin * op["xhigh_body_ohm"])
    current_share = current_jitter_pct(frequency, total, current, ramp, period)
    comparator_share = comparator_jitter_pct(comparator_frequency, comparator_density**2, op["vref_volts"], ramp, period)
    figures["current_jitter_pct"] = current_share
    figures["comparator_jitter_pct"] = comparator_share
    figures["total_jitter_pct"] = np.hypot(current_share, comparator_share)

    # WANDER
    # f follows I / VREF. The ladder moves both alike and cancels in the
    # oscillator, so adding the two shares counts it twice, on the safe side.
    current_wander = wander_ppm(frequency, total, current)
    threshold_wander = wander_ppm(comparator_frequency, comparator_density**2, op["vref_volts"])
    figures["wander_current_ppm"] = current_wander
    figures["wander_threshold_ppm"] = threshold_wander
    figures["wander_ppm"] = np.hypot(current_wander, threshold_wander)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("charge_noise", help="raw file of the charging-current noise")
    parser.add_argument("operating_point", help="raw file of the operating point")
    parser.add_argument("comparator_noise", help="wrdata file of the comparator's input-referred noise")
    parser.add_argument("cells", help="netlist of the cells as simulated")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("measure.jitter_total: SIGNOFF_TEMP unset or not a number", file=sys.stderr)
        return 1
    try:
        figures = measure(
            read_raw(folder / arguments.charge_noise),
            read_operating_point(folder / arguments.operating_point),
            read_spectrum(folder / arguments.comparator_noise),
            temperature,
            shorted_resistors(read_text(folder / arguments.cells)),
        )
    except MeasureError as error:
        print(f"measure.jitter_total: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
