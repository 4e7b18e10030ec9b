import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import doc_plots  # noqa: E402


def _values(*rows):
    return [{"row": row, "where": where, "value": value} for row, where, value in rows]


def test_drift_points_group_by_corner_and_supply():
    values = _values(("drift", "tt temp=125 vdd=1.62", "-1.5"), ("drift", "tt temp=-40 vdd=1.62", "0.4"),
                     ("drift", "fast_hot temp=125 vdd=1.98", "-2.5"), ("duty", "tt", "50"))
    points = doc_plots.drift_points(values)
    assert points[("tt", 1.62)] == [(-40.0, 0.4), (125.0, -1.5)]
    assert points[("fast_hot", 1.98)] == [(125.0, -2.5)]


def test_drift_points_refuse_a_garbled_where():
    with pytest.raises(doc_plots.PlotError):
        doc_plots.drift_points(_values(("drift", "tt at 125 C", "-1.5")))


def test_drift_points_refuse_a_table_without_drift():
    with pytest.raises(doc_plots.PlotError):
        doc_plots.drift_points(_values(("duty", "tt", "50")))


def test_read_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(doc_plots.PlotError):
        doc_plots.read_values(tmp_path / "values.csv")


def test_stack_points_group_by_corner_and_supply(tmp_path):
    path = tmp_path / "stack.csv"
    path.write_text("corner,temp,vdd,drift_pct\ntt,125,1.62,-1.2\ntt,-40,1.62,0.3\nfast_hot,125,1.98,-0.5\n")
    points = doc_plots.stack_points(path)
    assert points[("tt", 1.62)] == [(-40.0, 0.3), (125.0, -1.2)]
    assert points[("fast_hot", 1.98)] == [(125.0, -0.5)]


def test_stack_points_refuse_a_missing_column_or_file(tmp_path):
    path = tmp_path / "stack.csv"
    path.write_text("corner,temp,drift_pct\ntt,125,-1.2\n")
    with pytest.raises(doc_plots.PlotError):
        doc_plots.stack_points(path)
    with pytest.raises(doc_plots.PlotError):
        doc_plots.stack_points(tmp_path / "none.csv")
