import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "size_timing_resistor.py"
spec = importlib.util.spec_from_file_location("size_timing_resistor", SCRIPT)
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


# CARD EQUATIONS
def test_xhigh_segment_known_answer():
    # leff = 20, weff = 1.354, body = 2000 * 20 / 1.354, head = 188.2 / 2.764
    body, heads = sizing.xhigh_parts(1.41, 20.0592)
    assert body == pytest.approx(29542.1, abs=0.1)
    assert heads == pytest.approx(2 * 68.090, abs=0.01)


def test_generic_segment_known_answer():
    # 48.2 ohm/sq over 97.2 / 1.944 squares
    assert sizing.generic_ohm(2.0, 97.2) == pytest.approx(2410.0, abs=0.01)


def test_temperature_factor_sign():
    xhigh = sizing.Piece(1.41, 20.0592, 1)
    generic = sizing.Piece(2.0, 1e-9, 1)
    # A lone xhigh body falls with temperature at about -2.47e-3 /K
    assert sizing.tempco(xhigh, generic, 25.0) == pytest.approx(-2.46e-3, rel=0.02)


# SIZING
def test_size_meets_target_and_nulls_slope():
    xhigh, generic = sizing.size(112e3)
    assert sizing.resistance(xhigh, generic, 27.0) == pytest.approx(112e3, rel=1e-3)
    assert abs(sizing.tempco(xhigh, generic, 27.0)) < 2e-6
    # Without heads the ratio is 2.47e-3 / 8.916e-4, about 2.76
    body, heads = sizing.xhigh_parts(xhigh.width, xhigh.segment_length)
    ratio = generic.segments * sizing.generic_ohm(generic.width, generic.segment_length) / (body + heads)
    assert 2.6 < ratio < 2.8
    assert generic.segment_length <= 100.0 and generic.width >= 2.0


def test_target_scales_lengths():
    small = sizing.size(56e3)
    large = sizing.size(112e3)
    total = [p.segments * p.segment_length for p in large[1:]] + [large[0].segment_length]
    half = [p.segments * p.segment_length for p in small[1:]] + [small[0].segment_length]
    assert total[0] == pytest.approx(2 * half[0], rel=0.01)
    assert total[1] == pytest.approx(2 * half[1], rel=0.03)


# BAD INPUT
@pytest.mark.parametrize("target", [0.0, -112e3, float("nan"), float("inf"), "112k"])
def test_bad_target_raises(target):
    with pytest.raises(ValueError):
        sizing.size(target)


def test_narrow_generic_raises():
    with pytest.raises(ValueError):
        sizing.size(112e3, generic_width=1.0)


def test_unknown_xhigh_width_raises():
    with pytest.raises(ValueError):
        sizing.size(112e3, xhigh_width=1.0)


@pytest.mark.parametrize("argument", ["-5", "abc", ""])
def test_command_line_fails_on_garbage(argument):
    result = subprocess.run([sys.executable, str(SCRIPT), "--", argument], capture_output=True, text=True)
    assert result.returncode != 0
    assert "resistance_ohm" not in result.stdout


def test_command_line_prints_figures():
    result = subprocess.run([sys.executable, str(SCRIPT), "112e3"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "residual_tempco_ppm_per_k = " in result.stdout
