from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ancor import prbs, lane, measure
from ancor.pattern import UI, Pattern

STDCELLS = "".join(f".subckt sky130_fd_sc_hd__{cell}\n.ends\n" for cell in
                   ["inv_1 A VGND VNB VPB VPWR Y", "clkinv_1 A VGND VNB VPB VPWR Y",
                    "dfxtp_1 CLK D VGND VNB VPB VPWR Q",
                    "dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q"])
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

def word_waves(t, words, change):
    """d[0..7] holding each word from its change time on."""
    return [square(t, [(time, 1.8 * word[i]) for time, word in zip(change, words)], high=1.8)
            for i in range(8)]


def test_captured_words_reads_each_edge():
    t = np.linspace(0, 40e-9, 40001)
    lclk = square(t, [(5e-9, 1.8), (11.4e-9, 0.0), (17.8e-9, 1.8), (24.2e-9, 0.0)], high=1.8)
    sent = [[0, 1, 0, 1, 0, 1, 0, 1], [1, 1, 1, 1, 0, 0, 0, 0], [0, 0, 1, 1, 0, 0, 1, 1],
            [1, 0, 0, 1, 1, 0, 0, 1]]
    # each word arrives 3.2 ns ahead of its edge; the next one 3.2 ns after the edge
    d = word_waves(t, sent, [1.8e-9, 8.2e-9, 14.6e-9, 21.0e-9])
    words = lane.captured_words(t, lclk, d, 1.8)
    assert [kind for _, kind, _ in words] == ["rise", "fall", "rise", "fall"]
    assert [time for time, _, _ in words] == pytest.approx([5e-9, 11.4e-9, 17.8e-9, 24.2e-9],
                                                           abs=2e-12)
    assert [bits for _, _, bits in words] == sent


def test_captured_words_take_d_at_the_edge_not_after():
    t = np.linspace(0, 20e-9, 20001)
    lclk = square(t, [(5e-9, 1.8), (11.4e-9, 0.0)], high=1.8)
    # the second word comes 0.2 ns after the rising edge, so that edge still takes the first
    d = word_waves(t, [[1] * 8, [0] * 8], [1e-9, 5.2e-9])
    words = lane.captured_words(t, lclk, d, 1.8)
    assert [bits for _, _, bits in words] == [[1] * 8, [0] * 8]


def test_captured_words_undecided_level_fails():
    t = np.linspace(0, 20e-9, 2001)
    lclk = square(t, [(5e-9, 1.8), (11.4e-9, 0.0)], high=1.8)
    half = [np.full_like(t, 0.9)] * 8
    with pytest.raises(ValueError):
        lane.captured_words(t, lclk, half, 1.8)


def test_captured_words_missing_bit_fails():
    t = np.linspace(0, 20e-9, 2001)
    lclk = square(t, [(5e-9, 1.8), (11.4e-9, 0.0)], high=1.8)
    with pytest.raises(lane.LaneError, match="7 data waves"):
        lane.captured_words(t, lclk, [np.zeros_like(t)] * 7, 1.8)


# timing around clock edges

def test_edge_margins_setup_and_hold():
    # edges every 6.4 ns; events 2.5 ns and 1.1 ns before an edge
    clock = [0.0, 6.4e-9, 12.8e-9, 19.2e-9]
    setup, hold = lane.edge_margins([3.9e-9, 11.7e-9], clock)
    assert setup == pytest.approx(1.1e-9)
    assert hold == pytest.approx(3.9e-9)
    # the same in the other order picks the same worst
    assert lane.edge_margins([11.7e-9, 3.9e-9], clock) == pytest.approx((1.1e-9, 3.9e-9))
    setup, hold = lane.edge_margins([0.5e-9, 10.0e-9], clock)
    assert (setup, hold) == pytest.approx((2.8e-9, 0.5e-9))


def test_edge_margins_events_outside_the_clock():
    clock = [2e-9, 8.4e-9]
    # the first event has no edge before it, the last none after
    setup, hold = lane.edge_margins([1.9e-9, 5e-9, 9e-9], clock)
    assert setup == pytest.approx(0.1e-9)
    assert hold == pytest.approx(0.6e-9)


def test_edge_margins_without_events_or_sides_fail():
    with pytest.raises(lane.LaneError):
        lane.edge_margins([], [0.0, 1e-9])
    with pytest.raises(lane.LaneError):
        lane.edge_margins([1e-9], [])
    with pytest.raises(lane.LaneError, match="both sides"):
        lane.edge_margins([5e-9], [1e-9, 2e-9])


