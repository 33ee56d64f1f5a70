"""Block currents: the split top netlist, the printed currents and their attribution."""

from pathlib import Path

import pytest

from jorwen import block_currents
from jorwen.block_currents import SplitError, attribute, parse_currents, split_supplies

TOP = """* top
.subckt jorwen vdd vss rf_in dout
xrf rf_in rf_load ib_rf en vdd vss rf_stage
xcmp outp outn dout ib_cmp en ready
+ vdd vss comparator
xbias ready ib_rf ib_cmp en vdd vss bias_gen
cw_dout dout vss 10f
.ends jorwen
"""


def test_split_gives_each_block_its_supply_and_each_bias_line_a_source():
    print("splitting a three-block top cell", flush=True)
    text, blocks, bias_lines = split_supplies(TOP)
    assert blocks == ["xrf", "xcmp", "xbias"]
    assert bias_lines == {"ib_rf": ["xrf"], "ib_cmp": ["xcmp"]}
    assert "xcmp outp outn dout ib_cmp en ready vdd_xcmp vss comparator" in text
    assert "xbias ready ib_rf_out ib_cmp_out en vdd_xbias vss bias_gen" in text
    assert "v_xrf vdd vdd_xrf dc 0" in text
    assert "v_ib_rf ib_rf_out ib_rf dc 0" in text
    assert "cw_dout dout vss 10f" in text
    assert text.index("v_xrf") < text.index(".ends jorwen")


@pytest.mark.parametrize("text", ["", TOP.replace("jorwen vdd", "jorwen vcc"),
                                  TOP.replace("xbias", "xref"),
                                  ".subckt jorwen vdd vss\nr1 vdd vss 1k\n.ends\n"])
def test_split_rejects_a_top_without_blocks(text):
    with pytest.raises(SplitError):
        split_supplies(text)


def test_parse_reads_every_current():
    text = "xrf_ua = 6.5\nnoise\ntotal_ua = 1.25e+02\n"
    assert parse_currents(text, ["xrf", "total"]) == {"xrf": 6.5, "total": 125.0}


@pytest.mark.parametrize("text", ["xrf_ua = 6.5\n", "xrf_ua = 6.5\ntotal_ua = lots\n",
                                  "xrf_ua = 6.5\nxrf_ua = 7\ntotal_ua = 1\n"])
def test_parse_rejects_a_missing_or_garbled_current(text):
    with pytest.raises(ValueError):
        parse_currents(text, ["xrf", "total"])


def test_sourced_current_moves_to_its_block_and_sunk_stays():
    currents = {"xrf": 6.0, "xcmp": 15.0, "xbias": 80.0, "ib_rf": 59.0, "ib_cmp": -5.0,
                "rf_coil": 250.0, "total": 351.0}
    shares = attribute(currents, ["xrf", "xcmp", "xbias"],
                       {"ib_rf": ["xrf"], "ib_cmp": ["xcmp"]})
    assert shares == {"xrf": 315.0, "xcmp": 15.0, "xbias": 21.0}
    assert sum(shares.values()) == pytest.approx(currents["total"])


def test_sourced_current_shared_by_two_blocks_fails():
    currents = {"xrf": 1.0, "xbias": 2.0, "ib_rf": 3.0, "rf_coil": 0.0}
    with pytest.raises(ValueError, match="feeds 2 blocks"):
        attribute(currents, ["xrf", "xbias"], {"ib_rf": ["xrf", "xdet"]})


def test_every_block_of_the_real_top_has_a_description():
    text, blocks, _ = split_supplies((Path(__file__).parent.parent / block_currents.TOP).read_text())
    assert set(blocks) == set(block_currents.BLOCKS)
