import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import gen_idle_split  # noqa: E402

TOP = """.subckt feldspar_clock VDD VSS EN CLK
* BIAS
xladder VDD VSS EN VREF fc_ladder
xcaps CA CB VSS fc_caps
xoutbuf VDD VSS EN VREF CLK fc_outbuf
cw_run RUN VSS 60f
.ends feldspar_clock
"""


def test_every_block_on_vdd_gets_its_own_source():
    lines = gen_idle_split.split_top(TOP).splitlines()
    assert ".subckt idle_split VDD VSS EN CLK" in lines
    assert "vladder VDD vdd_ladder 0" in lines and "voutbuf VDD vdd_outbuf 0" in lines
    assert "xladder vdd_ladder VSS EN VREF fc_ladder" in lines
    assert "xoutbuf vdd_outbuf VSS EN VREF CLK fc_outbuf" in lines
    assert "xcaps CA CB VSS fc_caps" in lines and "cw_run RUN VSS 60f" in lines
    assert not any(line.startswith("vcaps") for line in lines)


def test_the_committed_split_is_the_generated_one():
    top = (gen_idle_split.TOP).read_text()
    assert gen_idle_split.OUTPUT.read_text() == gen_idle_split.split_top(top)


@pytest.mark.parametrize("text", [
    "* no top cell here\n",
    ".subckt feldspar_clock VSS VDD EN CLK\nxladder VDD VSS EN VREF fc_ladder\n.ends feldspar_clock\n",
    ".subckt feldspar_clock VDD VSS EN CLK\ncdec VDD VSS 1p\n.ends feldspar_clock\n",
])
def test_a_top_cell_that_cannot_be_split_fails(text):
    with pytest.raises(gen_idle_split.SplitError):
        gen_idle_split.split_top(text)
