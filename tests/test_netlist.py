# ---------------------------------------------------------------------------
# test_netlist.py  device terminals by hierarchical name
# ---------------------------------------------------------------------------

import pytest

from sibro.netlist import NetlistError, cards, devices

CELL = """\
.subckt pair inp inn out vcc vss
XQ1 vcc inp e vss npn13G2 Nx=1
XM1 e bias vss vss sg13_lv_nmos w=1u
+ l=0.13u ng=1
XR1 vcc out vss rppd w=1e-6 l=1e-6 m=1 b=0
.ends
"""

DECK = """\
deck title
.include cell.spice
* comment line
x1 a b y vt 0 pair
xtop y 0 0 0 sg13_lv_pmos w=1u l=0.13u  $ inline comment
.end
"""


def write(tmp_path):
    (tmp_path / "cell.spice").write_text(CELL)
    (tmp_path / "deck.sp").write_text(DECK)
    return tmp_path / "deck.sp"


def test_ports_map_to_the_parent_and_inner_nodes_get_the_path(tmp_path):
    found = {device.path: device for device in devices(cards(write(tmp_path)))}
    assert set(found) == {"x1.xq1", "x1.xm1", "xtop"}
    assert found["x1.xq1"].nodes == {"c": "vt", "b": "a", "e": "x1.e", "s": "0"}
    assert found["x1.xm1"].nodes == {"d": "x1.e", "g": "x1.bias", "s": "0", "b": "0"}
    assert found["xtop"].model == "sg13_lv_pmos"
    assert found["xtop"].nodes["d"] == "y"


def test_a_cell_defined_twice_is_counted_once(tmp_path):
    deck = write(tmp_path)
    found = devices(cards(deck) + cards(tmp_path / "cell.spice"))
    assert sorted(device.path for device in found) == ["x1.xm1", "x1.xq1", "xtop"]


def test_a_skipped_include_is_left_out(tmp_path):
    deck = write(tmp_path)
    (tmp_path / "deck.sp").write_text(DECK.replace(".include cell.spice",
                                                   ".include cell.spice\n.include probes.spice"))
    with pytest.raises(NetlistError):
        cards(deck)
    assert len(devices(cards(deck, skip=("probes.spice",)))) == 3


def test_wrong_node_count_fails(tmp_path):
    deck = write(tmp_path)
    (tmp_path / "deck.sp").write_text(DECK.replace("x1 a b y vt 0 pair", "x1 a b y 0 pair"))
    with pytest.raises(NetlistError):
        devices(cards(deck))
