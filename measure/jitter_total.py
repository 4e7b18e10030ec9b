import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.noise import MeasureError, read_spectrum

JITTER_BAND = (10.0, 10e6)
WANDER_BAND = (10.0, 10e3)
BOLTZMANN = 1.380649e-23
POINTS_PER_DECADE = 100_000

# Device paths of the charge path, first match wins. Whatever fc_iref gains
# beyond its diode and resistor (a correcting current, say) lands in iref_other.
GROUPS = (
    ("ota", ("xota.",)),
    ("timing_resistor", ("xiref.xrg", "xiref.xrx", "xiref.xrp")),
    ("pg_diode", ("xiref.xmdiode",)),
    ("iref_other", ("xiref.",)),
    ("trim_units", ("xtrim.xmu",)),
    ("trim_switches", ("xtrim.",)),
    ("ladder", ("xladder_bias.",)),
    ("switches", ("xswitches.",)),
)
CHARGE_PATH = tuple(name for name, _ in GROUPS)
OP_VECTORS = ("iout_a", "vref_volts", "timing_r_ohm", "xhigh_body_ohm", "ramp_s", "period_s")


# FILES

def read_raw(path):
    """Real vectors of an ngspice raw file, ASCII or binary, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    names, points, values = [], None, None
    offset = 0
    try:
        while True:
            end = data.index(b"\n", offset)
            line = data[offset:end].decode()
            offset = end + 1
            if line.startswith("Flags:") and "complex" in line:
                raise MeasureError(f"{path}: complex data")
            if line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            if line.startswith("Variables:"):
                while True:
                    end = data.index(b"\n", offset)
                    words = data[offset:end].decode().split()
                    if len(words) < 3 or not words[0].isdigit():
                        break
                    names.append(words[1])
                    offset = end + 1
            if line.startswith("Binary:"):
                count = points * len(names)
                values = np.frombuffer(data, dtype="<f8", count=count, offset=offset)
                break
            if line.startswith("Values:"):
                words = data[offset:].decode().split()
                numbers = [float(word) for index, word in enumerate(words) if index % (len(names) + 1)]
                values = np.array(numbers)
                break
    except (ValueError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from None
    if values is None or not names or not points or values.size != points * len(names):
        raise MeasureError(f"{path}: unreadable raw file")
    table = values.reshape(points, len(names))
    vectors = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = table[:, index].copy()
    return vectors


def read_operating_point(path):
    vectors = read_raw(path)
    missing = [name for name in OP_VECTORS if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    values = {name: float(vectors[name][0]) for name in OP_VECTORS}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise MeasureError(f"{path}: operating point values not all positive")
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


def group_of(path):
    for group, prefixes in GROUPS:
        if path.startswith(prefixes):
            return group
    return "fixture"


def group_powers(devices, length):
    powers = {group: np.zeros(length) for group in CHARGE_PATH + ("fixture",)}
    for (_, path), density in devices.items():
        powers[group_of(path)] += density**2
    return powers


def silent_resistors(devices):
    return [path for (kind, path), density in devices.items()
            if kind == "r" and group_of(path) in CHARGE_PATH and np.max(density) <= 0]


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

def measure(noise_vectors, op, comparator, temperature):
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
    silent = silent_resistors(devices)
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
    for (_, path), density in devices.items():
        if path.startswith(("xiref.xrx", "xiref.xrpx")):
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
        )
    except MeasureError as error:
        print(f"measure.jitter_total: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
