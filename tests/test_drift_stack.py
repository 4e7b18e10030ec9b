import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import drift_stack  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "drift_stack"


# PARTS
def test_resistance_alone_moves_the_frequency_by_its_share():
    # 480 ns of ramp and 20 ns of delay: R up 1% moves t_half by 4.8 ns of 500
    trim = (120e3, 4e-12, 20e-9)
    point = (121.2e3, 4e-12, 20e-9)
    drift, moved, interaction = drift_stack.parts(trim, point)
    assert drift == pytest.approx(100 * (500 / 504.8 - 1), rel=1e-9)
    assert moved == pytest.approx([drift, 0, 0], abs=1e-12)
    assert interaction == pytest.approx(0, abs=1e-12)


def test_a_longer_delay_lowers_the_frequency():
    drift, moved, _ = drift_stack.parts((120e3, 4e-12, 20e-9), (120e3, 4e-12, 25e-9))
    assert moved[2] == pytest.approx(100 * (500 / 505 - 1), rel=1e-9)
    assert drift < 0


def test_parts_add_up_to_first_order_in_both_orders():
    trim, point = (120e3, 4e-12, 20e-9), (121e3, 4.02e-12, 22e-9)
    drift, moved, interaction = drift_stack.parts(trim, point)
    back, moved_back, _ = drift_stack.parts(point, trim)
    assert abs(interaction) < 0.01 * abs(drift)
    assert sum(moved) + interaction == pytest.approx(drift)
    assert (1 + drift / 100) * (1 + back / 100) == pytest.approx(1)
    assert all(first * second < 0 for first, second in zip(moved, moved_back))


def test_parts_reject_a_non_physical_parameter():
    with pytest.raises(drift_stack.StackError):
        drift_stack.parts((120e3, 0.0, 20e-9), (120e3, 4e-12, 20e-9))
    with pytest.raises(drift_stack.StackError):
        drift_stack.parts((120e3, 4e-12, 20e-9), (120e3, 4e-12, -1e-9))


# GATHER
def test_read_point():
    row = drift_stack.read_point(CASES / "point.log")
    assert row["corner"] == "slow_cold"
    assert row["temp"] == -40 and row["vdd"] == 1.62
    assert row["t_d_part_pct"] == pytest.approx(-0.41)


def test_read_point_fails_on_a_missing_or_garbled_figure(tmp_path):
    for name in ("missing_part.log", "garbled.log", "absent.log"):
        with pytest.raises(drift_stack.StackError):
            drift_stack.read_point(CASES / name)


def test_gather_orders_the_points(tmp_path):
    hot = tmp_path / "hot.log"
    hot.write_text((CASES / "point.log").read_text().replace("# corner slow_cold", "# corner tt")
                   .replace("temp = -40", "temp = 125"))
    cold = tmp_path / "cold.log"
    shutil.copy(CASES / "point.log", cold)
    rows = drift_stack.gather([cold, hot], tmp_path / "stack.csv", tmp_path / "stack.rst", "Introduction.")
    assert [row["corner"] for row in rows] == ["tt", "slow_cold"]
    text = (tmp_path / "stack.rst").read_text()
    assert "-0.41" in text and "slow_cold" in text
    with pytest.raises(drift_stack.StackError):
        drift_stack.gather([], tmp_path / "none.csv", tmp_path / "none.rst", "Introduction.")
