from pathlib import Path

import numpy as np
import pytest

from measure import jitter_total
from measure.noise import MeasureError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(1, 7, 121)
RAMP = 480e-9
PERIOD = 1e-6
CURRENT = 5e-6
KELVIN = 300.15


def noise_vectors(sources, gain=1.0, frequency=FREQUENCY):
    """A charge-noise plot as ngspice names it, from device densities in A/rtHz."""
    vectors = {"frequency": frequency}
    total = np.zeros_like(frequency)
    for name, density in sources.items():
        vectors[name] = density
        vectors[name + ".id"] = density
        total += density**2
    vectors["onoise_spectrum"] = np.sqrt(total)
    vectors["inoise_spectrum"] = np.sqrt(total) / gain
    return vectors


def timing_chain(frequency, chain, body):
    """Generic segments that make exactly 4kT/R, reached through a gain of 1."""
    density = np.sqrt(4 * 1.380649e-23 * KELVIN * (chain - body)) / chain
    return {"onoise_r.xiref.xrg0.rsky130_fd_pr__res_generic_po": np.full_like(frequency, density)}


CELLS_NETLIST = "".join(f".subckt {cell} A B\n.ends {cell}\n" for cell in
                        ("fc_ota", "fc_iref", "fc_trim", "fc_ladder", "fc_switches"))

OP = {"iout_a": CURRENT, "vref_volts": 0.6, "timing_r_ohm": 113.6e3, "xhigh_body_ohm": 32.4e3,
      "ramp_s": RAMP, "period_s": PERIOD}


# WINDOW

def test_white_current_gives_its_closed_form():
    power = np.full_like(FREQUENCY, (2e-12) ** 2)
    tail = 1 / (np.pi**2 * FREQUENCY[-1])
    expected = 100 * np.sqrt((2e-12) ** 2 * (RAMP - tail)) / CURRENT / PERIOD
    assert jitter_total.current_jitter_pct(FREQUENCY, power, CURRENT, RAMP, PERIOD) == pytest.approx(expected, rel=0.005)


def test_two_ramps_add_as_independent_for_white_and_coherent_for_flicker():
    white = np.full_like(FREQUENCY, 1e-24)
    one_ramp = 1e-24 * (RAMP / 2 - 1 / (2 * np.pi**2 * FREQUENCY[-1]))
    both = jitter_total.charge_variance(FREQUENCY, white, RAMP, PERIOD / 2)
    assert both / one_ramp == pytest.approx(2, rel=0.01)
    flicker = 1e-20 / FREQUENCY
    band = (10.0, 1e3)
    expected = 1e-20 * (2 * RAMP) ** 2 * np.log(100)
    assert jitter_total.charge_variance(FREQUENCY, flicker, RAMP, PERIOD / 2, band) == pytest.approx(expected, rel=0.001)


def test_current_share_follows_density_and_current():
    power = np.full_like(FREQUENCY, 4e-24)
    share = jitter_total.current_jitter_pct(FREQUENCY, power, CURRENT, RAMP, PERIOD)
    assert jitter_total.current_jitter_pct(FREQUENCY, 4 * power, CURRENT, RAMP, PERIOD) == pytest.approx(2 * share)
    assert jitter_total.current_jitter_pct(FREQUENCY, power, 2 * CURRENT, RAMP, PERIOD) == pytest.approx(share / 2)


def test_comparator_share_as_the_jitter_bench():
    power = np.full_like(FREQUENCY, (40e-9) ** 2)
    rms = 40e-9 * np.sqrt(FREQUENCY[-1] - FREQUENCY[0])
    expected = 100 * np.sqrt(2) * rms / (0.6 / RAMP) / PERIOD
    assert jitter_total.comparator_jitter_pct(FREQUENCY, power, 0.6, RAMP, PERIOD) == pytest.approx(expected, rel=0.001)


