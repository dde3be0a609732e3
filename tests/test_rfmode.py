# ---------------------------------------------------------------------------
# test_rfmode.py  RF netlist writer of the extracted core
# ---------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rfmode", ROOT / "layout" / "rfmode.py")
rfmode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rfmode)

VARACTOR = """.subckt sibro_varactor p1 p2 coarse vss
XM1 coarse p1 coarse vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 rfmode=1
XM2 coarse p2 coarse vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 rfmode=1
.ends
"""
CORES = """.subckt top p1 p2 c0 tail vss
xvar p1 p2 c0 vss sibro_varactor
xq p1 p2 tail vss npn13G2 Nx=2
.ends top
"""
FINGER = "sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.13u pre_layout=0"


def write(folder, fingers):
    (folder / "var.spice").write_text(VARACTOR)
    (folder / "cores.spice").write_text(CORES)
    body = "\n".join(f"X{n} c0 {gate} c0 vss {FINGER}" for n, gate in enumerate(fingers))
    (folder / "ext.spice").write_text(f"* top\n.subckt top p1 p2 c0 tail vss\n{body}\n"
                                      "Xq1 p1 p2 tail vss npn13g2 nx=2\nXq2 p1 p2 tail vss npn13g2 nx=2\n"
                                      "Cw0 p1 vss 1e-15\n.ends top\n")
    return [str(folder / name) for name in ("ext.spice", "cores.spice", "var.spice")]


def test_fingers_merged_in_rf_mode(tmp_path):
    extracted, cores, varactor = write(tmp_path, ["p1", "p1", "p2", "p2"])
    assert rfmode.main([extracted, cores, varactor, str(tmp_path / "rf.spice"), "--top", "top"]) == 0
    text = (tmp_path / "rf.spice").read_text()
    mos = [line for line in text.splitlines() if "sg13_lv_nmos" in line]
    assert len(mos) == 2
    assert all("rfmode=1" in line and "m=2" in line and "pre_layout" not in line for line in mos)
    assert text.count("npn13g2") == 2
    assert "Cw0 p1 vss 1e-15" in text


def test_missing_finger_fails(tmp_path, capsys):
    extracted, cores, varactor = write(tmp_path, ["p1", "p1", "p2"])
    assert rfmode.main([extracted, cores, varactor, str(tmp_path / "rf.spice"), "--top", "top"]) == 1
    assert "3 varactor fingers extracted, 4 in the schematic" in capsys.readouterr().err


def test_finger_on_wrong_port_fails(tmp_path):
    extracted, cores, varactor = write(tmp_path, ["p1", "p1", "p1", "p2"])
    with pytest.raises(rfmode.NetlistError):
        wanted = rfmode.wanted_fingers(cores, varactor, "top")
        rfmode.rf_netlist(extracted, wanted, "top")


def test_merged_fingers_keep_junction_sums(tmp_path):
    extracted, cores, varactor = write(tmp_path, ["p1", "p1", "p2", "p2"])
    text = pathlib.Path(extracted).read_text().replace("X1 c0 p1 c0 vss sg13_lv_nmos ad=0.19p",
                                                       "X1 c0 p1 c0 vss sg13_lv_nmos ad=0.57p")
    pathlib.Path(extracted).write_text(text)
    wanted = rfmode.wanted_fingers(cores, varactor, "top")
    netlist = rfmode.rf_netlist(extracted, wanted, "top")[0]
    p1 = [line for line in netlist.splitlines() if " p1 " in line and "sg13_lv_nmos" in line]
    assert len(p1) == 1
    assert "ad=3.8e-13" in p1[0] and "m=2" in p1[0]


def test_garbled_value_fails():
    assert rfmode.number("2.38u") == pytest.approx(2.38e-6)
    assert rfmode.number("1meg") == pytest.approx(1e6)
    with pytest.raises(rfmode.NetlistError):
        rfmode.number("0.38q")
