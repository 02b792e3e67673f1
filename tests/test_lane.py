from pathlib import Path

import numpy as np
import pytest

from ancor import prbs, lane
from ancor.pattern import UI

STDCELLS = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
NETLIST_HEAD = "".join(f".subckt {cell} a b\nXR1 a b vss sky130_fd_pr__res_high_po_0p35 L=39 mult=1 m=1\n.ends\n"
                       for cell in lane.LEAVES)
CELLS = {cell for cell in lane.LEAVES} | {"afe", "rx_lane"}
KIT_CELLS = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"}


def refused(line):
    return lane.refused_lines(".subckt leaf a b vdd vss\n" + line + "\n.ends\n", CELLS, KIT_CELLS)


# allowed parts, in the forms xschem and the parents write them

@pytest.mark.parametrize("line", [
    "XM3 na na vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' "
    "as='int((nf+2)/2) * W/nf * 0.29'\n+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=2 m=2",
    "XM8 hold pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 mult=5 m=5",
    "XR1 vrefp vdd vss sky130_fd_pr__res_high_po_0p35 L=39 mult=1 m=1",
    "XR1 core pad sky130_fd_pr__res_generic_po W=5 L=1.0 m=1",
    "XC1 nbias_ld vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1",
    "XD1 vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=40 perim=26",
    "x6 ck_e lclk_next rst_b vss vss vdd vdd lclk_state sky130_fd_sc_hd__dfrtp_1",
    "Xtia core ta td g_low g_low_b vdd vss tia",
    "Cw1 pad vss 120f m=1",
    "CW2 x1 vss 5f m=1",
    "CDW3 td vss 10f m=1",
    "Cw_lop lo_p vss 15f",
    "* B1 out 0 V=1 in a comment",
])
def test_allowed_parts_pass(line):
    assert refused(line) == []


# refused parts: ideal elements, plain devices and passives, unknown cells, cards

@pytest.mark.parametrize("line", [
    "B1 out 0 V = v(a) > 1 ? 1.8 : 0", "E1 o 0 a b 10", "G1 o 0 a b 1m", "F1 o 0 V1 2",
    "H1 o 0 V1 1k", "S1 a b c d sw", "W1 a b V1 sw", "a1 [d] [q] dff",
    "T1 a 0 b 0 Z0=50 TD=100p", "O1 a 0 b 0 lossy", "U1 a b 0 rcline L=1m N=4",
    "L1 a b 1n", "K1 L1 L2 0.9", "V1 a 0 DC 0.9", "I1 vdd a 10u",
    "D1 a 0 dmodel", "D1 a vss sky130_fd_pr__diode_pw2nd_05v5 area=1",
    "M1 d g s b nch W=1u L=0.15u", "M1 d g vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15",
    "Q1 c b e npn", "J1 d g s jfet",
    "R1 a b 10k", "Rw1 a vss 100",
    "C1 a b 1p", "C1 g_low vss 20f m=1", "Chold held vss 100f", "Cw1 a b 10f m=1",
    "Cw1 a vss 2p m=1", "Cw1 a vss big",
    "X1 a b ideal_delay", "XM1 d g s b sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u",
    "XM1 d g s b sky130_fd_pr__nfet_20v0 W=1 L=0.5", "x1 a vss vss vdd vdd y sky130_fd_sc_hd__buf_16",
    "X1 a b",
    ".model nch nmos level=1", ".include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    ".lib models.spice tt",
])
def test_refused_parts_are_found(line):
    found = refused(line)
    assert len(found) == 1 and found[0].startswith("leaf: ")


EXTRACTED = ("* tia, extracted by Magic\n.subckt tia in ta vss\n"
             "X0 ta in vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.2\n{line}\n.ends\n")


@pytest.mark.parametrize("line", ["Cw0 in ta 1.93e-15", "Cw12 ta vss 15.2f"])
def test_extracted_cell_keeps_its_wire_capacitance(line):
    assert lane.refused_lines(EXTRACTED.format(line=line), CELLS, KIT_CELLS) == []


@pytest.mark.parametrize("line", ["Cw0 in ta 2p", "C1 in ta 10f", "Cw0 in ta big"])
def test_extracted_cell_refuses_other_capacitors(line):
    assert len(lane.refused_lines(EXTRACTED.format(line=line), CELLS, KIT_CELLS)) == 1


