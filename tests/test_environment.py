from pathlib import Path

import pytest

from ancor import environment, lane

LEAF = """.subckt tia in ta vdd vss
XM1 ta in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""


def signoff_variables(tmp_path, netlist_text=LEAF, vdd="1.8"):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": vdd}


@pytest.fixture
def stdcells():
    if not environment.STDCELLS.is_file():
        pytest.fail(f"{environment.STDCELLS} is missing: run make first")


def test_setup_from_signoff(tmp_path, stdcells):
    setup = environment.from_signoff(["tia"], [], signoff_variables(tmp_path, vdd="1.71"))
    assert setup.vdd == pytest.approx(1.71)
    assert setup.folder == tmp_path / "run" and setup.folder.is_dir()
    assert setup.stdcells == environment.STDCELLS


def test_missing_variable_fails(tmp_path, stdcells):
    variables = signoff_variables(tmp_path)
    del variables["SIGNOFF_HEADER"]
    with pytest.raises(lane.LaneError, match="SIGNOFF_HEADER"):
        environment.from_signoff(["tia"], [], variables)


def test_missing_header_file_fails(tmp_path, stdcells):
    variables = signoff_variables(tmp_path)
    Path(variables["SIGNOFF_HEADER"]).unlink()
    with pytest.raises(lane.LaneError, match="header"):
        environment.from_signoff(["tia"], [], variables)


def test_garbled_supply_fails(tmp_path, stdcells):
    with pytest.raises(lane.LaneError, match="SIGNOFF_VDD"):
        environment.from_signoff(["tia"], [], signoff_variables(tmp_path, vdd="1.8V"))


def test_missing_leaf_fails(tmp_path, stdcells):
    with pytest.raises(lane.LaneError, match="lacks cells: level_det"):
        environment.from_signoff(["tia", "level_det"], [], signoff_variables(tmp_path))


def test_ideal_part_in_a_leaf_fails(tmp_path, stdcells):
    text = LEAF.replace(".ends", "E1 ta 0 in 0 100\n.ends")
    with pytest.raises(lane.LaneError, match="neither kit devices"):
        environment.from_signoff(["tia"], [], signoff_variables(tmp_path, text))