def test_wander_of_a_flicker_current():
    power = (26e-12) ** 2 * 10 / FREQUENCY
    expected = 1e6 * 26e-12 * np.sqrt(10 * np.log(1000)) / 5.35e-6
    assert jitter_total.wander_ppm(FREQUENCY, power, 5.35e-6) == pytest.approx(expected, rel=0.001)


def test_short_band_fails():
    frequency = np.logspace(2, 7, 101)
    with pytest.raises(MeasureError):
        jitter_total.wander_ppm(frequency, np.ones_like(frequency), 1.0)


# SOURCES

def test_groups_and_the_body_noise():
    ota = np.full_like(FREQUENCY, 3e-12)
    trim = np.full_like(FREQUENCY, 1e-12)
    sources = {"onoise.m.xota.xmload1.msky130_fd_pr__nfet_01v8": ota,
               "onoise.m.xtrim.x17.msky130_fd_pr__pfet_01v8_lvt": trim,
               "onoise_rt0": np.zeros_like(FREQUENCY)}
    sources.update(timing_chain(FREQUENCY, OP["timing_r_ohm"], OP["xhigh_body_ohm"]))
    comparator = (FREQUENCY, np.full_like(FREQUENCY, 40e-9))
    figures = jitter_total.measure(noise_vectors(sources), OP, comparator, KELVIN - 273.15)
    body = 1e12 * np.sqrt(4 * 1.380649e-23 * KELVIN * OP["xhigh_body_ohm"]) / OP["timing_r_ohm"]
    assert figures["xhigh_body_100khz_pa"] == pytest.approx(body, rel=1e-3)
    assert figures["ota_100khz_pa"] == pytest.approx(3, rel=1e-6)
    assert figures["mirror_100khz_pa"] == pytest.approx(1, rel=1e-6)
    assert figures["resistor_noise_ratio"] == pytest.approx(1, rel=1e-6)
    assert figures["ota_jitter_pct"] == pytest.approx(3 * figures["mirror_jitter_pct"], rel=1e-6)
    assert figures["total_jitter_pct"] == pytest.approx(np.hypot(figures["current_jitter_pct"], figures["comparator_jitter_pct"]))
    assert figures["current_jitter_pct"] > figures["ota_jitter_pct"]


def test_body_noise_follows_the_probe_gain():
    sources = timing_chain(FREQUENCY, OP["timing_r_ohm"], OP["xhigh_body_ohm"])
    halved = {name: density / 2 for name, density in sources.items()}
    comparator = (FREQUENCY, np.full_like(FREQUENCY, 40e-9))
    full = jitter_total.measure(noise_vectors(sources), OP, comparator, KELVIN - 273.15)
    half = jitter_total.measure(noise_vectors(halved, gain=0.5), OP, comparator, KELVIN - 273.15)
    assert half["xhigh_body_100khz_pa"] == pytest.approx(full["xhigh_body_100khz_pa"] / 2, rel=1e-6)


def test_silent_resistor_fails():
    sources = timing_chain(FREQUENCY, OP["timing_r_ohm"], OP["xhigh_body_ohm"])
    sources["onoise_r.xladder_bias.xrl1.rbody"] = np.zeros_like(FREQUENCY)
    comparator = (FREQUENCY, np.full_like(FREQUENCY, 40e-9))
    with pytest.raises(MeasureError, match="xladder_bias.xrl1.rbody"):
        jitter_total.measure(noise_vectors(sources), OP, comparator, 27)


def test_timing_resistor_off_its_thermal_noise_fails():
    sources = timing_chain(FREQUENCY, OP["timing_r_ohm"], OP["xhigh_body_ohm"])
    doubled = {name: density * np.sqrt(2) for name, density in sources.items()}
    comparator = (FREQUENCY, np.full_like(FREQUENCY, 40e-9))
    with pytest.raises(MeasureError, match="4kT/R"):
        jitter_total.measure(noise_vectors(doubled), OP, comparator, KELVIN - 273.15)


# FILES