def test_d_timing_of_both_lclk_edges():
    t = np.linspace(0, 40e-9, 40001)
    lclk = square(t, [(5e-9, 1.8), (11.4e-9, 0.0), (17.8e-9, 1.8), (24.2e-9, 0.0)], high=1.8)
    # words change 3.0 ns after a rising edge and 3.6 ns after a falling one
    sent = [[0] * 8, [1] * 8, [0] * 8, [1] * 8, [0] * 8]
    d = word_waves(t, sent, [2.0e-9, 8.0e-9, 15.0e-9, 20.8e-9, 27.8e-9])
    setup, hold = lane.d_timing(t, lclk, d, 1.8, 1e-9)
    assert setup == pytest.approx(2.8e-9, abs=5e-12)
    assert hold == pytest.approx(3.0e-9, abs=5e-12)


def test_d_timing_one_late_bit_sets_hold_and_not_setup():
    t = np.linspace(0, 40e-9, 40001)
    lclk = square(t, [(5e-9, 1.8), (11.4e-9, 0.0), (17.8e-9, 1.8)], high=1.8)
    d = word_waves(t, [[0] * 8, [1] * 8, [0] * 8], [2.0e-9, 8.2e-9, 14.6e-9])
    d[5] = square(t, [(2.0e-9, 0.0), (8.2e-9, 1.8), (12.0e-9, 0.0)], high=1.8)
    setup, hold = lane.d_timing(t, lclk, d, 1.8, 2.5e-9)
    assert hold == pytest.approx(0.6e-9, abs=5e-12)
    assert setup == pytest.approx(3.2e-9, abs=5e-12)


def test_d_timing_counts_from_start():
    t = np.linspace(0, 40e-9, 40001)
    lclk = square(t, [(5e-9, 1.8), (11.4e-9, 0.0), (17.8e-9, 1.8)], high=1.8)
    d = word_waves(t, [[0] * 8, [1] * 8, [0] * 8], [4.9e-9, 8.2e-9, 14.6e-9])
    assert lane.d_timing(t, lclk, d, 1.8, 1e-9)[0] == pytest.approx(0.1e-9, abs=5e-12)
    assert lane.d_timing(t, lclk, d, 1.8, 6e-9)[0] == pytest.approx(3.2e-9, abs=5e-12)


def test_d_timing_of_still_or_missing_d_fails():
    t = np.linspace(0, 20e-9, 2001)
    lclk = square(t, [(5e-9, 1.8), (11.4e-9, 0.0)], high=1.8)
    with pytest.raises(lane.LaneError, match="does not move"):
        lane.d_timing(t, lclk, [np.zeros_like(t)] * 8, 1.8, 1e-9)
    with pytest.raises(lane.LaneError, match="7 data waves"):
        lane.d_timing(t, lclk, [np.zeros_like(t)] * 7, 1.8, 1e-9)


def retimer_waves(t, logic_edges):
    # the retimer clock rises every 6.4 ns from 1 ns on
    clock = square(t, [(1e-9 + k * 3.2e-9, 1.8 * (1 - k % 2)) for k in range(20)], high=1.8)
    logic = square(t, logic_edges, high=1.8)
    return logic, clock


def test_retimer_timing_known_answer():
    t = np.linspace(0, 60e-9, 60001)
    # the worst setup (0.9 ns) on the last edge, the worst hold (3.5 ns) on the middle one
    logic, clock = retimer_waves(t, [(5.9e-9, 0.0), (10.9e-9, 1.8), (25.7e-9, 0.0)])
    setup, hold = lane.retimer_timing(t, logic, clock, 1.8)
    assert setup == pytest.approx(0.9e-9, abs=5e-12)
    assert hold == pytest.approx(3.5e-9, abs=5e-12)
    # the worst edge first
    logic, clock = retimer_waves(t, [(6.5e-9, 0.0), (10.8e-9, 1.8), (24.2e-9, 0.0)])
    setup, hold = lane.retimer_timing(t, logic, clock, 1.8)
    assert setup == pytest.approx(0.9e-9, abs=5e-12)
    assert hold == pytest.approx(3.4e-9, abs=5e-12)