def test_coupling_allowed_only_in_the_extracted_cell():
    text = EXTRACTED.format(line="Cw0 in ta 1f") + ".subckt leaf a b vss\nCw1 a b 1f\n.ends\n"
    assert lane.refused_lines(text, CELLS, KIT_CELLS) == ["leaf: Cw1 a b 1f"]
    unmarked = text.replace("* tia, extracted by Magic\n", "")
    assert len(lane.refused_lines(unmarked, CELLS, KIT_CELLS)) == 2


def test_device_on_its_own_model_is_refused():
    text = (".subckt leaf d g s\n.model sky130_fd_pr__nfet_01v8 nmos level=1\n"
            "M1 d g s s sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\n")
    assert len(lane.refused_lines(text, CELLS, KIT_CELLS)) == 2


def test_kit_standard_cell_copy_is_shadowed_or_refused():
    copy = (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
            "X0 VGND A Y VNB sky130_fd_pr__special_nfet_01v8 w=650000u l=150000u\n.ends\n")
    assert lane.refused_lines(copy, CELLS, KIT_CELLS) == []
    found = lane.refused_lines(copy.replace("inv_1", "inv_8"), CELLS, KIT_CELLS)
    assert len(found) == 2


def test_spice_number():
    assert lane.spice_number("20f") == pytest.approx(20e-15)
    assert lane.spice_number("1.5MEG") == pytest.approx(1.5e6)
    assert lane.spice_number("3e-15F") == pytest.approx(3e-15)
    assert lane.spice_number("big") is None


def write_sources(tmp_path, extra=""):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST_HEAD + extra)
    stdcells = tmp_path / "stdcells.spice"
    stdcells.write_text(STDCELLS)
    return netlist, stdcells


def test_clean_sources_pass(tmp_path):
    lane.check_sources(*write_sources(tmp_path))


def test_missing_leaf_fails(tmp_path):
    netlist, stdcells = write_sources(tmp_path)
    netlist.write_text(NETLIST_HEAD.replace(".subckt tia ", ".subckt other "))
    with pytest.raises(lane.LaneError, match="tia"):
        lane.check_sources(netlist, stdcells)


def test_front_end_leaves_alone_pass_when_named(tmp_path):
    netlist, stdcells = write_sources(tmp_path)
    netlist.write_text(NETLIST_HEAD.replace(".subckt slicer ", ".subckt other "))
    with pytest.raises(lane.LaneError, match="slicer"):
        lane.check_sources(netlist, stdcells)
    lane.check_sources(netlist, stdcells, ["rx_pad", "tia", "level_det"], lane.PARENTS[:1])


def test_refused_leaf_line_fails(tmp_path):
    netlist, stdcells = write_sources(tmp_path, ".subckt extra a b\nTd a 0 b 0 Z0=50 TD=1n\n.ends\n")
    with pytest.raises(lane.LaneError, match="extra: Td a 0 b 0"):
        lane.check_sources(netlist, stdcells)


def test_absent_netlist_or_stdcells_fails(tmp_path):
    netlist, stdcells = write_sources(tmp_path)
    with pytest.raises(lane.LaneError, match="missing"):
        lane.check_sources(tmp_path / "none.spice", stdcells)
    with pytest.raises(lane.LaneError, match="missing"):
        lane.check_sources(netlist, tmp_path / "none.spice")


def test_stdcells_ahead_of_netlist(tmp_path):
    setup = lane.Setup(header=Path("h.spice"), netlist=Path("cells.spice"),
                       stdcells=Path("stdcells.spice"), folder=tmp_path, vdd=1.8)
    lines = lane.includes(setup).splitlines()
    assert lines.index(".include stdcells.spice") < lines.index(".include cells.spice")
    assert "sky130_fd_sc_hd.spice" not in lane.includes(setup)


# offset search

def search_against(offset_mv, lsb_mv=2.0):
    def decide(code):
        sign = -1 if code & 32 else 1
        residual = offset_mv + sign * (code & 31) * lsb_mv
        return int(np.sign(residual))
    return lane.offset_search(decide)


@pytest.mark.parametrize("offset_mv", [13.1, -13.1, 0.7, -61.0, 35.5])
def test_search_leaves_less_than_one_lsb(offset_mv):
    code, steps = search_against(offset_mv)
    sign = -1 if code & 32 else 1
    residual = offset_mv + sign * (code & 31) * 2.0
    assert 0 <= residual * np.sign(offset_mv) < 2.0
    assert len(steps) == 6


