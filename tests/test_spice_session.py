import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import spice_session  # noqa: E402

DECK = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
{hold}
.tran 1n 10n
.end
"""


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    return spice_session.Session(tmp_path_factory.mktemp("spice") / "ngspice.log")


def run(session, folder, hold):
    deck = folder / "divider.sp"
    deck.write_text(DECK.format(hold=hold))
    session.load(deck)
    try:
        session.command("run")
        return session.vector("b")[-1]
    finally:
        session.unload()


def test_hold_on_a_present_node_runs(session, tmp_path):
    assert run(session, tmp_path, ".ic v(b)=0.5") == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("hold", [".ic v(b)=0.5 v(xiref.rx1)=0", ".nodeset v(xiref.rx1)=0"])
def test_hold_on_a_missing_node_fails(session, tmp_path, hold):
    # a label lost in the layout must stop the run, not drop the hold
    with pytest.raises(spice_session.SpiceError, match="non-existent node"):
        run(session, tmp_path, hold)


def test_session_goes_on_after_a_missing_node(session, tmp_path):
    with pytest.raises(spice_session.SpiceError):
        run(session, tmp_path, ".ic v(missing)=0")
    assert run(session, tmp_path, "") == pytest.approx(0.5, abs=1e-6)