def test_retimer_timing_wrong_edge_count_or_unclocked_edge_fails():
    t = np.linspace(0, 60e-9, 60001)
    logic, clock = retimer_waves(t, [(5.9e-9, 0.0), (10.9e-9, 1.8)])
    with pytest.raises(lane.LaneError, match="2 edges, not 3"):
        lane.retimer_timing(t, logic, clock, 1.8)
    logic, clock = retimer_waves(t, [(5.9e-9, 0.0), (10.9e-9, 1.8), (59.5e-9, 0.0)])
    with pytest.raises(lane.LaneError, match="after the retimer's last clock edge"):
        lane.retimer_timing(t, logic, clock, 1.8)


def test_retimer_timing_before_the_clock_runs_sets_no_hold():
    t = np.linspace(0, 60e-9, 60001)
    # the first edge, 0.5 ns before the clock's first rise, counts only for setup
    logic, clock = retimer_waves(t, [(0.5e-9, 0.0), (10.9e-9, 1.8), (25.7e-9, 0.0)])
    setup, hold = lane.retimer_timing(t, logic, clock, 1.8)
    assert setup == pytest.approx(0.5e-9, abs=5e-12)
    assert hold == pytest.approx(3.5e-9, abs=5e-12)


def test_taking_edge():
    assert lane.taking_edge(5e-9, [1e-9, 7.4e-9, 13.8e-9]) == pytest.approx((7.4e-9, 13.8e-9))
    assert lane.taking_edge(7.4e-9, [1e-9, 7.4e-9, 13.8e-9, 20.2e-9]) == pytest.approx(
        (13.8e-9, 20.2e-9))
    with pytest.raises(lane.LaneError):
        lane.taking_edge(8e-9, [1e-9, 7.4e-9, 13.8e-9])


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


# CPU cost

def rusage(user, system):
    return SimpleNamespace(ru_utime=user, ru_stime=system)


def test_child_cpu_seconds_known():
    assert lane.child_cpu_seconds(rusage(10.0, 1.0), rusage(130.5, 2.5)) == pytest.approx(122.0)


@pytest.mark.parametrize("before, after", [(None, rusage(1.0, 0.0)), (rusage(1.0, 0.0), None),
                                           (rusage(5.0, 1.0), rusage(5.0, 1.0)),
                                           (rusage(5.0, 1.0), rusage(4.0, 1.0))])
def test_child_cpu_seconds_missing_or_empty_fails(before, after):
    with pytest.raises(lane.LaneError):
        lane.child_cpu_seconds(before, after)


def test_cpu_per_bit_known():
    assert lane.cpu_per_bit(460.0, 230) == pytest.approx(2.0)
    assert lane.cpu_per_bit(115.0, 230) == pytest.approx(0.5)


@pytest.mark.parametrize("cpu, bits", [(None, 200), (100.0, None), (0.0, 200), (100.0, 0),
                                       (float("nan"), 200)])
def test_cpu_per_bit_missing_input_fails(cpu, bits):
    with pytest.raises(lane.LaneError):
        lane.cpu_per_bit(cpu, bits)


# the logic's burst_rst

def test_logic_d_edges_half_an_lclk_period_ahead_of_the_launch():
    e1 = 6.5e-9
    edges = lane.logic_d_edges([(8, 0), (72, 1), (88, 0)], e1)
    # pad bit 8 is decided at E4 and launched at E2; pad bit 72 at E36, launched at E34
    assert edges[0] == (pytest.approx(e1 + 1 * 1.6e-9 - 6.4e-9), 0)
    assert edges[1] == (pytest.approx(e1 + 33 * 1.6e-9 - 6.4e-9), 1)
    assert edges[2] == (pytest.approx(e1 + 41 * 1.6e-9 - 6.4e-9), 0)


@pytest.mark.parametrize("bit", [16, 9, 0, 12])
def test_logic_d_edges_off_the_rising_lclk_grid_fail(bit):
    with pytest.raises(lane.LaneError, match="rising lclk edge"):
        lane.logic_d_edges([(bit, 0)], 6.5e-9)


def test_logic_d_edges_before_the_run_fail():
    with pytest.raises(lane.LaneError, match="before the run"):
        lane.logic_d_edges([(8, 0)], 4.0e-9)


def test_launch_delays_from_the_last_rise():
    rises = [10e-9, 22.8e-9, 35.6e-9]
    delays = lane.launch_delays(rises, [11.2e-9, 36.0e-9, 23.0e-9])
    assert delays == pytest.approx([1.2e-9, 0.4e-9, 0.2e-9])


