import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import size_comparator as sizing  # noqa: E402

KT = 1.380649e-23 * 300


def approx(value, rel=1e-6):
    # pytest's default absolute tolerance of 1e-12 would pass any noise density
    return pytest.approx(value, rel=rel, abs=0)


# WHITE NOISE

def test_thermal_density_known_answer():
    # 2 x 8 x 1.380649e-23 x 300 / (3 x 20e-6) x (1 + 10/20)
    assert sizing.pair_thermal_density(20e-6, 10e-6, 300) == approx(1.65678e-15, rel=1e-4)


def test_thermal_density_order_of_gm():
    assert sizing.pair_thermal_density(10e-6, 20e-6, 300) == approx(6.62712e-15, rel=1e-4)


def test_degeneration_lowers_the_load_channel_noise():
    # gm2 R = 1, so the channel term falls by 4, and the resistor adds 4kT/R/4
    temperature, gm1, gm2, resistance = 300, 20e-6, 10e-6, 100e3
    expected = 2 * (8 * KT / (3 * gm1) + (8 * KT * gm2 / 12 + KT / resistance) / gm1 ** 2)
    assert sizing.pair_thermal_density(gm1, gm2, temperature, resistance) == approx(expected)
    assert sizing.pair_thermal_density(gm1, gm2, temperature, resistance) < sizing.pair_thermal_density(gm1, gm2, temperature)


def test_body_transconductance_adds_to_the_degeneration():
    # (gm2 + gmbs2) R = 2: the channel term falls by 9, the resistor's by (2/3)^2
    gm1, gm2, gmbs2, resistance = 20e-6, 10e-6, 10e-6, 100e3
    expected = 2 * (8 * KT / (3 * gm1) + (8 * KT * gm2 / 27 + 4 * KT / resistance * 4 / 9) / gm1 ** 2)
    assert sizing.degeneration_factor(gm2, resistance, gmbs2) == approx(3.0)
    assert sizing.pair_thermal_density(gm1, gm2, 300, resistance, gmbs2) == approx(expected)


def test_excess_factors_scale_their_own_terms():
    gm1, gm2 = 20e-6, 10e-6
    pair = 2 * 8 * KT / (3 * gm1)
    load = 2 * 8 * KT * gm2 / (3 * gm1 ** 2)
    assert sizing.pair_thermal_density(gm1, gm2, 300, pair_excess=2.0) == approx(2 * pair + load)
    assert sizing.pair_thermal_density(gm1, gm2, 300, load_excess=2.0) == approx(pair + 2 * load)


def test_excess_factor_known_answer():
    gm = 30e-6
    white = 8 * sizing.BOLTZMANN * sizing.TEMPERATURE / (3 * gm)
    assert sizing.excess_factor(white, gm) == approx(1.0)
    assert sizing.excess_factor(2 * white, gm) == approx(2.0)
    with pytest.raises(sizing.SizingError):
        sizing.excess_factor(-white, gm)


# FLICKER NOISE

def test_flicker_density_known_answer():
    # 1e-24 / (8.3246e-3 F/m2 x 10 um x 2 um x 1 kHz)
    assert sizing.flicker_density(1e-24, 10e-6, 2e-6, 1e3) == approx(6.0063e-15, rel=1e-4)


def test_flicker_density_with_the_kit_exponent():
    # 1 kHz^0.88 = 437.52
    assert sizing.flicker_density(1e-24, 10e-6, 2e-6, 1e3, 0.88) == approx(1.3760e-14, rel=1e-4)


def test_pair_flicker_refers_load_through_degenerated_gm():
    pair = sizing.flicker_density(1e-24, 10e-6, 2e-6, 1.0)
    load = sizing.flicker_density(1e-23, 4e-6, 20e-6, 1.0)
    terms = sizing.pair_flicker_terms((1e-24, 10e-6, 2e-6, 0.9), (1e-23, 4e-6, 20e-6, 1.2),
                                      40e-6, 10e-6, 100e3, 10e-6)
    assert terms[0] == (approx(2 * pair), 0.9)
    # 10 uS / (1 + 20 uS x 100 kohm) = 3.33 uS against 40 uS
    assert terms[1] == (approx(2 * load * (10e-6 / 3 / 40e-6) ** 2), 1.2)


def test_corner_frequency_of_one_term():
    assert sizing.corner_frequency([(1e-11, 1.0)], 1e-15) == approx(1e4, rel=1e-6)
    assert sizing.corner_frequency([(1e-11, 0.88)], 1e-15) == approx(1e4 ** (1 / 0.88), rel=1e-6)


def test_corner_frequency_of_two_terms():
    terms = [(1e-11, 0.88), (2e-11, 1.2)]
    corner = sizing.corner_frequency(terms, 1e-15)
    assert sizing.flicker_at(terms, corner) == approx(1e-15, rel=1e-6)
    assert corner > sizing.corner_frequency(terms[:1], 1e-15)


@pytest.mark.parametrize("terms, white", [
    ([(-1e-11, 1.0)], 1e-15),
    ([(1e-11, 0.0)], 1e-15),
    ([], 1e-15),
    ([(1e-11, 1.0)], 0.0),
    ([(1e-11, 1.0)], 1e-9),  # corner under the band
    ([(1e-3, 1.0)], 1e-15),  # corner over the band
])
def test_corner_frequency_rejects_bad_input(terms, white):
    with pytest.raises(sizing.SizingError):
        sizing.corner_frequency(terms, white)


def test_integrated_noise_known_answers():
    assert sizing.integrated_noise([], 1e-15, (10, 1e7)) == approx(math.sqrt(1e-15 * (1e7 - 10)))
    assert sizing.integrated_noise([(1e-11, 1.0)], 0.0, (10, 1e7)) == approx(math.sqrt(1e-11 * math.log(1e6)))


