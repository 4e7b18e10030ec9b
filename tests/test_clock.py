import numpy as np
import pytest

from measure import clock

VDD = 1.8


def square(periods, duty, start=1e-6, edge=1e-9, step=0.5e-9, tail=2e-6):
    """A clock with given periods and duty cycle, low before start."""
    time = np.arange(0, start + sum(periods) + tail, step)
    level = np.zeros_like(time)
    begin = start
    for period in periods:
        high = duty * period
        level += np.clip((time - begin) / edge, 0, 1) * np.clip((begin + high - time) / edge + 1, 0, 1)
        begin += period
    return time, VDD * np.clip(level, 0, 1)


def write(path, *columns):
    np.savetxt(path, np.column_stack(columns))
    return path


def test_oscillation_known_answer(tmp_path):
    time, clk = square([1e-6] * 10, 0.4)
    current = np.full_like(time, -30e-6)
    path = write(tmp_path / "osc.dat", time, clk, time, current)
    figures = clock.oscillation(path, VDD, 2e-6)
    assert figures["freq_mhz"] == pytest.approx(1.0, rel=1e-4)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.1)
    assert figures["idd_ua"] == pytest.approx(30.0, rel=1e-3)
    assert figures["valid_cycles"] == 8


def test_oscillation_half_frequency_and_swapped_duty(tmp_path):
    time, clk = square([2e-6] * 6, 0.6)
    current = np.full_like(time, -30e-6)
    figures = clock.oscillation(write(tmp_path / "osc.dat", time, clk, time, current), VDD, 1e-6)
    assert figures["freq_mhz"] == pytest.approx(0.5, rel=1e-4)
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.1)
    assert figures["valid_cycles"] == 0


def test_current_sign_follows_ngspice(tmp_path):
    time, clk = square([1e-6] * 6, 0.5)
    current = np.full_like(time, 12e-6)
    figures = clock.oscillation(write(tmp_path / "osc.dat", time, clk, time, current), VDD, 1e-6)
    assert figures["idd_ua"] == pytest.approx(-12.0, rel=1e-3)


def test_settled_window_is_the_last_cycles(tmp_path):
    time, clk = square([1.5e-6, 1.2e-6, 1e-6, 1e-6, 1e-6, 1e-6], 0.5)
    current = np.full_like(time, -1e-6)
    figures = clock.oscillation(write(tmp_path / "osc.dat", time, clk, time, current), VDD, 0.0)
    assert figures["freq_mhz"] == pytest.approx(1.0, rel=1e-4)


def test_small_swing_is_not_valid(tmp_path):
    time, clk = square([1e-6] * 8, 0.5)
    clk = 0.5 * clk + 0.45
    current = np.full_like(time, -1e-6)
    figures = clock.oscillation(write(tmp_path / "osc.dat", time, clk, time, current), VDD, 0.0)
    assert figures["valid_cycles"] == 0


def test_first_valid_edge():
    time, clk = square([1.3e-6, 1.1e-6, 1.005e-6, 1e-6, 1e-6, 1e-6, 1e-6], 0.5, start=3e-6)
    first, period = clock.first_valid_edge(time, clk, VDD, 1e-6)
    assert period == pytest.approx(1e-6, rel=1e-3)
    assert first == pytest.approx(2e-6 + 1.3e-6 + 1.1e-6, rel=1e-3)


@pytest.mark.parametrize("widths, shortest", [((500e-9, 3e-9), 3e-9), ((3e-9, 500e-9), 3e-9), ((520e-9, 480e-9), 480e-9)])
def test_shortest_pulse_either_order(widths, shortest):
    time = np.arange(0, 4e-6, 0.25e-9)
    clk = np.zeros_like(time)
    begin = 0.5e-6
    for width in widths:
        clk[(time >= begin) & (time < begin + width)] = VDD
        begin += 1.5e-6
    found, ends_low = clock.shortest_pulse(time, clk, VDD)
    assert found == pytest.approx(shortest, abs=0.5e-9)
    assert ends_low


def test_clock_stuck_high_is_reported():
    time = np.arange(0, 2e-6, 1e-9)
    clk = np.where(time > 1e-6, VDD, 0.0)
    width, ends_low = clock.shortest_pulse(time, clk, VDD)
    assert not ends_low


def test_missing_file_fails(tmp_path):
    with pytest.raises(clock.MeasureError):
        clock.oscillation(tmp_path / "absent.dat", VDD, 0.0)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "osc.dat"
    path.write_text("0 0 0 0\n" * 20 + "1e-9 nan? 0 0\n")
    with pytest.raises(clock.MeasureError):
        clock.oscillation(path, VDD, 0.0)


def test_no_oscillation_fails(tmp_path):
    time = np.arange(0, 10e-6, 1e-9)
    flat = np.zeros_like(time)
    with pytest.raises(clock.MeasureError):
        clock.oscillation(write(tmp_path / "osc.dat", time, flat, time, flat), VDD, 0.0)


def test_main_fails_without_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert clock.main(["osc", "--start", "0"]) == 1


def test_pulses_before_the_enable_drop_are_not_counted():
    time = np.arange(0, 4e-6, 0.25e-9)
    clk = np.zeros_like(time)
    clk[(time >= 0.2e-6) & (time < 0.3e-6)] = VDD  # start-up pulse
    clk[(time >= 1.0e-6) & (time < 1.5e-6)] = VDD  # EN falls inside this one
    width, _ = clock.shortest_pulse(time, clk, VDD, since=1.003e-6)
    assert width == pytest.approx(0.5e-6, abs=1e-9)
    width, _ = clock.shortest_pulse(time, clk, VDD)
    assert width == pytest.approx(0.1e-6, abs=1e-9)


def test_startup_figures(tmp_path):
    time, clk = square([1.2e-6, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6], 0.5, start=2e-6)
    write(tmp_path / "startup.dat", time, clk)
    enable = np.where(time < 5.203e-6, VDD, 0.0)
    cut = np.where(time < 5.7e-6, clk, 0.0)
    write(tmp_path / "drop.dat", time, cut, time, enable)
    figures = clock.startup(tmp_path / "startup.dat", tmp_path / "drop.dat", VDD, 1e-6)
    assert figures["first_edge_us"] == pytest.approx(2.2, rel=1e-3)
    assert figures["shortest_pulse_ratio"] == pytest.approx(1.0, rel=1e-2)
    assert figures["clk_ends_low"] == 1


def test_startup_runt_is_seen(tmp_path):
    time, clk = square([1.0e-6] * 6, 0.5, start=2e-6)
    write(tmp_path / "startup.dat", time, clk)
    enable = np.where(time < 5.003e-6, VDD, 0.0)
    cut = np.where(time < 5.006e-6, clk, 0.0)
    write(tmp_path / "drop.dat", time, cut, time, enable)
    figures = clock.startup(tmp_path / "startup.dat", tmp_path / "drop.dat", VDD, 1e-6)
    assert figures["shortest_pulse_ns"] == pytest.approx(6.0, abs=1.0)
    assert figures["shortest_pulse_ratio"] < 0.05


def test_startup_without_enable_drop_fails(tmp_path):
    time, clk = square([1.0e-6] * 6, 0.5, start=2e-6)
    write(tmp_path / "startup.dat", time, clk)
    write(tmp_path / "drop.dat", time, clk, time, np.full_like(time, VDD))
    with pytest.raises(clock.MeasureError):
        clock.startup(tmp_path / "startup.dat", tmp_path / "drop.dat", VDD, 1e-6)