def test_launch_delays_before_lclk_or_empty_fail():
    with pytest.raises(lane.LaneError, match="before the first rising lclk"):
        lane.launch_delays([10e-9, 22.8e-9], [9e-9, 11e-9])
    with pytest.raises(lane.LaneError):
        lane.launch_delays([10e-9], [])


@pytest.mark.parametrize("delays", [[2.15e-9, 2.2e-9, 2.18e-9], [2.2e-9, 2.15e-9, 2.18e-9]])
def test_bound_side_picks_the_corner_end(delays):
    assert lane.bound_side(delays, "ss") == pytest.approx(2.2e-9)
    assert lane.bound_side(delays, "ff") == pytest.approx(2.15e-9)
    assert lane.bound_side(delays, "tt") == pytest.approx(2.1767e-9, rel=1e-4)


def test_bound_side_unknown_corner_or_no_delay_fails():
    with pytest.raises(lane.LaneError, match="no logic output delay"):
        lane.bound_side([1e-9], "fs")
    with pytest.raises(lane.LaneError):
        lane.bound_side([], "tt")


def test_logic_delays_span_the_flow_bounds():
    assert lane.logic_delay("ss") == pytest.approx(2.2e-9)
    assert lane.logic_delay("tt") == pytest.approx(1.2e-9)
    assert lane.logic_delay("ff") == pytest.approx(0.2e-9)


def test_burst_edges_of_the_lane_pattern():
    pattern = Pattern(lead=8, tail=16)
    assert lane.burst_edges(pattern) == [(8, 0), (72, 1), (88, 0)]


def test_flop_initial_state_holds_the_logic_flop_high():
    text = lane.flop_initial_state(1.8)
    assert text.startswith(".ic ")
    assert "v(xrst_logic.a_466_413#)=0" in text
    assert "v(xrst_logic.a_891_413#)=1.8" in text
    # the retimer has its own set
    assert "xrst_flop" not in text


def test_retimer_is_set_by_rst_b():
    root = Path(__file__).resolve().parent.parent
    lines = lane.subcircuits((root / "spice" / "rx_lane.spice").read_text())["rx_lane"][1]
    flop = [line.split() for line in lines if line.split()[0].lower() == "xrst_flop"]
    assert len(flop) == 1
    assert flop[0][-1] == "sky130_fd_sc_hd__dfstp_1"
    assert flop[0][1:4] == ["wclk_b", "burst_rst", "rst_b"]
    assert flop[0][-2] == "burst_rst_fe"


def test_logic_pin_loads_stand_for_the_flops():
    lines = lane.LOGIC_PIN_LOADS.splitlines()
    assert [line.split()[1] for line in lines] == [f"d{i}" for i in range(8)] + ["lclk"]
    assert lane.spice_number(lines[0].split()[3]) == pytest.approx(3.4e-15)
    assert lane.spice_number(lines[-1].split()[3]) == pytest.approx(17e-15)
    assert not any(line.startswith("X") for line in lines)
    assert all(f"v(d{i})" in lane.PROBES for i in range(8))
    assert "v(xlane.wclk_b)" in lane.PROBES


# front end alone

FRONT_STDCELLS = """.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
"""
FRONT_CELLS = """.subckt afe pad burst_rst ck lo vdd vss
.ends
.subckt slicer lo ck q vdd vss
.ends
.subckt clk_buf ck_p ck vdd vss
.ends
.subckt div ck rst_b out vdd vss
x1 ck out_b rst_b vss vss vdd vdd out sky130_fd_sc_hd__dfrtp_1
x2 out vss vss vdd vdd out_b sky130_fd_sc_hd__clkinv_1
Cw1 ck vss 5f m=1
Cw2 out vss 30f m=1
.ends
"""
FRONT_LANE = """.subckt rx_lane pad rst ck_p rst_b out vdd vss
Xafe pad rst_fe ck lo vdd vss afe
Xclk ck_p ck vdd vss clk_buf
Xslice lo ck q vdd vss slicer
Xdiv ck rst_b out vdd vss div
Xflop wclk_b rst rst_b vss vss vdd vdd rst_fe sky130_fd_sc_hd__dfstp_1
Xinv q vss vss vdd vdd q_b sky130_fd_sc_hd__clkinv_1
Cw_ck ck vss 20f
Cw_out out vss 10f
.ends rx_lane
"""


