import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import area  # noqa: E402


def test_mosfet_footprint():
    line = "Xm1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ note w=9"
    assert area.device_area(line) == pytest.approx(2 * (0.15 + 2 * area.CONTACT_UM))


def test_mim_and_resistor_footprints():
    assert area.device_area("Xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=5") == pytest.approx(10.28 * 5.28)
    assert area.device_area("Xr a b vss sky130_fd_pr__res_high_po_0p35 l=3") == pytest.approx(0.35 * 4)


def test_other_lines_are_not_devices():
    assert area.device_area("* Xm1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15") is None
    assert area.device_area("Cw_a a vss 1f") is None
    assert area.device_area("Xinv a y vdd vss my_inverter") is None


def test_missing_size_fails():
    with pytest.raises(ValueError):
        area.device_area("Xm1 d g s b sky130_fd_pr__nfet_01v8 l=0.15")


def test_block_without_devices_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt empty a\n.ends\n")
    with pytest.raises(ValueError):
        area.block_area(path)


def test_cell_block_area(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO kit_dff\n  CLASS CORE ;\n  SIZE 7.360 BY 2.720 ;\nEND kit_dff\n")
    block = tmp_path / "reg.spice"
    block.write_text(".subckt reg d q clk vdd vss\nX0 clk d vss vss vdd vdd q kit_dff\nX1 clk d vss vss vdd vdd q kit_dff\n.ends\n")
    area_um2, count = area.cell_block_area(block, area.cell_sizes(lef))
    assert count == 2 and area_um2 == pytest.approx(2 * 7.36 * 2.72)


def test_unknown_cell_fails(tmp_path):
    block = tmp_path / "reg.spice"
    block.write_text("X0 a b other_cell\n")
    with pytest.raises(ValueError):
        area.cell_block_area(block, {"kit_dff": 20.0})
