import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import trim_bench  # noqa: E402


def test_card_resistance_known_answer():
    # 0.35 x 10 um: leff 9.9408, weff 0.294, crowding 0.022848
    # heads 2 x 188.2 / 1.681152, body 2000 x 9.9408 / 0.271152
    assert trim_bench.card_resistance(0.35, 10, 2000, 1.0, 0.0, 25) == pytest.approx(73546.6, abs=0.5)


def test_card_resistance_falls_when_hot():
    # body factor 1 - 0.247 + 0.027, head factor 1 - 0.043 - 0.13
    assert trim_bench.card_resistance(0.35, 10, 2000, 1.0, 0.0, 125) == pytest.approx(57376.9, abs=0.5)
    assert trim_bench.card_resistance(0.35, 10, 2000, 1.0, 0.0, -40) > 73546.6


def test_corrected_sheet_follows_its_own_sheet():
    assert trim_bench.corrected_sheet(2000, 125) == pytest.approx(1560.0)
    assert trim_bench.corrected_sheet(2000, 25) == pytest.approx(2000.0)
    # a higher sheet has a more negative coefficient
    assert trim_bench.corrected_sheet(2300, 125) / 2300 < trim_bench.corrected_sheet(1700, 125) / 1700


def test_error_sign():
    assert trim_bench.error_pct(1.01e6) == pytest.approx(1.0)
    assert trim_bench.error_pct(0.98e6) == pytest.approx(-2.0)


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    runner = trim_bench.Runner(tmp_path, header, tmp_path / "cells.spice")
    with pytest.raises(trim_bench.BenchError):
        runner._header(27, 1.8)


def test_incomplete_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert trim_bench.main(["trim"]) == 1


def _kit_files(tmp_path, res_shift="300.0", polycd_shift="5.5e-09"):
    params = tmp_path / "parameters_res_high.spice"
    params.write_text(f".param sw_sky130_fd_pr__res_xhigh_po_rs = {{2000.0+corner_factor*{res_shift}}} + process_mc_factor\n"
                      ".param sw_poly_head_res = {1.0+corner_factor*0.125} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)\n"
                      ".param other = 1\n")
    fets = tmp_path / "parameters_fet_nokit.spice"
    fets.write_text(f".param sw_polycd = {{0.0+corner_factor*{polycd_shift}}} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param corner_factor=1\n.param MC_PR_SWITCH=0\n.include {fets}\n.include {params}\n.temp 125\n.param vdd=1.98\n")
    return header, params


def test_header_gets_a_reachable_sheet_line(tmp_path):
    header, params = _kit_files(tmp_path)
    runner = trim_bench.Runner(tmp_path, header, tmp_path / "cells.spice")
    text = runner._header(27, 1.8)
    assert ".temp 27" in text and ".param vdd=1.8" in text
    copy = tmp_path / "parameters_res.spice"
    assert str(copy) in text and str(params) not in text
    assert copy.read_text().startswith(".param sw_sky130_fd_pr__res_xhigh_po_rs=2300\n")


def test_card_values_come_from_the_kit_files(tmp_path):
    header, _ = _kit_files(tmp_path, res_shift="-300.0", polycd_shift="-5.5e-09")
    runner = trim_bench.Runner(tmp_path, header, tmp_path / "cells.spice")
    runner._header(27, 1.8)
    assert runner.card == pytest.approx({"sheet": 1700.0, "head_scale": 1.125, "poly_cd": -5.5e-9})


def test_kit_parameter_reads_the_corner_shift():
    text = ".param sw_polycd = {0.0+corner_factor*5.5e-09} + process_mc_factor\n"
    assert trim_bench.kit_parameter(text, "sw_polycd", 1.0) == pytest.approx(5.5e-9)
    assert trim_bench.kit_parameter(text, "sw_polycd", 0.0) == 0.0
    assert trim_bench.kit_parameter(".param sw_polycd = {0.0+corner_factor*-5.5e-09}\n", "sw_polycd", 1.0) == pytest.approx(-5.5e-9)