def front_cells(extra=""):
    return lane.subcircuits(FRONT_CELLS + extra + FRONT_STDCELLS)


def test_front_end_keeps_its_cells_and_loads():
    ports, text = lane.front_end_subckt(FRONT_LANE, front_cells(), keep={"afe", "slicer", "clk_buf"})
    assert ports == ["pad", "ck_p", "vdd", "vss", "rst_fe"]
    lines = text.splitlines()
    assert lines[0] == ".subckt rx_front pad ck_p vdd vss rst_fe"
    assert lines[-1] == ".ends rx_front"
    for kept in ("Xafe pad rst_fe ck lo vdd vss afe", "Xclk ck_p ck vdd vss clk_buf",
                 "Xslice lo ck q vdd vss slicer", "Cw_ck ck vss 20f"):
        assert kept in lines
    # the divider's flop loads ck in reset; its own wire load on ck stays, the rest goes
    assert "Xdiv_x1 ck vss vss vss vss vdd vdd xdiv_x1_q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xdiv_Cw1 ck vss 5f m=1" in lines
    # a kit cell on a kept net stands in for itself; the retimer only drives rst_fe
    assert "Xinv q vss vss vdd vdd xinv_y sky130_fd_sc_hd__clkinv_1" in lines
    assert not any("Cw_out" in line or "Xdiv_x2" in line or "Xflop" in line
                   or "Cw2" in line for line in lines)


def test_front_end_missing_cell_fails():
    with pytest.raises(lane.LaneError, match="rx_lane lacks slicer"):
        lane.front_end_subckt(FRONT_LANE.replace("Xslice lo ck q vdd vss slicer\n", ""),
                              front_cells(), keep={"afe", "slicer", "clk_buf"})


def test_front_end_nested_project_cell_on_a_kept_net_fails():
    nested = FRONT_CELLS.replace("x2 out vss vss vdd vdd out_b sky130_fd_sc_hd__clkinv_1",
                                 "x2 ck out_b vdd vss inner")
    cells = lane.subcircuits(nested + ".subckt inner a b vdd vss\n.ends\n" + FRONT_STDCELLS)
    with pytest.raises(lane.LaneError, match="project cell on port ck"):
        lane.front_end_subckt(FRONT_LANE, cells, keep={"afe", "slicer", "clk_buf"})


def test_front_end_of_the_built_lane(tmp_path):
    # needs `make netlist headers`, which `make test` runs first
    root = Path(__file__).resolve().parent.parent
    cells = lane.subcircuits("".join((root / "build" / "subckt" / f"{cell}.spice").read_text()
                                     for cell in lane.LEAVES))
    cells.update(lane.subcircuits((root / "build" / "corners" / "stdcells.spice").read_text()))
    for parent in lane.PARENTS:
        cells.update(lane.subcircuits(parent.read_text()))
    ports, text = lane.front_end_subckt((root / "spice" / "rx_lane.spice").read_text(), cells)
    assert ports[-1] == "burst_rst_fe"
    assert "rst_b" not in ports and "lclk" not in ports
    assert not any(line.split()[-1] in ("clk_div", "demux4") for line in text.splitlines())
    # every clock pin of the divider and the demultiplexers still loads ck_e or ck_o
    clocked = [line for line in text.splitlines() if line.startswith(("Xdiv_", "Xdemux_"))
               and (" ck_e " in line or " ck_o " in line)]
    assert len(clocked) == 5


def built_setup(tmp_path):
    root = Path(__file__).resolve().parent.parent
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((root / "build" / "subckt" / f"{cell}.spice").read_text()
                               for cell in lane.LEAVES))
    return lane.Setup(header=tmp_path / "header.spice", netlist=netlist,
                      stdcells=root / "build" / "corners" / "stdcells.spice", folder=tmp_path,
                      vdd=1.8)


def test_front_end_deck_drives_burst_rst_at_the_front_end(tmp_path):
    deck = lane.front_end_deck("test", built_setup(tmp_path), [(0.0, 0.0), (1e-9, 0.0)], 4.2e-9,
                               [(9e-9, 0)], 33, 20e-9, "prerun.txt")
    lines = deck.splitlines()
    assert "Xlane pad ck_p ck_n os5 os4 os3 os2 os1 os0 vdd 0 burst_rst_fe rx_front" in lines
    assert "Xrst rst_src 0 0 vbench vbench burst_rst_fe sky130_fd_sc_hd__buf_2" in lines
    assert not any(line.startswith("Xlane ") and line.endswith("rx_lane") for line in lines)
    assert f"wrdata prerun.txt {' '.join(lane.FRONT_END_PROBES)}" in lines


