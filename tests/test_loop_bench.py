import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

SCHEMATIC = """.subckt tia in ta td g_low g_low_b vdd vss
XM1 x1 in vss vss sky130_fd_pr__nfet_01v8 L=0.2 W=160 nf=16
XMC in ng ta vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XMSWN fs g_low in vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=4
XMD1 dx1 din vss vss sky130_fd_pr__nfet_01v8 L=0.2 W=160 nf=16
XRF in ta vss sky130_fd_pr__res_high_po W=1 L=8.06
CW1 in vss 15f
.ends
"""

EXTRACTED = """.subckt tia in ta td g_low g_low_b vdd vss
X0 x1 in vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.2
X1 vss in x1 vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.2
X2 in ng ta vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X3 dx1 din vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.2
X4 in ta vss sky130_fd_pr__res_high_po w=1 l=8.06
Cw0 in vss 1.2e-14
Cw1 in ta 3e-16
.ends tia
"""


def opened(text):
    return loop.open_loop(loop.subcircuit(text, "tia"))


def test_schematic_opens_only_the_input_device():
    lines = opened(SCHEMATIC)
    assert lines[0] == ".subckt tia_open in in_gate ta td g_low g_low_b vdd vss"
    gates = [line for line in lines[1:] if " in_gate " in line]
    assert gates == ["XM1 x1 in_gate vss vss sky130_fd_pr__nfet_01v8 L=0.2 W=160 nf=16"]
    # a device whose drain or source is on in keeps it there
    assert "XMC in ng ta vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1" in lines
    assert "XMSWN fs g_low in vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=4" in lines
    assert "CW1 in vss 15f" in lines


def test_extracted_opens_every_finger():
    lines = opened(EXTRACTED)
    gates = [line.split()[0] for line in lines if line.split()[2:3] == ["in_gate"]]
    assert gates == ["X0", "X1"]
    # the wiring capacitance of in stays on in, on the pad's side of the probe
    assert "Cw0 in vss 1.2e-14" in lines
    assert any(line.startswith("X3 dx1 din ") for line in lines)


def test_no_device_on_in_fails():
    text = SCHEMATIC.replace("XM1 x1 in vss", "XM1 x1 in2 vss")
    with pytest.raises(loop.BenchError, match="found 0 models"):
        opened(text)


def test_two_models_on_in_fail():
    text = SCHEMATIC.replace("XMC in ng ta vss", "XMC ng in ta vss")
    with pytest.raises(loop.BenchError, match="found 2 models"):
        opened(text)


def test_wrong_header_fails():
    with pytest.raises(loop.BenchError, match="unexpected tia header"):
        opened(SCHEMATIC.replace(".subckt tia in ta", ".subckt tia ta in"))


def test_missing_pad_fails(tmp_path):
    with pytest.raises(loop.BenchError, match="missing"):
        loop.pad_netlist(tmp_path / "rx_pad.spice")


def test_pad_without_its_subcircuit_fails(tmp_path):
    pad = tmp_path / "rx_pad.spice"
    pad.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(loop.BenchError, match="expected one .subckt rx_pad"):
        loop.pad_netlist(pad)


def test_deck_includes_the_pad_after_the_netlist():
    text = loop.deck(Path("/h.spice"), Path("/n.spice"), "tia_open.spice", 1.8, Path("/p.spice"))
    lines = text.splitlines()
    assert lines.index(".include /n.spice") < lines.index(".include /p.spice") < lines.index(".include tia_open.spice")
