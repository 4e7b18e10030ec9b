"""Sizing of fc_comparator from gm/ID curves and flicker noise of the SKY130 devices."""

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
TEMPERATURE_C = 27.0  # every deck runs here, and the thermal terms use it too
TEMPERATURE = 273.15 + TEMPERATURE_C
COX = 3.9 * 8.854e-12 / 4.148e-9  # F/m2, the kit's 1.8 V oxide

VDD = 1.8
VREF = VDD / 3  # the trip point, where the noise is read

# Tail, clamp replica and second stage are all PG units. The bias may later
# come from a cell of its own, so every current below is a count of this unit.
UNIT_CURRENT = 56.8e-9  # fc_cbias per lvt w=1 l=8 unit, tt and 1.8 V (cbias bench: 5.80 uA into 102 units)
TAIL_UNITS = 100
REPLICA_UNITS = 2
SECOND_STAGE_UNITS = 32

PAIR_LENGTH = 2.0  # um
# Moderate inversion, not weak: a narrower pair has a larger VSG, which keeps it
# out of triode while its input rests at 0 V, so its gate charge, a part of
# the timing node, hardly moves with temperature.
PAIR_GM_ID = 13.0
# The pair and load are drawn as fingers, and the kit's models are binned by
# width, so every deck simulates whole fingers of the drawn width.
PAIR_FINGER = 4.0  # um, in steps of one finger, four to a side in the ABBA rows
LOAD_FINGER = 6.0  # um
LOAD_WIDTH = 12.0  # um, two fingers
LOAD_LENGTHS = (2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
# res_high_po in each load source. It divides the load's noise current by
# 1 + (gm2 + gmbs2)*R, so a short load with a small gate meets the corner.
DEGENERATION_WIDTH = 0.35  # um
DEGENERATION_LENGTH = 39.0  # um

# Clamp branch as drawn in fc_comparator (width, length in um)
CLAMP_SIZE = (2.0, 1.0)
REPLICA_SIZE = (1.0, 1.0)
SECOND_STAGE_SIZE = (4.0, 1.0)
UNIT_SIZE = (1.0, 8.0)

CORNER_TARGET = 10e3  # Hz
BAND = (10.0, 10e6)
# The kit's flicker is not 1/f (about f^-0.88 for the lvt PMOS and f^-1.2 for
# the lvt NMOS), so each device gets its own exponent, fitted over the decades
# below the comparator's corner.
FLICKER_BAND = (10.0, 10e3)

PFET = "sky130_fd_pr__pfet_01v8_lvt"
# lvt load: lower flicker than nfet_01v8 and a lower VGS, which is the pair's
# headroom at ff, 125 C and 1.62 V
NFET = "sky130_fd_pr__nfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_high_po"


class SizingError(Exception):
    pass


# NOISE MODEL
# ECEN474 (Analog) VLSI Circuit Design, Lecture 13: Noise, section Equivalent
# input referred voltage noise, and its differential pair pages that follow.
# Each device's white noise is 8kT/3gm times the excess factor fitted from
# its own kit spectrum.

def degeneration_factor(gm2, resistance, gmbs2=0.0):
    """Current gain 1 + (gm2 + gmbs2)*R by which a source resistor divides the load's noise."""
    return 1 + (gm2 + gmbs2) * resistance


def pair_thermal_density(gm1, gm2, temperature=TEMPERATURE, resistance=0.0, gmbs2=0.0,
                         pair_excess=1.0, load_excess=1.0):
    """Input-referred white density of the pair with its mirror load, V2/Hz.

    With a source resistor the load's channel noise falls by the factor
    squared, and the resistor's own 4kT/R reaches the drain through
    G*R/(1 + G*R), G = gm2 + gmbs2.
    """
    factor = degeneration_factor(gm2, resistance, gmbs2)
    channel = load_excess * 8 * BOLTZMANN * temperature * gm2 / (3 * factor ** 2)
    resistor = 0.0
    if resistance > 0:
        transfer = (gm2 + gmbs2) * resistance / factor
        resistor = 4 * BOLTZMANN * temperature / resistance * transfer ** 2
    pair = pair_excess * 8 * BOLTZMANN * temperature / (3 * gm1)
    return 2 * (pair + (channel + resistor) / gm1 ** 2)


def excess_factor(white, gm, temperature=TEMPERATURE):
    """Gate-referred white density over 8kT/3gm."""
    if white <= 0 or gm <= 0:
        raise SizingError("white density and gm must be positive")
    return white * 3 * gm / (8 * BOLTZMANN * temperature)


def flicker_density(kf, width, length, frequency, exponent=1.0):
    """Gate-referred flicker density KF/(Cox W L f^exponent) of one device, V2/Hz."""
    return kf / (COX * width * length * np.power(frequency, exponent))


def pair_flicker_terms(pair, load, gm1, gm2, resistance=0.0, gmbs2=0.0):
    """Input-referred flicker of both sides as (density at 1 Hz, exponent) terms.

    pair and load are (kf, width, length, exponent). The load's gate noise is
    referred through (gm2/(1 + (gm2 + gmbs2)*R)/gm1)^2.
    """
    kf_pair, pair_width, pair_length, pair_exponent = pair
    kf_load, load_width, load_length, load_exponent = load
    effective = gm2 / degeneration_factor(gm2, resistance, gmbs2)
    return [(2 * flicker_density(kf_pair, pair_width, pair_length, 1.0), pair_exponent),
            (2 * flicker_density(kf_load, load_width, load_length, 1.0) * (effective / gm1) ** 2,
             load_exponent)]


def flicker_at(terms, frequency):
    return sum(level * np.power(frequency, -exponent) for level, exponent in terms)


def corner_frequency(terms, white, band=BAND):
    """Frequency where the flicker terms fall to the white floor."""
    if white <= 0 or not terms or any(level <= 0 or exponent <= 0 for level, exponent in terms):
        raise SizingError("noise densities and exponents must be positive")
    low, high = (math.log(edge) for edge in band)
    if flicker_at(terms, band[0]) < white or flicker_at(terms, band[1]) > white:
        raise SizingError("the flicker corner lies outside the band")
    for _ in range(200):
        middle = (low + high) / 2
        if flicker_at(terms, math.exp(middle)) > white:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def integrated_noise(terms, white, band=BAND):
    """Rms noise of white plus the flicker terms over the band, V."""
    low, high = band
    total = white * (high - low)
    for level, exponent in terms:
        if abs(exponent - 1) < 1e-9:
            total += level * math.log(high / low)
        else:
            total += level * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return math.sqrt(total)


def split_spectrum(frequency, power, band=FLICKER_BAND):
    """White floor, density at 1 Hz and exponent of a power spectrum (units squared per Hz).

    The white floor is the lowest density of the run. The flicker is a
    straight line fitted to the excess over it on log axes inside the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.size < 10 or frequency.shape != power.shape or not np.all(np.isfinite(power)):
        raise SizingError("noise spectrum is short or not finite")
    if np.any(power <= 0):
        raise SizingError("noise spectrum is not positive")
    white = float(power.min())
    excess = power - white
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3 or np.any(excess[inside] <= 0):
        raise SizingError("no flicker noise in the fitting band")
    slope, intercept = np.polyfit(np.log(frequency[inside]), np.log(excess[inside]), 1)
    if slope >= 0:
        raise SizingError("flicker noise does not fall with frequency")
    return white, float(math.exp(intercept)), float(-slope)


def fit_flicker(frequency, density, width, length, band=FLICKER_BAND):
    """KF, exponent and white floor of one device from its gate-referred spectrum (V/sqrt(Hz))."""
    white, level, exponent = split_spectrum(frequency, np.asarray(density, dtype=float) ** 2, band)
    return level * COX * width * length, exponent, white


def gm_over_id(table, current):
    """gm/ID at a drain current, from columns bias, id, gm of a sweep."""
    drain = np.abs(table[:, 1])
    conducting = drain > 1e-15
    drain = drain[conducting]
    ratio = np.abs(table[conducting, 2]) / drain
    order = np.argsort(drain)
    drain, ratio = drain[order], ratio[order]
    if drain.size < 2 or not drain[0] < current < drain[-1]:
        raise SizingError(f"{current:.3g} A lies outside the swept currents")
    return float(np.interp(math.log(current), np.log(drain), ratio))


def column_at(table, current, column):
    """Any column of a sweep at a drain current, interpolated on log(id)."""
    drain = np.abs(table[:, 1])
    conducting = drain > 1e-15
    drain, values = drain[conducting], table[conducting, column]
    order = np.argsort(drain)
    drain, values = drain[order], values[order]
    if drain.size < 2 or not drain[0] < current < drain[-1]:
        raise SizingError(f"{current:.3g} A lies outside the swept currents")
    return float(np.interp(math.log(current), np.log(drain), values))


def current_for_gm_over_id(table, target):
    """Largest current of a sweep at which gm/ID still reaches the target."""
    drain = np.abs(table[:, 1])
    ratio = np.abs(table[:, 2]) / np.maximum(drain, 1e-30)
    usable = (drain > 1e-12) & (ratio >= target)
    if not usable.any():
        raise SizingError(f"gm/ID never reaches {target}")
    return float(drain[usable].max())


def read_table(text, columns):
    """Rows of an ngspice wrdata file; a malformed file raises."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise SizingError(f"line {number}: {len(words)} columns, expected {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SizingError(f"line {number}: {error}") from None
    if len(rows) < 10:
        raise SizingError("table has fewer than 10 rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SizingError("table holds values that are not finite")
    return table


def read_value(text, name):
    """One 'name = value' line that a deck echoes; a missing or garbled value raises."""
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            try:
                value = float(words[1])
            except ValueError:
                break
            if math.isfinite(value):
                return value
            break
    raise SizingError(f"no value of {name} in the ngspice output")


# NGSPICE RUNS

def library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f"{root}/sky130A/libs.tech/combined/sky130.lib.spice"


def device(name, model, drain, gate, source, body, width, length, units=1):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    multiplier = f" mult={units} m={units}" if units > 1 else ""
    return (f"X{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}{multiplier} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def internal(name, model):
    return f"@m.x{name}.m{model}"


def run_ngspice(body, outputs):
    """Run a deck in a temporary folder; return its output and the text of each output file."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        deck = f"* comparator sizing\n.lib {library()} tt\n.temp {TEMPERATURE_C:g}\n{body}\n.end\n"
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=600)
        missing = [name for name in outputs if not (folder / name).is_file()]
        # ngspice goes on after a failed measure or alter, so any error line fails the run
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if line.lstrip().lower().startswith("error")]
        if result.returncode != 0 or missing or errors:
            raise SizingError(f"ngspice failed, missing {missing}, errors {errors[:3]}:\n"
                              f"{result.stderr[-2000:]}")
        texts = {name: (folder / name).read_text() for name in outputs}
        texts["stdout"] = result.stdout
        return texts


def pair_lines(width):
    """A pair device with its gate at VREF and its body at VDD, source on Vs."""
    return [f"Vb b 0 {VDD}", f"Vs s 0 {VDD}", f"Vd d 0 {VREF:.6g}", f"Vg g 0 {VREF:.6g}",
            device("p", PFET, "d", "g", "s", "b", PAIR_FINGER, PAIR_LENGTH, round(width / PAIR_FINGER))]


def pair_curve(width):
    """Source sweep of one pair device of the drawn width.

    The noise is read where the whole pair carries its share of the tail.
    """
    pair = internal("p", PFET)
    control = [f".save {pair}[id] {pair}[gm]", ".control", "set num_threads=1",
               f"dc Vs {VREF:.6g} {VDD} 0.001", f"let id = {pair}[id]", f"let gm = {pair}[gm]",
               "wrdata pair.txt id gm", ".endc"]
    texts = run_ngspice("\n".join(pair_lines(width) + control), ["pair.txt"])
    return read_table(texts["pair.txt"], 4)[:, [0, 1, 3]]


def sweep_curves():
    """gm/ID sweeps of one pair finger and of each degenerated load length.

    The pair's source is swept, as the tail moves it in fc_comparator. Each
    load is diode-connected over its res_high_po, so its source rides at I*R.
    """
    lines = pair_lines(PAIR_FINGER) + [f"Vn gn 0 {VREF:.6g}"]
    outputs = ["pair.txt"]
    for index, length in enumerate(LOAD_LENGTHS):
        lines += [f"Vn{index} gn d{index} 0", device(f"n{index}", NFET, f"d{index}", f"d{index}", f"s{index}", "0",
                                                     LOAD_FINGER, length, round(LOAD_WIDTH / LOAD_FINGER)),
                  f"XR{index} s{index} 0 0 {RESISTOR} w={DEGENERATION_WIDTH:g} l={DEGENERATION_LENGTH:g}"]
        outputs.append(f"load{index}.txt")
    pair = internal("p", PFET)
    control = [".control", "set num_threads=1", f"dc Vs {VREF:.6g} {VDD} 0.002",
               f"let id = {pair}[id]", f"let gm = {pair}[gm]", "wrdata pair.txt id gm", "dc Vn 0 1.2 0.001"]
    for index in range(len(LOAD_LENGTHS)):
        load = internal(f"n{index}", NFET)
        control += [f"let id{index} = {load}[id]", f"let gm{index} = {load}[gm]",
                    f"let gmbs{index} = {load}[gmbs]", f"let vs{index} = v(s{index})",
                    f"wrdata load{index}.txt id{index} gm{index} gmbs{index} vs{index}"]
    saves = [f"{pair}[id]", f"{pair}[gm]"]
    for index in range(len(LOAD_LENGTHS)):
        load = internal(f"n{index}", NFET)
        saves += [f"{load}[id]", f"{load}[gm]", f"{load}[gmbs]", f"v(s{index})"]
    texts = run_ngspice("\n".join(lines + [".save " + " ".join(saves)] + control + [".endc"]), outputs)
    finger = read_table(texts["pair.txt"], 4)[:, [0, 1, 3]]
    loads = [read_table(texts[f"load{index}.txt"], 8)[:, [0, 1, 3, 5, 7]] for index in range(len(LOAD_LENGTHS))]
    return finger, loads


def noise_spectra(pair_width, pair_source, loads):
    """Kit spectra at the comparator's own bias point at the trip.

    One pair device with its source where the tail holds it, each load with
    its source held at I*R, and the clamp branch: the clamp on its replica
    stack between TAIL and V1, with V1 where the second stage trips. The
    clamp's spectrum is the noise current it drives into V1, in A2/Hz.
    loads holds (gate voltage, source voltage) for each length. Returns the
    three spectra and V1 at the trip.
    """
    unit_width, unit_length = UNIT_SIZE
    lines = [f"Vb b 0 {VDD}", f"Vs s 0 {pair_source:.6g}", f"Vgp g 0 dc {VREF:.6g} ac 1", f"Vdp d 0 {VREF:.6g}",
             device("p", PFET, "d", "g", "s", "b", PAIR_FINGER, PAIR_LENGTH, round(pair_width / PAIR_FINGER)),
             "Hp outp 0 Vdp 1"]
    outputs = ["pairnoise.txt", "clampnoise.txt"]
    for index, (length, (gate, source)) in enumerate(zip(LOAD_LENGTHS, loads)):
        lines += [f"Vg{index} g{index} 0 dc {gate:.6g} ac 1", f"Vd{index} d{index} 0 {gate:.6g}",
                  f"Vs{index} s{index} 0 {source:.6g}",
                  device(f"n{index}", NFET, f"d{index}", f"g{index}", f"s{index}", "0",
                         LOAD_FINGER, length, round(LOAD_WIDTH / LOAD_FINGER)),
                  f"Hn{index} outn{index} 0 Vd{index} 1"]
        outputs.append(f"loadnoise{index}.txt")

    # CLAMP BRANCH
    # The second stage is here only to find V1 at the trip. Its own noise,
    # referred back through the first stage's gain, is under 3% of the
    # comparator_noise bench's noise power at every frequency at tt, so it is
    # left out of the model.
    lines += [f"Vcdd vdd 0 {VDD}", f"Vtail tail 0 {pair_source:.6g}",
              f"Ipg pg 0 {UNIT_CURRENT:.6g}",
              device("pg", PFET, "pg", "pg", "vdd", "vdd", unit_width, unit_length),
              device("cl", NFET, "tail", "clamp", "v1", "0", *CLAMP_SIZE),
              device("rb", PFET, "clamp", "pg", "vdd", "vdd", unit_width, unit_length, REPLICA_UNITS),
              device("rk", NFET, "clamp", "clamp", "replica", "0", *REPLICA_SIZE),
              device("rc", NFET, "replica", "replica", "0", "0", *REPLICA_SIZE),
              device("cs", NFET, "v2", "v1", "0", "0", *SECOND_STAGE_SIZE),
              device("sl", PFET, "v2", "pg", "vdd", "vdd", unit_width, unit_length, SECOND_STAGE_UNITS),
              "Vv1 v1 0 dc 0.5 ac 1", "Hc outc 0 Vv1 1"]

    control = [".control", "set num_threads=1", "set sparse",
               "dc Vv1 0.2 0.8 0.0005", f"meas dc trip when v(v2)={VDD / 2:.6g} fall=1",
               "set trip = $&trip", "echo \"v1_trip = $trip\"", "alter Vv1 dc = $trip",
               "noise v(outp) Vgp dec 10 1 1e7", "setplot previous", "wrdata pairnoise.txt inoise_spectrum"]
    for index in range(len(LOAD_LENGTHS)):
        control += [f"noise v(outn{index}) Vg{index} dec 10 1 1e7", "setplot previous",
                    f"wrdata loadnoise{index}.txt inoise_spectrum"]
    control += ["noise v(outc) Vv1 dec 10 1 1e7", "setplot previous", "wrdata clampnoise.txt onoise_spectrum"]
    texts = run_ngspice("\n".join(lines + control + [".endc"]), outputs)
    trip = read_value(texts["stdout"], "v1_trip")
    pair = read_table(texts["pairnoise.txt"], 2)
    load = [read_table(texts[f"loadnoise{index}.txt"], 2) for index in range(len(LOAD_LENGTHS))]
    clamp = read_table(texts["clampnoise.txt"], 2)
    return pair, load, clamp, trip


# SIZING

def size_pair(finger_curve, current):
    """Pair width in whole fingers for the gm/ID target of one finger."""
    return PAIR_FINGER * math.ceil(current / current_for_gm_over_id(finger_curve, PAIR_GM_ID))


def load_bias(curve, current):
    """gm, gmbs, gate and source voltage of a degenerated load, and its resistance."""
    gm2 = column_at(curve, current, 2)
    gmbs2 = column_at(curve, current, 3)
    source = column_at(curve, current, 4)
    gate = column_at(curve, current, 0)
    return dict(gm2=gm2, gmbs2=gmbs2, gate=gate, source=source, resistance=source / current)


def choose(pair, gm1, loads, fits, clamp):
    """The shortest load that meets the corner target.

    pair is (kf, width, length, exponent, excess) of the pair device, loads the
    load_bias of each length, fits the (kf, exponent, excess) of each load,
    and clamp (white, level, exponent) of its input-referred noise.
    gm2/gm1 is printed, not gated: the degenerated lvt load sits in moderate
    inversion with gm2 above gm1, and the source resistors bring its
    effective transconductance to about half of gm1.
    """
    pair_kf, pair_width, pair_length, pair_exponent, pair_excess = pair
    clamp_white, clamp_level, clamp_exponent = clamp
    for length, bias, (kf_load, load_exponent, load_excess) in zip(LOAD_LENGTHS, loads, fits):
        gm2, gmbs2, resistance = bias["gm2"], bias["gmbs2"], bias["resistance"]
        white = pair_thermal_density(gm1, gm2, resistance=resistance, gmbs2=gmbs2,
                                     pair_excess=pair_excess, load_excess=load_excess) + clamp_white
        terms = pair_flicker_terms((pair_kf, pair_width, pair_length, pair_exponent),
                                   (kf_load, LOAD_WIDTH * 1e-6, length * 1e-6, load_exponent),
                                   gm1, gm2, resistance, gmbs2)
        terms.append((clamp_level, clamp_exponent))
        corner = corner_frequency(terms, white)
        if corner <= CORNER_TARGET:
            return dict(load_length=length, gm2=gm2, gmbs2=gmbs2, resistance=resistance,
                        white=white, terms=terms, corner=corner)
    raise SizingError("no load length meets the flicker corner")


def main():
    current = TAIL_UNITS * UNIT_CURRENT / 2
    finger_curve, load_curves = sweep_curves()
    width = size_pair(finger_curve, current)
    drawn_curve = pair_curve(width)
    gm1 = column_at(drawn_curve, current, 2)
    pair_source = column_at(drawn_curve, current, 0)
    loads = [load_bias(curve, current) for curve in load_curves]

    pair_noise, load_noise, clamp_noise, v1_trip = noise_spectra(
        width, pair_source, [(bias["gate"], bias["source"]) for bias in loads])
    pair_kf, pair_exponent, pair_white = fit_flicker(pair_noise[:, 0], pair_noise[:, 1],
                                                     width * 1e-6, PAIR_LENGTH * 1e-6)
    pair_excess = excess_factor(pair_white, gm1)
    fits = []
    for length, bias, spectrum in zip(LOAD_LENGTHS, loads, load_noise):
        kf, exponent, white = fit_flicker(spectrum[:, 0], spectrum[:, 1], LOAD_WIDTH * 1e-6, length * 1e-6)
        fits.append((kf, exponent, excess_factor(white, bias["gm2"])))
    clamp_white, clamp_level, clamp_exponent = split_spectrum(clamp_noise[:, 0], clamp_noise[:, 1] ** 2)
    clamp = (clamp_white / gm1 ** 2, clamp_level / gm1 ** 2, clamp_exponent)

    chosen = choose((pair_kf, width * 1e-6, PAIR_LENGTH * 1e-6, pair_exponent, pair_excess),
                    gm1, loads, fits, clamp)
    kf_load, load_exponent, load_excess = fits[LOAD_LENGTHS.index(chosen["load_length"])]

    print(f"tail = {TAIL_UNITS} units of {UNIT_CURRENT * 1e9:.2f} nA, second stage = {SECOND_STAGE_UNITS} units")
    print(f"pair = {PFET} w={width:g} l={PAIR_LENGTH:g}, {round(width / PAIR_FINGER)} fingers")
    print(f"load = {NFET} w={LOAD_WIDTH:g} l={chosen['load_length']:g}, {round(LOAD_WIDTH / LOAD_FINGER)} fingers")
    print(f"degeneration = {RESISTOR} w={DEGENERATION_WIDTH:g} l={DEGENERATION_LENGTH:g}, "
          f"{chosen['resistance'] / 1e3:.1f} kohm")
    print(f"pair_source_v = {pair_source:.3f}")
    print(f"v1_trip_v = {v1_trip:.3f}")
    print(f"kf_pair = {pair_kf:.3e}, exponent {pair_exponent:.3f}, excess {pair_excess:.2f}")
    print(f"kf_load = {kf_load:.3e}, exponent {load_exponent:.3f}, excess {load_excess:.2f}")
    print(f"gm1_us = {gm1 * 1e6:.2f}")
    print(f"gm2_over_gm1 = {chosen['gm2'] / gm1:.3f}")
    print(f"degeneration_factor = {degeneration_factor(chosen['gm2'], chosen['resistance'], chosen['gmbs2']):.2f}")
    print(f"clamp_share = {clamp[0] / chosen['white']:.3f}")
    print(f"white_nv = {math.sqrt(chosen['white']) * 1e9:.1f}")
    print(f"noise_uvrms = {integrated_noise(chosen['terms'], chosen['white']) * 1e6:.1f}")
    print(f"flicker_corner_khz = {chosen['corner'] / 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except SizingError as error:
        sys.exit(f"size_comparator: {error}")