def test_integrated_noise_of_a_sloped_term():
    frequency = np.logspace(1, 7, 200001)
    power = 1e-15 + 1e-11 * frequency ** -0.88 + 3e-12 * frequency ** -1.2
    expected = math.sqrt(np.trapezoid(power, frequency))
    assert sizing.integrated_noise([(1e-11, 0.88), (3e-12, 1.2)], 1e-15, (10, 1e7)) == approx(expected, rel=1e-4)


@pytest.mark.parametrize("exponent", [0.88, 1.0, 1.2])
def test_fit_flicker_recovers_a_known_device(exponent):
    frequency = np.logspace(0, 7, 71)
    kf, width, length = 2e-24, 10e-6, 2e-6
    density = np.sqrt(1e-15 + sizing.flicker_density(kf, width, length, frequency, exponent))
    fitted_kf, fitted_exponent, white = sizing.fit_flicker(frequency, density, width, length)
    assert fitted_exponent == approx(exponent, rel=2e-3)
    assert fitted_kf == approx(kf, rel=0.01)
    # the floor is the least density of the run, which still holds some flicker at 10 MHz
    assert white == approx(1e-15, rel=0.01)


@pytest.mark.parametrize("spectrum", [
    lambda f: np.sqrt(1e-16 + 1e-12 / f)[:5],  # too short
    lambda f: np.where(f > 1e3, np.nan, np.sqrt(1e-16 + 1e-12 / f)),  # not finite
    lambda f: np.full(f.shape, 1e-8),  # no flicker
    lambda f: np.sqrt(1e-16 * (1 + f / 1e3)),  # rising
    lambda f: np.zeros(f.shape),
])
def test_fit_flicker_rejects_garbled_spectra(spectrum):
    frequency = np.logspace(0, 7, 71)
    density = spectrum(frequency)
    with pytest.raises(sizing.SizingError):
        sizing.fit_flicker(frequency[:density.size], density, 10e-6, 2e-6)


# CURVES AND TABLES

def test_gm_over_id_of_an_exponential_device():
    vgs = np.linspace(0.2, 0.6, 401)
    drain = 1e-9 * np.exp(vgs / 0.0375)
    drain[:5] = 0.0  # the sweep starts below conduction
    table = np.column_stack([vgs, drain, drain / 0.0375])
    assert sizing.gm_over_id(table, 1e-5) == approx(1 / 0.0375, rel=1e-3)
    with pytest.raises(sizing.SizingError):
        sizing.gm_over_id(table, 1.0)


def test_column_at_interpolates_on_the_current():
    bias = np.linspace(0.0, 1.0, 11)
    table = np.column_stack([bias, 1e-6 * 10 ** bias, bias * 2])
    assert sizing.column_at(table, 1e-6 * 10 ** 0.45, 0) == approx(0.45)
    assert sizing.column_at(table, 1e-6 * 10 ** 0.45, 2) == approx(0.9)
    with pytest.raises(sizing.SizingError):
        sizing.column_at(table, 1e-3, 0)


def test_current_for_gm_over_id_takes_the_largest_current():
    table = np.array([[0.1, 1e-8, 3e-7], [0.2, 1e-7, 2e-6], [0.3, 1e-6, 1e-5]])
    assert sizing.current_for_gm_over_id(table, 20) == approx(1e-7)
    assert sizing.current_for_gm_over_id(table[::-1], 20) == approx(1e-7)
    with pytest.raises(sizing.SizingError):
        sizing.current_for_gm_over_id(table, 40)


def test_read_table_accepts_wrdata():
    text = "\n".join(f" {0.1 * k:e}  {1e-9 * k:e}" for k in range(1, 21))
    assert sizing.read_table(text, 2).shape == (20, 2)


@pytest.mark.parametrize("text", [
    "\n".join(f"{k} {k}" for k in range(20)).replace("7 7", "7"),
    "\n".join(f"{k} {k}" for k in range(20)).replace("9 9", "9 nan(ind)x"),
    "\n".join(f"{k} {k}" for k in range(20)).replace("9 9", "9 nan"),
    "Error: no such vector inoise_spectrum\n",
    "",
])
def test_read_table_rejects_garbled_output(text):
    with pytest.raises(sizing.SizingError):
        sizing.read_table(text, 2)


def test_read_value():
    assert sizing.read_value("x = 1\nv1_trip = 4.92e-01\n", "v1_trip") == approx(0.492)
    for text in ("", "v1_trip = \n", "v1_trip = nan\n", "v1_trip_v = 0.5\n"):
        with pytest.raises(sizing.SizingError):
            sizing.read_value(text, "v1_trip")


# CHOICE OF LOAD

def choice(load_kf):
    pair = (3e-25, 16e-6, 2e-6, 0.88, 1.2)
    loads = [dict(gm2=50e-6, gmbs2=10e-6, resistance=40e3)] * len(sizing.LOAD_LENGTHS)
    fits = [(kf, 1.2, 2.0) for kf in load_kf]
    return sizing.choose(pair, 35e-6, loads, fits, (1e-16, 1e-14, 1.0))


def test_choose_takes_the_shortest_load_that_meets_the_target():
    low, high = 1e-24, 1e-20
    assert choice([low] * 6)["load_length"] == sizing.LOAD_LENGTHS[0]
    assert choice([high, low, low, low, low, low])["load_length"] == sizing.LOAD_LENGTHS[1]
    assert choice([low, high, high, high, high, high])["load_length"] == sizing.LOAD_LENGTHS[0]
    with pytest.raises(sizing.SizingError):
        choice([high] * 6)
