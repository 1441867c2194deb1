import os
from pathlib import Path

import pytest

from aborot import netlist
from aborot.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
# The loop deck with its output cells, as a proxy for its cost: 1,631 MOSFETs ran the loop bench at tt in
# 1,478 CPU s (437 simulated ns at trtol = 7, other runs beside it), inside the 1,800 of the run-time plan.
LIMIT = 1650


def test_count_known_netlist():
    text = """
.subckt inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.15 m=4
X3 y a vss vss sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
.ends
.subckt pair a b
+ vdd vss
X1 a b vdd vss inv
X2 b a vdd vss inv
XC a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
M3 a b vss vss nmos_plain w=1 l=1
.ends pair
.subckt top a b vdd vss
Xp0 a b vdd vss pair
Xp1 b a vdd vss pair
Xi a b vdd vss inv
.ends
"""
    cells = netlist.parse(text)
    assert netlist.count_mosfets("inv", cells) == 3
    assert netlist.count_mosfets("pair", cells) == 7
    assert netlist.count_mosfets("TOP", cells) == 17


def test_count_refuses_bad_netlists():
    with pytest.raises(NetlistError):
        netlist.parse(".subckt a x\nX1 x b\n")
    with pytest.raises(NetlistError):
        netlist.count_mosfets("a", netlist.parse(".subckt a x\nX1 x missing\n.ends\n"))
    with pytest.raises(NetlistError):
        netlist.count_mosfets("a", netlist.parse(".subckt a x\nX1 x a\n.ends\n"))
    with pytest.raises(NetlistError):
        netlist.parse("+ x y\n")
    with pytest.raises(NetlistError):
        netlist.count_mosfets("b", netlist.parse(".subckt a x\n.ends\n"))


def deck_as_subckt(path, name):
    """A bench deck's top level as a subcircuit, so that its instances count like any other."""
    return f".subckt {name}\n{Path(path).read_text()}\n.ends\n"


def loop_deck_count():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    paths = sorted((ROOT / "circuits").glob("*.spice")) + [kit]
    text = netlist.read_files(paths) + deck_as_subckt(ROOT / "benches" / "loop.sp", "loop_deck")
    return netlist.count_mosfets("loop_deck", netlist.parse(text))


def test_deck_as_subckt_counts_the_top_level_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include x.spice\nVsupply vdd 0 1.8\nXa a b vdd 0 inv\nXb b a vdd 0 inv\n"
                    "adrive [ d ] [ a ] drive\n.end\n")
    text = ".subckt inv a y vdd vss\nXMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    text += "XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n.ends\n"
    assert netlist.count_mosfets("top", netlist.parse(text + deck_as_subckt(deck, "top"))) == 4


def test_loop_deck_under_limit():
    count = loop_deck_count()
    print(f"loop deck MOSFETs = {count}")
    assert 0 < count <= LIMIT