@pytest.mark.parametrize("text", ["", ".param sw_polycd = 5.5e-09\n",
                                  ".param sw_polycd = {0.0+corner_factor*1e-9}\n.param sw_polycd = {0.0+corner_factor*2e-9}\n"])
def test_kit_parameter_missing_or_garbled_fails(text):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.kit_parameter(text, "sw_polycd", 1.0)


def test_header_without_transistor_parameters_fails(tmp_path):
    header, _ = _kit_files(tmp_path)
    header.write_text("\n".join(line for line in header.read_text().splitlines() if "parameters_fet" not in line))
    runner = trim_bench.Runner(tmp_path, header, tmp_path / "cells.spice")
    with pytest.raises(trim_bench.BenchError):
        runner._header(27, 1.8)


def test_header_without_resistor_parameters_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    runner = trim_bench.Runner(tmp_path, header, tmp_path / "cells.spice")
    with pytest.raises(trim_bench.BenchError):
        runner._header(27, 1.8)


def test_timing_resistor_pieces_come_from_fc_iref(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\nXR1 A B 0 sky130_fd_pr__res_xhigh_po w=0.35 l=9\n.ends\n"
                       ".subckt fc_iref VDD VSS EN VG FB PG\nXRX0 FB rt1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=16.795\n"
                       "XRG0 rt1 VSS sky130_fd_pr__res_generic_po w=2 l=98.33\n.ends fc_iref\n")
    assert trim_bench.timing_resistor_pieces(netlist) == [(1.41, 16.795)]


def test_timing_resistor_pieces_missing_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fc_iref VDD VSS EN VG FB PG\nXRG0 FB VSS sky130_fd_pr__res_generic_po w=2 l=98\n.ends\n")
    with pytest.raises(trim_bench.BenchError):
        trim_bench.timing_resistor_pieces(netlist)
    netlist.write_text("* nothing here\n")
    with pytest.raises(trim_bench.BenchError):
        trim_bench.timing_resistor_pieces(netlist)


def test_lone_deviation_against_the_card():
    assert trim_bench.lone_deviation(10100.0, 10000.0) == pytest.approx(0.01)
    assert trim_bench.lone_deviation(9900.0, 10000.0) == pytest.approx(-0.01)


def test_lone_deviation_divides_out_a_sample_mismatch():
    # 1% below the card at 27 C, and the same 1% below at the hot end: the
    # temperature coefficient is right and the ratio check reads zero
    reference = (24734.7 * 0.99, 24734.7)
    assert trim_bench.lone_deviation(20000.0 * 0.99, 20000.0, reference) == pytest.approx(0.0, abs=1e-12)
    # a coefficient that moves R 2% more than the card does is seen, with its sign
    assert trim_bench.lone_deviation(20000.0 * 0.99 * 1.02, 20000.0, reference) == pytest.approx(0.02)
    assert trim_bench.lone_deviation(20000.0 * 0.99 / 1.02, 20000.0, reference) == pytest.approx(1 / 1.02 - 1)


@pytest.mark.parametrize("simulated, expected", [(0.0, 1e4), (-5.0, 1e4), (1e4, 0.0), (float("nan"), 1e4)])
def test_lone_deviation_refuses_garbled_readings(simulated, expected):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.lone_deviation(simulated, expected)


def test_neighbours_stay_inside_the_codes():
    assert trim_bench.neighbours(27) == [26, 27, 28]
    assert trim_bench.neighbours(0) == [0, 1]
    assert trim_bench.neighbours(63) == [62, 63]


def _clock(periods, vdd=1.8, start=0.2e-6, step=1e-9):
    """A square clock with the given periods, 50% duty, sampled every step."""
    rises = start + np.concatenate([[0], np.cumsum(periods)])
    time = np.arange(0, rises[-1] + 0.5e-6, step)
    phase = np.zeros_like(time)
    for begin, period in zip(rises[:-1], periods):
        inside = (time >= begin) & (time < begin + period / 2)
        phase[inside] = vdd
    phase[(time >= rises[-1]) & (time < rises[-1] + 0.25e-6)] = vdd
    return time, phase