def test_search_known_codes():
    # +13.1 mV needs -6 LSB: sign bit and magnitude 6
    assert search_against(13.1)[0] == 32 + 6
    assert search_against(-13.1)[0] == 6


def test_code_bits_msb_first():
    assert lane.code_bits(32 + 5) == [1, 0, 0, 1, 0, 1]
    with pytest.raises(lane.LaneError):
        lane.code_bits(64)


def test_lo_difference_parse():
    assert lane.lo_difference("v(lo_p)-v(lo_n) = -1.5e-02\n") == pytest.approx(-0.015)
    with pytest.raises(lane.LaneError):
        lane.lo_difference("no such line\n")


# clock placement

def square(t, edges, low=0.0, high=1.0):
    """A waveform with linear 20 ps edges at the given (time, level) list."""
    v = np.full_like(t, low if edges[0][1] == high else high)
    for time, level in edges:
        ramp = np.clip((t - time + 10e-12) / 20e-12, 0, 1)
        start = v.copy()
        v = start + (level - start) * ramp
    return v


def burst_bits():
    """10 dark bits, a 16-bit 1010 preamble, 24 PRBS7 bits and 10 dark bits."""
    payload = prbs.prbs7(24)
    return [0] * 10 + [1, 0] * 8 + list(payload) + [0] * 10


def burst_wave(t, bits, lag, low=-1.0, high=1.0):
    edges = [((k + lag) * UI, low if bits[k] else high) for k in range(1, len(bits))
             if bits[k] != bits[k - 1]]
    return square(t, edges, low=low, high=high)


@pytest.mark.parametrize("lag", [1.3, 2.3, 3.7])
def test_sampling_phase_known_delay(lag):
    # crossings lag UI after each pad bit boundary: eye centre half a UI later
    t = np.linspace(0, 60 * UI, 60001)
    bits = burst_bits()
    wave = burst_wave(t, bits, lag)
    delay = lane.sampling_phase(t, wave, bits, burst_first=10, stop_bit=50, t0=0.0)
    assert delay == pytest.approx((lag + 0.5) * UI, abs=5e-12)


def test_sampling_phase_ignores_the_dark_level():
    # crossings 0.05 UI ahead of the pad edges; the dark line sits near zero or well
    # below it, as when the code trims an offset that the dark state does not show
    t = np.linspace(0, 60 * UI, 60001)
    bits = burst_bits()
    for dark_level in (1e-3, -0.6):
        wave = burst_wave(t, bits, -0.05)
        # the dark line runs into the first "1" with no crossing when it sits below zero
        dark = t < 9.97 * UI
        wave[dark] = dark_level + 1e-3 * np.sin(2 * np.pi * t[dark] / (0.7 * UI))
        delay = lane.sampling_phase(t, wave, bits, burst_first=10, stop_bit=50, t0=0.0)
        assert delay == pytest.approx(0.45 * UI, abs=5e-12)


def test_sampling_phase_needs_matching_bits():
    t = np.linspace(0, 60 * UI, 60001)
    bits = burst_bits()
    wave = burst_wave(t, bits, 1.3)
    inverted = [0 if bit else 1 for bit in bits]
    with pytest.raises(lane.LaneError):
        lane.sampling_phase(t, wave, inverted, burst_first=10, stop_bit=50, t0=0.0)
    with pytest.raises(lane.LaneError):
        lane.sampling_phase(t, wave, bits[:40], burst_first=10, stop_bit=50, t0=0.0)
    with pytest.raises(lane.LaneError):
        lane.sampling_phase(t, np.zeros_like(t), bits, burst_first=10, stop_bit=50, t0=0.0)


def test_clock_delay_known_and_sign():
    t = np.linspace(0, 20e-9, 20001)
    source = square(t, [(n * 1.6e-9 + 0.8e-9 * (i % 2), float(i % 2 == 0)) for n in range(12) for i in range(2)])
    late = square(t, [(time + 150e-12, level) for time, level in
                      [(n * 1.6e-9 + 0.8e-9 * (i % 2), float(i % 2 == 0)) for n in range(12) for i in range(2)]])
    assert lane.clock_delay(t, source, late, 1.0, 0.0) == pytest.approx(150e-12, abs=3e-12)
    # swapped: the source lags by 150 ps, so the next buffered rise is 1.45 ns later
    assert lane.clock_delay(t, late, source, 1.0, 0.0) == pytest.approx(1.45e-9, abs=3e-12)


