import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import iref_resistance  # noqa: E402

SCHEMATIC = (ROOT / "spice" / "fc_iref.spice").read_text()


def log(drawn, reference, split=0.2):
    return (f"drawn_ohm = {drawn:g}\nreference_ohm = {reference:g}\n"
            f"drawn_split = {split:g}\nreference_split = {split:g}\n")


def test_known_answer():
    found = iref_resistance.figures(log(114943.0, 114945.0))
    assert found["r_kohm"] == pytest.approx(114.943)
    assert found["reference_kohm"] == pytest.approx(114.945)
    assert found["ratio"] == pytest.approx(0.9999826, abs=1e-7)


def test_factor_of_two_is_caught():
    ratio = iref_resistance.figures(log(2 * 114945.0, 114945.0))["ratio"]
    assert not 0.99 <= ratio <= 1.01


def test_reference_follows_the_schematic():
    lines = iref_resistance.reference_lines(SCHEMATIC)
    assert sum(line.startswith("XRG") for line in lines) == 15
    assert sum(line.startswith("XRPX") for line in lines) == 2
    assert sum(line.startswith("XRPG") for line in lines) == 52
    short = SCHEMATIC.replace("XRG14 rt14 rsplit", "* dropped")
    assert sum(line.startswith("XRG") for line in iref_resistance.reference_lines(short)) == 14


@pytest.mark.parametrize("text", [
    "drawn_ohm = 1e5\nreference_ohm = 1e5\n",                                         # splits missing
    log(114943.0, 114945.0) + "Error: no such vector\n",                            # ngspice error
    log(114943.0, 114945.0, split=412.0),                                             # false operating point
    log(114943.0, 114945.0).replace("drawn_ohm = 114943", "drawn_ohm = nan"),         # no current
])
def test_garbled_run_fails(text):
    with pytest.raises(iref_resistance.BenchError):
        iref_resistance.figures(text)


def test_garbled_schematic_fails():
    with pytest.raises(ValueError):
        iref_resistance.reference_lines(SCHEMATIC.replace("XRPX1 rx1 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41",
                                                          "XRPX1 rx1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.69"))