def test_settled_frequency_known_answer():
    periods = [1.2e-6, 1.1e-6, 1.05e-6] + [1.0e-6] * 6
    time, volts = _clock(periods)
    frequency, last_rise = trim_bench.settled_frequency(time, volts, 1.8, 0.1e-6)
    assert frequency == pytest.approx(1e6, rel=2e-3)
    # three settled periods after three settled ones: it stops at the last rise
    assert last_rise == pytest.approx(0.2e-6 + sum(periods), abs=2e-9)


def test_settled_frequency_waits_while_the_period_drifts():
    periods = [1.0e-6 * (1 - 0.01 * index) for index in range(9)]
    time, volts = _clock(periods)
    assert trim_bench.settled_frequency(time, volts, 1.8, 0.1e-6) is None


def test_settled_frequency_counts_only_after_start():
    periods = [1.0e-6] * 6 + [0.5e-6] * 6
    time, volts = _clock(periods)
    frequency, _ = trim_bench.settled_frequency(time, volts, 1.8, 6.1e-6)
    assert frequency == pytest.approx(2e6, rel=2e-3)
    assert trim_bench.settled_frequency(time, volts, 1.8, 9.1e-6) is None


# RUNS FROM THE SETTLED BIAS
def test_settled_start_frequency_skips_the_first_period():
    periods = [1.5e-6] + [1.0e-6] * 4 + [0.5e-6]
    time, volts = _clock(periods)
    frequency, last_rise = trim_bench.settled_start_frequency(time, volts, 1.8)
    assert frequency == pytest.approx(1e6, rel=2e-3)
    assert last_rise == pytest.approx(0.2e-6 + 1.5e-6 + trim_bench.MEASURED_CYCLES * 1e-6, abs=2e-9)


def test_settled_start_frequency_is_the_mean_period():
    periods = [1.0e-6, 1.0e-6, 1.001e-6, 0.999e-6, 1.002e-6]
    time, volts = _clock(periods, step=0.1e-9)
    frequency, _ = trim_bench.settled_start_frequency(time, volts, 1.8)
    assert frequency == pytest.approx(1 / 1.0005e-6, rel=2e-4)


def test_settled_start_frequency_rejects_a_drifting_clock_either_way():
    for factor in (1.01, 0.99):
        periods = [1.0e-6 * factor ** index for index in range(6)]
        time, volts = _clock(periods)
        assert trim_bench.settled_start_frequency(time, volts, 1.8) is None


def test_settled_start_frequency_needs_every_period():
    # one period short of the first and the measured ones
    time, volts = _clock([1.0e-6] * trim_bench.MEASURED_CYCLES)
    assert trim_bench.settled_start_frequency(time, volts, 1.8) is None


def test_guided_start_held_judges_both_nodes():
    bias = {"vref": 0.6}
    assert trim_bench.guided_start_held(0.601, 0.6005, bias)
    assert not trim_bench.guided_start_held(0.0, 0.6, bias)
    assert not trim_bench.guided_start_held(0.6, 0.0, bias)
    assert not trim_bench.guided_start_held(0.7, 0.7, bias)


def test_settled_start_frequency_reads_only_after_start():
    periods = [2.0e-6] * 3 + [1.0e-6] * 6
    time, volts = _clock(periods)
    frequency, _ = trim_bench.settled_start_frequency(time, volts, 1.8, start=5.0e-6)
    assert frequency == pytest.approx(1e6, rel=2e-3)
    assert trim_bench.settled_start_frequency(time, volts, 1.8, start=2.0e-6) is None


def test_timing_resistor_pieces_default_to_the_schematic():
    # the extracted fc_iref has no w= on its res_xhigh_po, so the schematic is read
    assert trim_bench.timing_resistor_pieces() == [(1.41, 72.22), (1.41, 72.22)]
