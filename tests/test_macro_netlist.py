"""Known-answer tests for layout/macro_netlist.py's steps that need no extraction: the macro's top cell
from ip/genpadrx_macro.sp with its {params} replaced, and each inductor given its feeds' inductance."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import macro_netlist  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
GEOMETRY = ".param ind1_w=5u ind1_s=2.1u ind1_d=76u ind1_n=2\n" \
           ".param ind2_w=10u ind2_s=2.1u ind2_d=67u ind2_n=1\n" \
           ".param ind3_w=10u ind3_s=2.1u ind3_d=67u ind3_n=1\n"
FEEDS = "".join(f".param feed_l{k}{leg}={k}00.0p\n" for leg in "pn" for k in (1, 2, 3))


def macro():
    with open(os.path.join(ROOT, "ip", "genpadrx_macro.sp")) as fh:
        return fh.read()


def test_top_cell_has_numbers_for_every_param():
    top = macro_netlist.top_cell(macro(), GEOMETRY)
    assert top[0].split()[:2] == [".subckt", "genpadrx"]
    inductors = [l for l in top if " inductor2 " in l]
    assert len(inductors) == 6 and not any("{" in l for l in top)
    assert inductors[0].split()[:4] == ["XL1P", "PAD_P", "N2_P", "VSS"]
    assert "w=5u" in inductors[0] and "nr_r=2" in inductors[0]


def test_a_param_with_no_number_stops():
    with pytest.raises(SystemExit):
        macro_netlist.top_cell(macro(), GEOMETRY.replace("ind3_d=67u ", ""))


def test_each_inductor_takes_its_own_feed():
    top = macro_netlist.with_feeds(macro_netlist.top_cell(macro(), GEOMETRY), FEEDS)
    feeds = {l.split()[0]: l.split()[-1] for l in top if " inductor2 " in l}
    assert feeds == {f"XL{k}{leg}": f"lfeed={k}00.0p" for leg in "PN" for k in (1, 2, 3)}


def test_a_missing_feed_stops():
    with pytest.raises(SystemExit):
        macro_netlist.with_feeds(macro_netlist.top_cell(macro(), GEOMETRY), FEEDS.replace("feed_l2n", "x"))


WIRING = """.subckt genpadrx_wiring PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD VSS N2_P N3_P RX_P N2_N N3_N RX_N
X1 VDD xc_cg VSS VSS sg13_hv_nmos w=10u l=0.45u m=40
X2 OUT_P gate_n tail VSS sg13_lv_nmos w=9u l=0.2u m=4
Cw0 OUT_N OUT_P 3.5e-14
Rfloat0 net_1 0 1e15
.ends genpadrx_wiring
"""


def test_flatten_inlines_the_wiring_with_its_own_nets_prefixed():
    flat = macro_netlist.flatten(WIRING, macro_netlist.top_cell(macro(), GEOMETRY))
    assert flat[0].split()[:2] == [".subckt", "genpadrx"] and flat[-1].split()[0] == ".ends"
    assert not any(l.split()[-1] == "genpadrx_wiring" for l in flat)
    assert "X1 VDD xw_xc_cg VSS VSS sg13_hv_nmos w=10u l=0.45u m=40" in flat
    assert "X2 OUT_P xw_gate_n xw_tail VSS sg13_lv_nmos w=9u l=0.2u m=4" in flat
    assert "Cw0 OUT_N OUT_P 3.5e-14" in flat and "Rfloat0 xw_net_1 0 1e15" in flat
    assert sum(" inductor2 " in l for l in flat) == 6


def test_flatten_stops_on_a_line_it_cannot_read():
    with pytest.raises(SystemExit):
        macro_netlist.flatten(WIRING.replace("Cw0", "L0"), macro_netlist.top_cell(macro(), GEOMETRY))
