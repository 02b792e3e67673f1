import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import stdcell_areas  # noqa: E402


def test_inverter_devices_get_areas():
    n = stdcell_areas.with_areas("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u")
    assert n.endswith("ad=0.1885 as=0.1885 pd=1.88 ps=1.88")
    p = stdcell_areas.with_areas("X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u")
    assert "ad=0.29 as=0.29 pd=2.58 ps=2.58" in p


def test_other_lines_are_kept():
    for line in [".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
                 "XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u", "* comment"]:
        assert stdcell_areas.with_areas(line) == line


def test_width_without_unit_fails():
    with pytest.raises(ValueError):
        stdcell_areas.with_areas("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=150000u")


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt none a\n.ends\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools/stdcell_areas.py"), str(source),
                             str(tmp_path / "out.spice"), str(tmp_path / "cells")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "transistors" in result.stderr


def test_cells_are_split_whole():
    cells = stdcell_areas.split_cells([".subckt a x y", "X0 x y z", ".ends", "* gap",
                                       ".subckt b p", "R1 p 0 1", ".ends b"])
    assert cells == {"a": [".subckt a x y", "X0 x y z", ".ends"], "b": [".subckt b p", "R1 p 0 1", ".ends b"]}
