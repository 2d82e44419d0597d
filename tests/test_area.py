# ----------------------------------------------------------------------------
# test_area.py  area estimate of undrawn blocks
# ----------------------------------------------------------------------------

import pytest

from ocatten import area


def test_wheeler_known_answer():
    # 2 turns, 200 um outside, 100 um inside: 2.34 mu0 4 150u / (1 + 2.75 / 3)
    assert area.wheeler(2, 200e-6, 100e-6) == pytest.approx(0.9205e-9, rel=1e-3)


def test_spiral_gives_its_inductance():
    side = area.spiral_um(2.93e-9)
    assert 100 < side < 300
    assert area.spiral_um(0.572e-9) < side


def test_device_footprints(tmp_path):
    netlist = tmp_path / "block.sp"
    netlist.write_text(
        ".subckt inner a b\n"
        "XM1 a b 0 0 sg13_lv_nmos w=4u l=0.4u ng=2\n"
        ".ends inner\n"
        ".subckt block a b\n"
        "XR1 a b 0 rppd w=2u l=10u b=0\n"
        "XC1 a 0 cap_cmim w=9u l=9u\n"
        "XW1 a 0 cparasitic c=5f\n"
        "XI1 a b inner\n"
        "XI2 a b inner\n"
        ".ends block\n")
    subckts = area.read_subckts(netlist)
    mos = 2 * (0.4 + 0.6) * (2 + 0.6)
    expected = (2 + 0.8) * (10 + 1.8) + 10 * 10 + 2 * mos
    assert area.cell_um2(subckts, "block", "test") == pytest.approx(expected)


def test_garbled_value_fails(tmp_path):
    netlist = tmp_path / "block.sp"
    netlist.write_text(".subckt block a b\nXR1 a b 0 rppd w=2q l=10u b=0\n.ends block\n")
    with pytest.raises(area.AreaError, match="cannot read"):
        area.cell_um2(area.read_subckts(netlist), "block", "test")


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "block.sp"
    netlist.write_text(".subckt block a b\nXI1 a b absent\n.ends block\n")
    with pytest.raises(area.AreaError, match="no subcircuit absent"):
        area.cell_um2(area.read_subckts(netlist), "block", "test")


def test_narrow_track_gives_a_smaller_spiral():
    assert area.spiral_um(2.944e-9, 3.0) < 0.6 * area.spiral_um(2.944e-9)