# bit recovery

def test_captured_words_reads_each_edge():
    t = np.linspace(0, 40e-9, 40001)
    lclk = square(t, [(5e-9, 1.8), (11.4e-9, 0.0), (17.8e-9, 1.8), (24.2e-9, 0.0)], high=1.8)
    rise = [np.where(t > 5.3e-9, 1.8 * (i % 2), 0.0) for i in range(8)]
    fall = [np.where(t > 11.7e-9, 1.8 * (i < 4), 0.0) for i in range(8)]
    words = lane.captured_words(t, lclk, rise, fall, 1.8)
    assert [kind for _, kind, _ in words] == ["rise", "fall", "rise"]
    assert words[0][2] == [0, 1, 0, 1, 0, 1, 0, 1]
    assert words[1][2] == [1, 1, 1, 1, 0, 0, 0, 0]


def test_captured_words_undecided_level_fails():
    t = np.linspace(0, 20e-9, 2001)
    lclk = square(t, [(5e-9, 1.8), (11.4e-9, 0.0)], high=1.8)
    half = [np.full_like(t, 0.9)] * 8
    with pytest.raises(ValueError):
        lane.captured_words(t, lclk, half, half, 1.8)


def test_map_captures_lag_and_order():
    delay = 0.7e-9
    t0 = 4e-9
    ck_rises = np.array([t0 + delay + 2 * k * UI for k in range(40)])
    # a word captured just after the rise that samples pad bit 20 holds bits from pad bit 8
    word = (ck_rises[10] + 0.3e-9, "rise", [1, 0, 0, 0, 0, 0, 0, 1])
    mapped = lane.map_captures([word], ck_rises, 6, t0, delay)
    assert mapped == {8: 1, 9: 0, 10: 0, 11: 0, 12: 0, 13: 0, 14: 0, 15: 1}
    # one sampling edge less of lag reads two pad bits later
    assert min(lane.map_captures([word], ck_rises, 5, t0, delay)) == 10


def test_map_captures_off_centre_fails():
    ck_rises = np.array([4e-9 + 0.4e-9 + 2 * k * UI for k in range(20)])
    word = (ck_rises[10] + 0.3e-9, "rise", [0] * 8)
    with pytest.raises(lane.LaneError, match="off the eye centre"):
        lane.map_captures([word], ck_rises, 6, 4e-9, 0.0)


def word_train(ck_rises, firsts, lag=0.3e-9):
    """Words captured lag after the ck_e rise that launches each first pad bit (sample lag 6)."""
    return [(ck_rises[first // 2 + 6] + lag, "rise" if (first - 8) % 16 == 0 else "fall",
             [first % 2] * 8) for first in firsts]


def test_map_captures_runt_word_fails():
    # a runt lclk edge after the same ck_e rise captures a second word over the first
    ck_rises = np.array([4e-9 + 0.7e-9 + 2 * k * UI for k in range(60)])
    words = word_train(ck_rises, [0, 8, 16, 24])
    runt = (words[1][0] + 0.1e-9, "fall", [1] * 8)
    with pytest.raises(lane.LaneError, match="captured twice: 8, 9, 10"):
        lane.map_captures(words[:2] + [runt] + words[2:], ck_rises, 6, 4e-9, 0.7e-9)
    assert sorted(lane.map_captures(words, ck_rises, 6, 4e-9, 0.7e-9)) == list(range(32))


def test_map_captures_gap_fails():
    ck_rises = np.array([4e-9 + 0.7e-9 + 2 * k * UI for k in range(60)])
    words = word_train(ck_rises, [0, 8, 24, 32])
    with pytest.raises(lane.LaneError, match="pad bit 8 at .* then pad bit 24"):
        lane.map_captures(words, ck_rises, 6, 4e-9, 0.7e-9)


def test_built_cells_hold_only_allowed_parts(tmp_path):
    # needs `make netlist headers`, which `make test` runs first
    root = Path(__file__).resolve().parent.parent
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((root / "build" / "subckt" / f"{cell}.spice").read_text()
                               for cell in lane.LEAVES))
    lane.check_sources(netlist, root / "build" / "corners" / "stdcells.spice")
