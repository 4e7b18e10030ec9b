import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_fit  # noqa: E402


# CHARGING CURRENT
def test_harmonic_current_of_a_constant_current():
    volts = np.linspace(0, 0.65, 12)
    assert model_fit.harmonic_current(volts, np.full(12, 5e-6), 0.6) == pytest.approx(5e-6, rel=1e-9)


def test_harmonic_current_weights_the_slow_end():
    # I = 6 uA - 2 uA * V / 0.6 V from 0 to VREF; t = C * integral dV / I
    volts = np.linspace(0, 0.6, 601)
    current = 6e-6 - 2e-6 * volts / 0.6
    expected = 0.6 / (0.6 / 2e-6 * np.log(6 / 4))
    assert model_fit.harmonic_current(volts, current, 0.6) == pytest.approx(expected, rel=1e-5)
    assert expected < current.mean()


def test_harmonic_current_reads_samples_in_either_order():
    volts = np.linspace(0, 0.65, 12)
    current = 5e-6 + 1e-7 * volts
    assert model_fit.harmonic_current(volts[::-1], current[::-1], 0.6) == pytest.approx(
        model_fit.harmonic_current(volts, current, 0.6))


@pytest.mark.parametrize("volts, current", [
    (np.linspace(0, 0.5, 12), np.full(12, 5e-6)),  # short of VREF
    (np.linspace(0.1, 0.7, 12), np.full(12, 5e-6)),  # misses 0
    (np.linspace(0, 0.7, 12), np.full(12, -5e-6)),  # wrong sign
])
def test_harmonic_current_refuses_a_bad_ramp(volts, current):
    with pytest.raises(model_fit.FitError):
        model_fit.harmonic_current(volts, current, 0.6)


# NODE CHARGE
def test_node_charge_of_a_source_that_delivers_current():
    time = np.linspace(0, 1e-6, 1001)
    # a source that feeds the node reads a negative branch current
    current = np.where((time >= 0.2e-6) & (time <= 0.7e-6), -4.8e-6, 0.0)
    assert model_fit.node_charge(time, current, 0, 1e-6) == pytest.approx(2.4e-12, rel=1e-2)
    assert model_fit.node_charge(time, -current, 0, 1e-6) == pytest.approx(-2.4e-12, rel=1e-2)


def test_node_charge_needs_samples():
    with pytest.raises(model_fit.FitError):
        model_fit.node_charge(np.array([0, 1e-6]), np.array([0, 0]), 0, 1e-6)


# LOOP DELAY
def _switch_over(cross_at=500e-9, fall_at=516e-9, rise_at=519e-9, vdd=1.8, vref=0.6):
    time = np.arange(0, 900e-9, 0.1e-9)
    ramp = np.minimum(time, fall_at) * vref / cross_at
    falling = np.where(time < fall_at, vdd, 0.0)
    rising = np.where(time < rise_at, 0.0, vdd)
    return time, ramp, np.full_like(time, vref), (falling, rising)


def test_loop_delay_known_answer():
    time, ramp, vref, phases = _switch_over()
    crossing, delay, next_ramp = model_fit.loop_delay(time, ramp, vref, phases, 1.8)
    assert crossing == pytest.approx(500e-9, abs=0.1e-9)
    assert delay == pytest.approx(16e-9, abs=0.2e-9)
    assert next_ramp == pytest.approx(19e-9, abs=0.2e-9)


def test_loop_delay_tells_the_two_phases_apart():
    time, ramp, vref, phases = _switch_over(fall_at=510e-9, rise_at=530e-9)
    _, delay, next_ramp = model_fit.loop_delay(time, ramp, vref, phases, 1.8)
    assert delay == pytest.approx(10e-9, abs=0.2e-9)
    assert next_ramp == pytest.approx(30e-9, abs=0.2e-9)


def test_loop_delay_refuses_a_ramp_that_never_crosses():
    time, ramp, vref, phases = _switch_over()
    with pytest.raises(model_fit.FitError):
        model_fit.loop_delay(time, ramp * 0.5, vref, phases, 1.8)


def test_loop_delay_refuses_a_latch_that_never_switches():
    time, ramp, vref, (falling, rising) = _switch_over()
    with pytest.raises(model_fit.FitError):
        model_fit.loop_delay(time, ramp, vref, (np.full_like(time, 1.8), rising), 1.8)


# PREDICTION
def _current(code):
    """A mirror of 72 fixed units and 63 trimmed ones, 52 nA each, with a slight bow."""
    return 52e-9 * (72 + code) * (1 - 2e-5 * (code - 32) ** 2)


class _Fitter:
    """Stands in for the block simulations, with known parameters."""

    def __init__(self):
        self.dac_codes = []

    def dac(self, fit, codes):
        self.dac_codes += list(codes)
        fit.vref = 0.6
        for code in codes:
            fit.currents[code] = _current(code)

    def node(self, fit):
        fit.c_node = 4.1e-12

    def delay(self, fit, code):
        fit.delays[code] = 16e-9
        fit.next_ramp_delays[code] = 19e-9


def _equation(fit, code):
    return fit.frequency(code)


def test_prediction_picks_the_code_nearest_the_target():
    fitter = _Fitter()
    fit = model_fit.Fit(27, 1.8)
    code, estimate, frequencies = model_fit.predict(fitter, fit, _equation)
    every = model_fit.Fit(27, 1.8, vref=0.6, c_node=4.1e-12)
    every.currents = {near: _current(near) for near in range(64)}
    every.delays = {near: 16e-9 for near in range(64)}
    best = min(range(64), key=lambda near: abs(every.frequency(near) - 1e6))
    assert code == best
    assert abs(estimate - best) < 1
    assert set(frequencies) == {best - 1, best, best + 1}
    assert len(fitter.dac_codes) <= 5


def test_prediction_moves_with_the_capacitance():
    low, high = _Fitter(), _Fitter()
    high.node = lambda fit: setattr(fit, "c_node", 4.5e-12)
    code_low, _, _ = model_fit.predict(low, model_fit.Fit(27, 1.8), _equation)
    code_high, _, _ = model_fit.predict(high, model_fit.Fit(27, 1.8), _equation)
    # about 10% more capacitance needs about 10 more units
    assert 7 <= code_high - code_low <= 12


def test_prediction_refuses_a_falling_current():
    fitter = _Fitter()
    fitter.dac = lambda fit, codes: (setattr(fit, "vref", 0.6),
                                     fit.currents.update({code: 9e-6 - 5e-8 * code for code in codes}))
    with pytest.raises(model_fit.FitError):
        model_fit.predict(fitter, model_fit.Fit(27, 1.8), _equation)


def test_half_period_equation():
    fit = model_fit.Fit(27, 1.8, vref=0.6, c_node=4.6e-12)
    fit.currents[5] = 5.52e-6
    fit.delays[5] = 20e-9
    assert fit.half_period(5) == pytest.approx(520e-9)
    assert fit.frequency(5) == pytest.approx(1 / 1040e-9)


def test_guided_lines_guide_the_reference_and_hold_the_resistor():
    lines = model_fit.guided_lines({"vref": 0.6, "fb": 0.599, "xiref.rsplit": 0.41, "xiref.rx1": 0.2}, "xdut.")
    nodeset, held = lines.splitlines()
    assert nodeset == ".nodeset v(xdut.vref)=0.60000 v(xdut.fb)=0.59900"
    assert held == ".ic v(xdut.xiref.rsplit)=0.41000 v(xdut.xiref.rx1)=0.20000"
    assert model_fit.guided_lines({"vref": 0.6}) == ".nodeset v(vref)=0.60000"
