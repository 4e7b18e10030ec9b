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


# CURVATURE-CORRECTED NETWORK
def test_series_generic_bows_up_and_parallel_pair_bows_down():
    network = sizing.size_network(113.6e3, 0.0, 0.0)

    def bow(values):
        cold, middle, hot = values
        return cold + hot - 2 * middle

    temps = (-40.0, 42.5, 125.0)
    assert bow([sizing.generic_total(network.series_generic, temp) for temp in temps]) > 0
    assert bow([sizing.parallel_ohm(network, temp) for temp in temps]) < 0
    assert abs(bow([sizing.network_resistance(network, temp) for temp in temps])) < 3e-4 * 113.6e3


@pytest.mark.parametrize("cold, hot", [(0.0, 0.0), (0.5, -1.0), (-1.0, 0.5)])
def test_network_meets_target_and_both_ends(cold, hot):
    network = sizing.size_network(113.6e3, cold, hot)
    middle = sizing.network_resistance(network, 27.0)
    assert middle == pytest.approx(113.6e3, rel=2e-4)
    assert 100 * (sizing.network_resistance(network, -40.0) / middle - 1) == pytest.approx(cold, abs=0.01)
    assert 100 * (sizing.network_resistance(network, 125.0) / middle - 1) == pytest.approx(hot, abs=0.01)


def test_network_netlist_joins_the_branches():
    network = sizing.size_network(113.6e3, 0.0, 0.0)
    lines = sizing.network_netlist(network)
    assert network.series_xhigh is None
    pieces = (network.series_generic, network.parallel_xhigh, network.parallel_generic)
    assert len(lines) == sum(piece.segments for piece in pieces)
    split = "rsplit"
    starts = [line.split()[1] for line in lines if line.startswith(("XRPX0 ", "XRPG0 "))]
    assert starts == [split, split]
    assert sum(line.split()[2] == "VSS" for line in lines) == 2
    assert lines[0].split()[1] == "FB"
    # one chain: every inner node joins exactly two segments, the split node three
    ends = [node for line in lines for node in line.split()[1:3]]
    inner = {node for node in ends if node not in ("FB", "VSS")}
    assert {node: ends.count(node) for node in inner} == {node: 3 if node == "rsplit" else 2 for node in inner}


@pytest.mark.parametrize("cold, hot", [(float("nan"), 0.0), (0.0, 20.0), ("1", 0.0)])
def test_network_bad_target_raises(cold, hot):
    with pytest.raises(ValueError):
        sizing.size_network(113.6e3, cold, hot)


# FROM THE NETLIST AND THE DRIFT STACK
IREF = Path(__file__).resolve().parents[1] / "spice" / "fc_iref.spice"
SERIES = sizing.Network(*sizing.size(113.46e3, null_temp=50.0), None, None)


def _subcircuit(network):
    return "\n".join([".subckt fc_iref VDD VSS EN VG FB PG", *sizing.network_netlist(network), ".ends fc_iref"])


def test_netlist_network_reads_back_what_it_typed():
    network = sizing.size_network(113.6e3, 0.3, -0.7)
    read = sizing.netlist_network(_subcircuit(network))
    assert read == network
    assert sizing.netlist_network(IREF.read_text()).parallel_xhigh.segments >= 1
    series = "\n".join([".subckt fc_iref VDD VSS EN VG FB PG", *sizing.netlist(SERIES.series_xhigh, SERIES.series_generic),
                         ".ends fc_iref"])
    assert sizing.netlist_network(series) == SERIES


def test_netlist_network_rejects_a_half_pair_or_unequal_segments():
    network = sizing.size_network(113.6e3, 0.0, 0.0)
    lines = _subcircuit(network).splitlines()
    with pytest.raises(ValueError):
        sizing.netlist_network("\n".join(line for line in lines if not line.startswith("XRPG")))
    uneven = [line.replace("l=", "l=1", 1) if line.startswith("XRG0 ") else line for line in lines]
    with pytest.raises(ValueError):
        sizing.netlist_network("\n".join(uneven))
    with pytest.raises(ValueError):
        sizing.netlist_network("* nothing here")


def _rows(cold, hot, t_d=0.0):
    return [{"corner": corner, "temp": temp, "drift_pct": drift, "t_d_trim_ns": t_d}
            for corner in sizing.CORNER_CARDS for temp, drift in ((-40.0, cold), (27.0, 0.0), (125.0, hot))]


def test_stack_targets_cancel_what_the_resistor_does_not():
    baseline = sizing.size_network(113.6e3, 0.0, 0.0)
    # with a flat baseline, a point 1% low at 125 C wants R 1% lower there, and the reverse when cold
    targets, _ = sizing.stack_targets(_rows(0.5, -1.0), baseline, baseline)
    assert targets[-40.0] == pytest.approx(0.5, abs=0.01)
    assert targets[125.0] == pytest.approx(-1.0, abs=0.01)


def test_stack_sizing_flattens_the_predicted_drift_both_ways():
    baseline = SERIES
    for cold, hot in ((-1.0, -1.5), (-0.3, -2.0)):
        rows = _rows(cold, hot, t_d=16.0)
        network, _, spreads = sizing.size_from_stack(113.6e3, rows, baseline)
        predicted = sizing.predicted_drift(rows, baseline, network)
        assert max(abs(value) for value in predicted) <= max(spreads.values()) + 0.01
        assert max(abs(value) for value in predicted) < 0.6


def test_read_stack_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "stack.csv"
    path.write_text("corner,temp,drift_pct\ntt,-40,-1.0\n")
    with pytest.raises(ValueError):
        sizing.read_stack(path)
    path.write_text("corner,temp,drift_pct,t_d_trim_ns\ntt,cold,-1.0,16\n")
    with pytest.raises(ValueError):
        sizing.read_stack(path)


def test_command_line_sizes_from_a_stack(tmp_path):
    baseline = tmp_path / "fc_iref.spice"
    baseline.write_text("\n".join([".subckt fc_iref VDD VSS EN VG FB PG",
                                   *sizing.netlist(SERIES.series_xhigh, SERIES.series_generic), ".ends fc_iref"]))
    path = tmp_path / "stack.csv"
    rows = _rows(-1.0, -1.5, t_d=16.0)
    path.write_text("corner,temp,drift_pct,t_d_trim_ns\n"
                    + "".join(f"{row['corner']},{row['temp']},{row['drift_pct']},{row['t_d_trim_ns']}\n" for row in rows))
    result = subprocess.run([sys.executable, str(SCRIPT), "113.6e3", "--stack", str(path), "--baseline", str(baseline),
                             "--netlist"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "XRPG0 " in result.stdout and "predicted_drift_max_pct = " in result.stdout


def test_stack_sizing_refuses_a_curvature_out_of_reach():
    # R would have to rise by about 1.8% when cold: more than the series pair alone bows
    baseline = SERIES
    with pytest.raises(ValueError):
        sizing.size_from_stack(113.6e3, _rows(0.8, 0.4, t_d=16.0), baseline)
