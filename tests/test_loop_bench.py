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


AFE = """* front end
.subckt afe pad burst_rst ck_e os5 os4 os3 os2 os1 os0 lo_p lo_n vdd vss
Xpad pad core vdd vss rx_pad
Xtia core ta td g_low g_low_b vdd vss tia
Xlevel ta td hold_rst la_p la_n hold td_f vdd vss nbias_ld level_det
Xgain hold td_f burst_rst ck_e g_low g_low_b hold_rst vdd vss nbias_gd gain_det
Cw_ta ta vss 10f
.ends afe
"""


def test_front_end_opens_the_tia_and_sets_the_gain_detector_apart():
    lines = loop.front_end(AFE)
    assert lines[0] == (".subckt afe_open pad core core_gate burst_rst ck_e os5 os4 os3 os2 os1 os0 "
                        "lo_p lo_n g_low g_low_b hold_rst vdd vss")
    assert "Xtia core core_gate ta td g_low g_low_b vdd vss tia_open" in lines
    assert ("Xgain hold td_f burst_rst ck_e gd_g_low gd_g_low_b gd_hold_rst vdd vss nbias_gd gain_det"
            in lines)
    # the level detector and the wire loads stay as the afe has them
    assert "Xlevel ta td hold_rst la_p la_n hold td_f vdd vss nbias_ld level_det" in lines
    assert "Cw_ta ta vss 10f" in lines
    assert lines[-1] == ".ends afe_open"


def test_front_end_of_the_project_matches_the_bench_instance():
    lines = loop.front_end(loop.AFE.read_text())
    ports = lines[0].split()[2:]
    deck = loop.deck(Path("/h.spice"), Path("/n.spice"), "tia_open.spice", "afe_open.spice", 1.8)
    instance = [line for line in deck.splitlines() if line.startswith("Xfe ")]
    assert len(instance) == 1
    assert len(instance[0].split()) - 2 == len(ports)


def test_front_end_without_its_tia_fails():
    with pytest.raises(loop.BenchError, match="found 0 and 1"):
        loop.front_end(AFE.replace("vdd vss tia\n", "vdd vss amp\n"))


def test_front_end_with_the_tia_off_core_fails():
    with pytest.raises(loop.BenchError, match="not core"):
        loop.front_end(AFE.replace("Xtia core ta", "Xtia in ta"))


def test_gain_detector_driving_none_of_the_controls_fails():
    text = AFE.replace("ck_e g_low g_low_b hold_rst vdd vss nbias_gd", "ck_e a b c vdd vss nbias_gd")
    with pytest.raises(loop.BenchError, match="drives none"):
        loop.front_end(text)


def test_os_bits_sign_first():
    assert loop.os_bits(41) == [("os5", 1), ("os4", 0), ("os3", 1), ("os2", 0), ("os1", 0), ("os0", 1)]
    assert loop.os_bits(22) == [("os5", 0), ("os4", 1), ("os3", 0), ("os2", 1), ("os1", 1), ("os0", 0)]
    with pytest.raises(loop.BenchError, match="outside"):
        loop.os_bits(64)


def test_deck_sets_the_dac_code_and_the_low_gain_after_the_high():
    text = loop.deck(Path("/h.spice"), Path("/n.spice"), "tia_open.spice", "afe_open.spice", 1.8)
    lines = text.splitlines()
    assert "Vos5 os5 0 1.8" in lines and "Vos4 os4 0 0" in lines and "Vos0 os0 0 1.8" in lines
    assert lines.index("wrdata loop_high.txt vv_re vv_im iv_re iv_im vc_re vc_im ic_re ic_im") < \
        lines.index("alter Vg dc = 1.8") < \
        lines.index("wrdata loop_low.txt vv_re vv_im iv_re iv_im vc_re vc_im ic_re ic_im")
    assert "Vhr hold_rst 0 0" in lines


def test_missing_other_netlist_fails(tmp_path):
    for cell in loop.OTHERS[:-1]:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} a b\n.ends\n")
    with pytest.raises(loop.BenchError, match="slicer.spice is missing"):
        loop.other_netlists(tmp_path)


def test_other_netlist_without_its_subcircuit_fails(tmp_path):
    for cell in loop.OTHERS:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} a b\n.ends\n")
    (tmp_path / "bias.spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(loop.BenchError, match="expected one .subckt bias"):
        loop.other_netlists(tmp_path)


def test_deck_includes_the_other_cells_after_the_netlist():
    text = loop.deck(Path("/h.spice"), Path("/n.spice"), "tia_open.spice", "afe_open.spice", 1.8,
                     [Path("/p.spice"), Path("/l.spice")])
    lines = text.splitlines()
    assert lines.index(".include /n.spice") < lines.index(".include /p.spice") < \
        lines.index(".include /l.spice") < lines.index(".include tia_open.spice") < \
        lines.index(".include afe_open.spice")
