import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import size_comparator as sizing  # noqa: E402


def test_thermal_density_known_answer():
    # 2 x 8 x 1.380649e-23 x 300 / (3 x 20e-6) x (1 + 10/20)
    assert sizing.pair_thermal_density(20e-6, 10e-6, 300) == pytest.approx(1.65678e-15, rel=1e-4)


def test_thermal_density_order_of_gm():
    assert sizing.pair_thermal_density(10e-6, 20e-6, 300) == pytest.approx(6.62712e-15, rel=1e-4)


def test_degeneration_lowers_the_load_channel_noise():
    # gm2 R = 1, so the channel term falls by 4, and the resistor adds 4kT/R/4
    temperature, gm1, gm2, resistance = 300, 20e-6, 10e-6, 100e3
    kt = 1.380649e-23 * temperature
    expected = 2 * (8 * kt / (3 * gm1) + (8 * kt * gm2 / 12 + kt / resistance) / gm1 ** 2)
    assert sizing.pair_thermal_density(gm1, gm2, temperature, resistance) == pytest.approx(expected)
    assert sizing.pair_thermal_density(gm1, gm2, temperature, resistance) < sizing.pair_thermal_density(gm1, gm2, temperature)


def test_flicker_density_known_answer():
    # 1e-24 / (8.3246e-3 F/m2 x 10 um x 2 um x 1 kHz)
    assert sizing.flicker_density(1e-24, 10e-6, 2e-6, 1e3) == pytest.approx(6.0063e-15, rel=1e-4)


def test_pair_flicker_refers_load_through_gm_ratio():
    pair = sizing.flicker_density(1e-24, 10e-6, 2e-6, 1.0)
    load = sizing.flicker_density(1e-23, 4e-6, 20e-6, 1.0)
    total = sizing.pair_flicker_density(1e-24, (10e-6, 2e-6), 1e-23, (4e-6, 20e-6), 40e-6, 10e-6, 1.0)
    assert total == pytest.approx(2 * (pair + load / 16))


def test_degeneration_divides_the_load_flicker():
    load = sizing.flicker_density(1e-23, 4e-6, 20e-6, 1.0)
    pair = sizing.flicker_density(1e-24, 10e-6, 2e-6, 1.0)
    total = sizing.pair_flicker_density(1e-24, (10e-6, 2e-6), 1e-23, (4e-6, 20e-6), 40e-6, 10e-6, 1.0, 200e3)
    assert total == pytest.approx(2 * (pair + load * (10e-6 / 3 / 40e-6) ** 2))


def test_corner_frequency():
    assert sizing.corner_frequency(1e-11, 1e-15) == pytest.approx(1e4)
    with pytest.raises(sizing.SizingError):
        sizing.corner_frequency(-1e-11, 1e-15)


def test_fit_kf_recovers_a_known_device():
    frequency = np.logspace(0, 7, 141)
    kf, width, length = 2e-24, 10e-6, 2e-6
    density = np.sqrt(1e-16 + sizing.flicker_density(kf, width, length, frequency))
    assert sizing.fit_kf(frequency, density, width, length) == pytest.approx(kf, rel=0.01)


def test_gm_over_id_of_an_exponential_device():
    vgs = np.linspace(0.2, 0.6, 401)
    drain = 1e-9 * np.exp(vgs / 0.0375)
    table = np.column_stack([vgs, drain, drain / 0.0375])
    assert sizing.gm_over_id(table, 1e-5) == pytest.approx(1 / 0.0375, rel=1e-3)
    with pytest.raises(sizing.SizingError):
        sizing.gm_over_id(table, 1.0)


def test_read_table_accepts_wrdata():
    text = "\n".join(f" {0.1 * k:e}  {1e-9 * k:e}" for k in range(1, 21))
    assert sizing.read_table(text, 2).shape == (20, 2)


@pytest.mark.parametrize("text", [
    "\n".join(f"{k} {k}" for k in range(20)).replace("7 7", "7"),
    "\n".join(f"{k} {k}" for k in range(20)).replace("9 9", "9 nan(ind)x"),
    "Error: no such vector inoise_spectrum\n",
    "",
])
def test_read_table_rejects_garbled_output(text):
    with pytest.raises(sizing.SizingError):
        sizing.read_table(text, 2)