def test_front_end_wave_missing_probe_fails(tmp_path):
    names = [probe for probe in lane.FRONT_END_PROBES if probe != "v(xlane.lo_n)"]
    path = tmp_path / "prerun.txt"
    path.write_text("time " + " ".join(names) + "\n"
                    + "\n".join(" ".join(["%g" % (k * 1e-12)] + ["0"] * len(names))
                                for k in range(4)) + "\n")
    with pytest.raises(ValueError, match="lo_n"):
        lane.read_front_end(path)


def test_logic_burst_rst_line_delay():
    setup = lane.Setup(header=None, netlist=None, stdcells=None, folder=None, vdd=1.8)
    text = lane.logic_burst_rst_lines("DC 0", 0.9586e-9, setup)
    assert "Trst rst_near 0 rst_far 0 Z0=50 TD=9.586e-10 rel=10" in text.splitlines()
    assert "Xrst_logic lclk rst_d 0 0 vbench vbench rst_q sky130_fd_sc_hd__dfxtp_1" in text
    with pytest.raises(lane.LaneError):
        lane.logic_burst_rst_lines("DC 0", 0.0, setup)
    with pytest.raises(lane.LaneError):
        lane.logic_burst_rst_lines("DC 0", -1e-10, setup)


def test_clock_to_q_deck_loads_lclk_and_leaves_no_node_floating():
    setup = lane.Setup(header=Path("header.spice"), netlist=Path("cells.spice"),
                       stdcells=Path("stdcells.spice"), folder=None, vdd=1.8)
    lines = lane.clock_to_q_deck(setup, 1e-9, "clock_to_q.txt").splitlines()
    assert lane.LCLK_PIN_LOADS in lines
    # nothing drives d in this deck, so its pin loads would leave d floating
    assert not any(line.startswith("Cd") for line in lines)


@pytest.mark.parametrize("middle", [1.5, -1.3])
def test_sampling_phase_about_middle_known_delay_off_zero(middle):
    # a signal whose eye middle sits beyond one of its levels from zero, as the LA input
    # with a trimmed offset: it never crosses zero, but crosses its middle on every edge
    t = np.linspace(0, 60 * UI, 60001)
    bits = burst_bits()
    wave = middle + burst_wave(t, bits, 1.3)
    delay = lane.sampling_phase_about_middle(t, wave, bits, burst_first=10, stop_bit=50, t0=0.0)
    assert delay == pytest.approx(1.8 * UI, abs=5e-12)
    with pytest.raises((lane.LaneError, measure.MeasureError)):
        lane.sampling_phase(t, wave, bits, burst_first=10, stop_bit=50, t0=0.0)


def test_sampling_phase_about_middle_unbalanced_burst():
    # about three "1"s in four bits: a mean or median would sit off the middle, the percentiles don't
    t = np.linspace(0, 60 * UI, 60001)
    bits = prbs.prbs7(30)
    payload = [x | y | z for x, y, z in zip(bits[:24], bits[3:27], bits[5:29])]
    bits = [0] * 10 + [1, 0] * 8 + payload + [0] * 10
    assert sum(payload) >= 17
    wave = 0.3 + burst_wave(t, bits, 0.7)
    delay = lane.sampling_phase_about_middle(t, wave, bits, burst_first=10, stop_bit=50, t0=0.0)
    assert delay == pytest.approx(1.2 * UI, abs=5e-12)


def test_sampling_phase_about_middle_refuses_garbled_input():
    t = np.linspace(0, 60 * UI, 60001)
    bits = burst_bits()
    wave = burst_wave(t, bits, 1.3)
    wave[30000] = np.nan
    with pytest.raises(lane.LaneError):
        lane.sampling_phase_about_middle(t, wave, bits, burst_first=10, stop_bit=50, t0=0.0)
    with pytest.raises(lane.LaneError):
        lane.sampling_phase_about_middle(t[:5], wave[:5], bits, burst_first=10, stop_bit=50, t0=0.0)
