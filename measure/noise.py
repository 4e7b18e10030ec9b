"""Flicker corner and rms noise from an input-referred ngspice noise spectrum."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

BAND = (10.0, 10e6)


class MeasureError(Exception):
    pass


def read_spectrum(path):
    """Frequency and density (V/sqrt(Hz)) from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected 2")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 10:
        raise MeasureError(f"{path}: fewer than 10 points")
    table = np.array(rows)
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError(f"{path}: frequencies not rising or densities not positive")
    return frequency, density


def in_band(frequency, density, band=BAND):
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise MeasureError(f"spectrum does not cover {band[0]:g} to {band[1]:g} Hz")
    return frequency[inside], density[inside]


def rms(frequency, density, band=BAND):
    """Rms of the density over the band, V."""
    frequency, density = in_band(frequency, density, band)
    return float(np.sqrt(np.trapezoid(density**2, frequency)))


def flicker_corner(frequency, density, band=BAND):
    """Lowest frequency where the density falls to the white floor plus an equal 1/f part.

    The floor is the least density in the band, because the input-referred
    density rises again where the first stage's gain falls.
    """
    frequency, density = in_band(frequency, density, band)
    power = density**2
    floor = power.min()
    excess = np.log(power / (2 * floor))
    below = np.nonzero(excess <= 0)[0]
    first = below[0]
    if first == 0:
        raise MeasureError("no flicker noise above the floor at the low end of the band")
    low, high = first - 1, first
    fraction = excess[low] / (excess[low] - excess[high])
    return float(np.exp(np.log(frequency[low]) + fraction * np.log(frequency[high] / frequency[low])))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spectrum", help="wrdata file in the run folder")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, density = read_spectrum(folder / arguments.spectrum)
        corner = flicker_corner(frequency, density)
        total = rms(frequency, density)
        floor = in_band(frequency, density)[1].min()
    except MeasureError as error:
        print(f"measure.noise: {error}", file=sys.stderr)
        return 1
    print(f"flicker_corner_khz = {corner / 1e3:.4g}")
    print(f"noise_uvrms = {total * 1e6:.4g}")
    print(f"white_floor_nv = {floor * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