def test_raw_file_ascii_and_binary(tmp_path):
    ascii_vectors = jitter_total.read_raw(CASES / "jitter_total_op.txt")
    assert ascii_vectors["iout_a"][0] == pytest.approx(5.35e-6)
    assert ascii_vectors["ramp_s"][0] == pytest.approx(480e-9)
    assert ascii_vectors["split_volts"][0] == pytest.approx(0.26)
    names = ["frequency", "onoise_spectrum"]
    table = np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 2e-12)])
    header = "Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    header += f"No. Variables: {len(names)}\nNo. Points: {len(FREQUENCY)}\nVariables:\n"
    header += "".join(f"\t{index}\t{name}\tnotype\n" for index, name in enumerate(names)) + "Binary:\n"
    path = tmp_path / "noise.raw"
    path.write_bytes(header.encode() + table.astype("<f8").tobytes())
    vectors = jitter_total.read_raw(path)
    assert vectors["frequency"] == pytest.approx(FREQUENCY)
    assert vectors["onoise_spectrum"][-1] == pytest.approx(2e-12)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    sources = {"onoise.m.xota.xmload1.msky130_fd_pr__nfet_01v8": np.full_like(FREQUENCY, 2e-12)}
    op = jitter_total.read_operating_point(CASES / "jitter_total_op.txt")
    sources.update(timing_chain(FREQUENCY, op["timing_r_ohm"], op["xhigh_body_ohm"]))
    vectors = noise_vectors(sources)
    names = list(vectors)
    header = "Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    header += f"No. Variables: {len(names)}\nNo. Points: {len(FREQUENCY)}\nVariables:\n"
    header += "".join(f"\t{index}\t{name}\tnotype\n" for index, name in enumerate(names)) + "Binary:\n"
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    (tmp_path / "charge.raw").write_bytes(header.encode() + table.tobytes())
    (tmp_path / "op.raw").write_bytes((CASES / "jitter_total_op.txt").read_bytes())
    np.savetxt(tmp_path / "comparator.txt", np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 40e-9)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "cells.spice").write_text(CELLS_NETLIST)
    assert jitter_total.main(["charge.raw", "op.raw", "comparator.txt", "cells.spice"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["total_jitter_pct"]) > float(figures["current_jitter_pct"]) > 0
    assert float(figures["wander_ppm"]) > float(figures["wander_current_ppm"]) > 0


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert jitter_total.main(["charge.raw", "op.raw", "comparator.txt", "cells.spice"]) == 1


def test_missing_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert jitter_total.main(["charge.raw", "op.raw", "comparator.txt", "cells.spice"]) == 1


@pytest.mark.parametrize("case", ["jitter_total_garbled.txt", "jitter_total_short.txt"])
def test_garbled_raw_fails(case):
    with pytest.raises(MeasureError):
        jitter_total.read_raw(CASES / case)


def test_operating_point_without_current_fails():
    with pytest.raises(MeasureError, match="iout_a"):
        jitter_total.read_operating_point(CASES / "jitter_total_no_current.txt")


# TIMING RESISTOR SPLIT

SCHEMATIC = """.subckt fc_iref VDD VSS EN VG FB PG
XRG0 FB rt1 sky130_fd_pr__res_generic_po w=2 l=100
XRG1 rt1 rsplit sky130_fd_pr__res_generic_po w=2 l=100
XRPX0 rsplit rx1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=72.22
XRPX1 rx1 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=72.22
XRPG0 rsplit rg1 sky130_fd_pr__res_generic_po w=2 l=100
XRPG1 rg1 rg2 sky130_fd_pr__res_generic_po w=2 l=100
XRPG2 rg2 rg3 sky130_fd_pr__res_generic_po w=2 l=100
XRPG3 rg3 rg4 sky130_fd_pr__res_generic_po w=2 l=100
XRPG4 rg4 rg5 sky130_fd_pr__res_generic_po w=2 l=100
XRPG5 rg5 VSS sky130_fd_pr__res_generic_po w=2 l=100
.ends fc_iref
"""


def test_parallel_branch_is_three_times_the_series_one(tmp_path):
    netlist = tmp_path / "fc_iref.spice"
    netlist.write_text(SCHEMATIC)
    assert jitter_total.parallel_to_series(netlist) == pytest.approx(3.0, rel=1e-12)


def test_operating_point_splits_the_chain(tmp_path):
    # series 65.4 kohm from 0.6 - 0.26 V over 5.2 uA, parallel generic 3 x that,
    # so 1.326 uA there and 3.874 uA in the res_xhigh_po pair
    netlist = tmp_path / "fc_iref.spice"
    netlist.write_text(SCHEMATIC)
    values = jitter_total.read_operating_point(CASES / "jitter_total_op.txt", netlist)
    series = 0.34 / 5.2e-6
    xhigh = 5.2e-6 - 0.26 / (3 * series)
    assert values["timing_r_ohm"] == pytest.approx(0.6 / 5.2e-6, rel=1e-9)
    assert values["xhigh_body_ohm"] == pytest.approx(0.26 * xhigh / 5.2e-6**2, rel=1e-9)
    assert values["xhigh_body_ohm"] == pytest.approx(37.25e3, rel=1e-3)


def test_operating_point_of_the_committed_schematic():
    values = jitter_total.read_operating_point(CASES / "jitter_total_op.txt")
    assert 0 < values["xhigh_body_ohm"] < values["timing_r_ohm"]


def test_rx1_off_midway_fails():
    with pytest.raises(MeasureError, match="rx1"):
        jitter_total.read_operating_point(CASES / "jitter_total_off_midway.txt")


def test_schematic_without_parallel_branch_fails(tmp_path):
    netlist = tmp_path / "fc_iref.spice"
    netlist.write_text(".subckt fc_iref VDD VSS EN VG FB PG\n"
                       "XRX0 FB rt1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=16\n"
                       "XRG0 rt1 VSS sky130_fd_pr__res_generic_po w=2 l=98\n.ends\n")
    with pytest.raises(MeasureError):
        jitter_total.read_operating_point(CASES / "jitter_total_op.txt", netlist)


def test_extracted_names_group_by_cell():
    # extraction renames every device, so the cell and the kind decide
    assert jitter_total.group_of("r", "xiref.x41.rsky130_fd_pr__res_generic_po") == "timing_resistor"
    assert jitter_total.group_of("m", "xiref.x3.msky130_fd_pr__nfet_03v3_nvt") == "iref_other"
    assert jitter_total.group_of("m", "xtrim.x212.msky130_fd_pr__pfet_01v8_lvt") == "mirror"
    assert jitter_total.group_of("m", "xdut.x5.msky130_fd_pr__pfet_01v8_lvt") == "fixture"


# SHORTED DUMMIES

def test_shorted_dummy_segments_are_not_silent_resistors():
    netlist = CELLS_NETLIST.replace(
        ".subckt fc_iref A B\n",
        ".subckt fc_iref A B\nX69 VSS VSS sky130_fd_pr__res_generic_po w=2 l=95.325\n"
        "X70 FB rt1 sky130_fd_pr__res_generic_po w=2 l=95.325\nX71 VSS VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n")
    shorted = jitter_total.shorted_resistors(netlist)
    assert shorted == {"xiref.x69."}
    devices = {("r", "xiref.x69.rsky130_fd_pr__res_generic_po"): np.zeros(3),
               ("r", "xiref.x70.rsky130_fd_pr__res_generic_po"): np.zeros(3)}
    assert jitter_total.silent_resistors(devices, shorted) == ["xiref.x70.rsky130_fd_pr__res_generic_po"]


def test_cells_netlist_without_a_cell_fails():
    with pytest.raises(MeasureError, match="fc_trim"):
        jitter_total.shorted_resistors(CELLS_NETLIST.replace("fc_trim", "fc_other"))


def test_missing_cells_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        jitter_total.read_text(tmp_path / "cells.spice")
