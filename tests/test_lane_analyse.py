import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ancor import lane
from ancor.pattern import UI, Pattern

SPEC = importlib.util.spec_from_file_location(
    "lane_bench", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)

VDD = 1.8
DELAY = 0.9e-9
CAPTURE_LAG = 0.3e-9
LA_LAG = 0.3 * UI
LOUD_MV = 300.0
QUIET_MV = 30.0
WEAK_ONE_MV = 20.0
INSIDE_MA = 10.0
OUTSIDE_MA = 5.0
STEP = 5e-12
LOGIC_DELAY = 1.2e-9
RETIMED_UI = 2.25
D_SETUP = 2.5e-9


def logic(t, edges, start=0):
    """Logic wave with 20 ps edges at (mid-edge time, level) pairs."""
    times, values = [0.0], [start * VDD]
    level = start
    for time, new in edges:
        times += [time - 10e-12, time + 10e-12]
        values += [level * VDD, new * VDD]
        level = new
    return np.interp(t, times, values)


def synthetic_lane(pattern, flip=(), shift=0, last_first=184, invert_burst_rst=False,
                   swap_ck_e=False, d_setup=D_SETUP, logic_delay=LOGIC_DELAY, retimed_ui=RETIMED_UI):
    """Waveforms of an ideal lane run: sampled at DELAY, captured CAPTURE_LAG after ck_e.

    Each lclk edge's word reaches d d_setup ahead of the edge and stays until the next
    word's, so d holds 8 UI - d_setup after the edge. A negative d_setup brings each
    word after its edge, which then takes the word before.

    The LA input swings QUIET_MV outside the loud burst, with one quiet payload "1"
    at WEAK_ONE_MV, so the quiet eye is QUIET_MV + WEAK_ONE_MV. The supply draws
    INSIDE_MA from the loud burst's start to the quiet burst's end, OUTSIDE_MA elsewhere.
    The logic's burst_rst trails its launching lclk rise by logic_delay, and the front
    end's burst_rst trails each burst edge by retimed_ui.
    """
    t0 = lane.T0
    stop = t0 + len(pattern) * UI
    t = np.arange(0.0, stop + STEP / 2, STEP)
    wave = {"time": t}

    ck_rises = t0 + DELAY + 2 * UI * np.arange(len(pattern) // 2 + 8)
    phase = UI if swap_ck_e else 0.0
    wave["v(xlane.ck_e)"] = logic(t, [(rise + phase + half * UI, 1 - half)
                                      for rise in ck_rises for half in (0, 1)
                                      if rise + phase + half * UI < stop - UI])

    # lclk first rises at E2, with the word of the bits before pad bit 0
    firsts = list(range(-8, last_first + 1, 8))
    kinds = ["rise" if (first - 8) % 16 == 0 else "fall" for first in firsts]
    edges = [ck_rises[first // 2 + BENCH.SAMPLE_LAG] + CAPTURE_LAG for first in firsts]
    wave["v(lclk)"] = logic(t, [(time, int(kind == "rise")) for time, kind in zip(edges, kinds)],
                            start=int(kinds[0] == "fall"))

    d = [[] for _ in range(8)]
    for time, first in zip(edges, firsts):
        for offset in range(8):
            index = first + offset + shift
            bit = pattern.bits[index] ^ (index in flip) if index >= 0 else 0
            d[offset].append((time - d_setup, bit))
    for offset in range(8):
        wave[f"v(d{offset})"] = logic(t, d[offset])
    wave["v(rst_b)"] = logic(t, [(ck_rises[1] - 0.75e-9, 1)])

    loud, quiet = pattern.bursts
    weak = next(index for index in quiet.payload if pattern.bits[index])
    levels = []
    for index, bit in enumerate(pattern.bits):
        size = LOUD_MV if index in range(loud.first, loud.last + 1) else QUIET_MV
        if index == weak:
            size = WEAK_ONE_MV
        levels.append((-size if bit else size) * 1e-3)
    boundaries = t0 + np.arange(len(levels)) * UI + LA_LAG
    times = np.concatenate([[0.0], np.repeat(boundaries, 2) + np.tile([-0.1 * UI, 0.1 * UI],
                                                                       len(levels))])
    values = np.concatenate([[levels[0]]] + [[before, after] for before, after
                                              in zip([levels[0]] + levels[:-1], levels)])
    wave["v(xlane.xafe.la_n)"] = np.full_like(t, 0.9)
    wave["v(xlane.xafe.la_p)"] = 0.9 + np.interp(t, times, values)

    # burst_rst from the logic, launched two ck_e rises ahead of the edge's word, and retimed
    edges = lane.burst_edges(pattern)
    wave["v(burst_rst)"] = logic(t, [(ck_rises[bit // 2 - 2] + CAPTURE_LAG + logic_delay, level)
                                     for bit, level in edges], start=1)
    wave["v(xlane.wclk_b)"] = logic(t, [(rise + half * 4 * UI, 1 - half) for rise in ck_rises[::4]
                                        for half in (0, 1) if rise + half * 4 * UI < stop - UI])
    rst_edges = [(t0 + (bit + retimed_ui) * UI, level) for bit, level in edges]
    if invert_burst_rst:
        rst_edges = [(time, 1 - level) for time, level in rst_edges]
    wave["v(xlane.burst_rst_fe)"] = logic(t, rst_edges, start=0 if invert_burst_rst else 1)

    start, end = t0 + loud.first * UI, t0 + (quiet.last + 1) * UI
    wave["i(vdd)"] = -1e-3 * np.where((t > start) & (t < end), INSIDE_MA, OUTSIDE_MA)
    return wave


@pytest.fixture(scope="module")
def pattern():
    return Pattern(lead=BENCH.LEAD_BITS, tail=BENCH.TAIL_BITS)


@pytest.fixture(scope="module")
def clean(pattern, tmp_path_factory):
    wave = synthetic_lane(pattern)
    return BENCH.analyse(wave, pattern, DELAY, VDD,
                         tmp_path_factory.mktemp("eye") / "eye.png", "tt")


def analyse(wave, pattern, tmp_path, corner="tt"):
    return BENCH.analyse(wave, pattern, DELAY, VDD, tmp_path / "eye.png", corner)


def test_clean_run_known_figures(clean):
    assert clean["payload_errors"] == 0
    assert clean["payload_bits"] == 96
    assert clean["preamble_errors"] == 0
    assert clean["word_offset_ui"] == 0
    assert clean["eye_tran_mv"] == pytest.approx(QUIET_MV + WEAK_ONE_MV, abs=0.5)
    assert clean["energy_pj"] == pytest.approx(INSIDE_MA * 1e-3 * VDD * UI * 1e12, rel=0.01)
    # the loud burst's first bit is sampled 12 ck_e rises before its word is captured
    assert clean["latency_ns"] == pytest.approx((DELAY + 12 * UI + CAPTURE_LAG) * 1e9, abs=0.01)
    for name in ("rst_fall_loud_ui", "rst_rise_guard_ui", "rst_fall_quiet_ui"):
        assert clean[name] == pytest.approx(RETIMED_UI, abs=0.01)
    assert clean["logic_burst_rst_delay_ns"] == pytest.approx(LOGIC_DELAY * 1e9, abs=0.002)
    # words 8 UI apart, so d holds 6.4 ns - D_SETUP
    assert clean["d_setup_ns"] == pytest.approx(D_SETUP * 1e9, abs=0.002)
    assert clean["d_hold_ns"] == pytest.approx(8 * UI * 1e9 - D_SETUP * 1e9, abs=0.002)
    # the retimer takes the logic's edge two ck_e rises after launch and last rose four before
    assert clean["retimer_setup_ns"] == pytest.approx(
        (2 * 2 * UI - CAPTURE_LAG - LOGIC_DELAY) * 1e9, abs=0.002)
    assert clean["retimer_hold_ns"] == pytest.approx(
        (2 * 2 * UI + CAPTURE_LAG + LOGIC_DELAY) * 1e9, abs=0.002)


def test_d_timing_follows_the_word_placement(pattern, tmp_path):
    figures = analyse(synthetic_lane(pattern, d_setup=1.0e-9), pattern, tmp_path)
    assert figures["d_setup_ns"] == pytest.approx(1.0, abs=0.002)
    assert figures["d_hold_ns"] == pytest.approx(5.4, abs=0.002)
    assert figures["payload_errors"] == 0


def test_retimer_timing_at_the_slow_logic_bound(pattern, tmp_path):
    figures = analyse(synthetic_lane(pattern, logic_delay=2.2e-9), pattern, tmp_path, "ss")
    assert figures["retimer_setup_ns"] == pytest.approx(3.2 - 0.3 - 2.2, abs=0.002)
    assert figures["retimer_hold_ns"] == pytest.approx(3.2 + 0.3 + 2.2, abs=0.002)


def test_front_end_burst_rst_ahead_of_the_retimer_fails(pattern, tmp_path):
    # the front end falls 0.5 UI into the loud burst, before the wclk fall that takes it
    with pytest.raises(lane.LaneError, match="not after the retimer edge"):
        analyse(synthetic_lane(pattern, retimed_ui=0.5), pattern, tmp_path)


def test_burst_rst_figures_follow_the_front_end_edges(pattern, tmp_path):
    figures = analyse(synthetic_lane(pattern, retimed_ui=3.5), pattern, tmp_path)
    for name in ("rst_fall_loud_ui", "rst_rise_guard_ui", "rst_fall_quiet_ui"):
        assert figures[name] == pytest.approx(3.5, abs=0.01)


@pytest.mark.parametrize("corner, delay", [("ss", 2.2e-9), ("ff", 0.2e-9)])
def test_logic_delay_at_its_corner_bound(pattern, tmp_path, corner, delay):
    figures = analyse(synthetic_lane(pattern, logic_delay=delay), pattern, tmp_path, corner)
    assert figures["logic_burst_rst_delay_ns"] == pytest.approx(delay * 1e9, abs=0.002)


@pytest.mark.parametrize("corner, delay", [("tt", 1.25e-9), ("tt", 1.15e-9), ("ss", 1.2e-9),
                                           ("ff", 1.2e-9)])
def test_logic_delay_off_its_bound_fails(pattern, tmp_path, corner, delay):
    with pytest.raises(lane.LaneError, match="trails lclk by"):
        analyse(synthetic_lane(pattern, logic_delay=delay), pattern, tmp_path, corner)


def test_logic_delay_at_another_corners_end(pattern, tmp_path):
    # a crossing at ff that takes the typical end: 1.2 ns holds, the fast end's 0.2 ns fails
    wave = synthetic_lane(pattern, logic_delay=1.2e-9)
    figures = BENCH.analyse(wave, pattern, DELAY, VDD, tmp_path / "eye.png", "ff", "tt")
    assert figures["logic_burst_rst_delay_ns"] == pytest.approx(1.2, abs=0.002)
    with pytest.raises(lane.LaneError, match="trails lclk by"):
        BENCH.analyse(synthetic_lane(pattern, logic_delay=0.2e-9), pattern, DELAY, VDD,
                      tmp_path / "eye2.png", "ff", "tt")


def test_logic_end_must_name_a_corner():
    with pytest.raises(SystemExit):
        BENCH.main(["--logic-end", "hot"])


def test_grid_offsets_round_to_whole_ui():
    assert BENCH.grid_offsets(2.3, 1.6, 2.4) == (2, 2)
    assert BENCH.grid_offsets(2.6, 2.2, 2.7) == (2, 3)
    # halves go up, and the two falls are taken together
    assert BENCH.grid_offsets(1.49, 1.5, 1.52) == (2, 2)
    assert BENCH.grid_offsets(1.52, 2.5, 1.49) == (3, 2)


def test_grid_offsets_of_disagreeing_falls_fail():
    with pytest.raises(lane.LaneError, match="into the quiet one"):
        BENCH.grid_offsets(2.0, 2.0, 2.6)
    with pytest.raises(lane.LaneError, match="into the quiet one"):
        BENCH.grid_offsets(2.6, 2.0, 2.0)


def test_one_flipped_payload_bit_is_one_error(pattern, tmp_path):
    flipped = pattern.bursts[1].payload[5]
    figures = analyse(synthetic_lane(pattern, flip={flipped}), pattern, tmp_path)
    assert figures["payload_errors"] == 1
    assert figures["payload_bits"] == 96
    assert figures["preamble_errors"] == 0


def test_flipped_preamble_bit_is_no_payload_error(pattern, tmp_path):
    flipped = pattern.bursts[0].first + 20
    figures = analyse(synthetic_lane(pattern, flip={flipped}), pattern, tmp_path)
    assert figures["preamble_errors"] == 1
    assert figures["payload_errors"] == 0


def test_inverted_la_input_fails(pattern, tmp_path):
    # swapped la_p and la_n match the bits sent at no delay, so no eye is measured
    wave = synthetic_lane(pattern)
    wave["v(xlane.xafe.la_p)"], wave["v(xlane.xafe.la_n)"] = (wave["v(xlane.xafe.la_n)"],
                                                              wave["v(xlane.xafe.la_p)"])
    with pytest.raises(lane.LaneError, match="no single whole-UI delay"):
        analyse(wave, pattern, tmp_path)


def test_inverted_burst_rst_fails(pattern, tmp_path):
    with pytest.raises(lane.LaneError, match="front end's burst_rst starts low"):
        analyse(synthetic_lane(pattern, invert_burst_rst=True), pattern, tmp_path)


def test_missing_burst_rst_edge_fails(pattern, tmp_path):
    wave = synthetic_lane(pattern)
    quiet = pattern.bursts[-1]
    t = wave["time"]
    held = t > lane.T0 + (quiet.first - 4) * UI
    wave["v(xlane.burst_rst_fe)"] = np.where(held, VDD, wave["v(xlane.burst_rst_fe)"])
    with pytest.raises(lane.LaneError, match="shows 1 falls and 1 rises"):
        analyse(wave, pattern, tmp_path)


def test_sampling_on_the_odd_bits_loses_alignment(tmp_path):
    # one more word and a longer tail, so that the payload is still captured one bit early
    pattern = Pattern(lead=BENCH.LEAD_BITS, tail=BENCH.TAIL_BITS + 8)
    with pytest.raises(lane.LaneError, match="alignment lost: 32 of 32"):
        analyse(synthetic_lane(pattern, swap_ck_e=True, last_first=192), pattern, tmp_path)


def test_words_after_their_edge_shift_the_payload(pattern, tmp_path):
    # each edge reads the word before it: the preamble repeats every 8 bits, the PRBS does not
    figures = analyse(synthetic_lane(pattern, d_setup=-0.5e-9), pattern, tmp_path)
    assert figures["preamble_errors"] == 0
    assert figures["payload_errors"] > 30
    assert figures["d_setup_ns"] == pytest.approx(5.9, abs=0.002)
    assert figures["d_hold_ns"] == pytest.approx(0.5, abs=0.002)


def test_words_one_bit_late_lose_alignment(pattern, tmp_path):
    with pytest.raises(lane.LaneError, match="alignment lost: 32 of 32"):
        analyse(synthetic_lane(pattern, shift=1), pattern, tmp_path)


def test_uncaptured_payload_fails(pattern, tmp_path):
    with pytest.raises(lane.LaneError, match="16 payload bits were never captured .* pad bit 168"):
        analyse(synthetic_lane(pattern, last_first=160), pattern, tmp_path)


@pytest.mark.parametrize("name", ["i(vdd)", "v(d3)", "v(xlane.ck_e)", "v(burst_rst)",
                                  "v(xlane.burst_rst_fe)", "v(xlane.wclk_b)", "v(rst_b)"])
def test_missing_vector_fails(pattern, tmp_path, name):
    wave = synthetic_lane(pattern)
    del wave[name]
    with pytest.raises(lane.LaneError, match="lack " + name.replace("(", r"\(").replace(")", r"\)")):
        analyse(wave, pattern, tmp_path)


def test_signed_code_sign_and_magnitude():
    assert BENCH.signed_code(0) == 0
    assert BENCH.signed_code(5) == 5
    assert BENCH.signed_code(32 + 5) == -5
    assert BENCH.signed_code(63) == -31
    assert BENCH.signed_code(33) - BENCH.signed_code(2) == -3
    assert BENCH.signed_code(2) - BENCH.signed_code(33) == 3


def test_signed_code_out_of_range_fails():
    with pytest.raises(lane.LaneError):
        BENCH.signed_code(64)
    with pytest.raises(lane.LaneError):
        BENCH.signed_code(-1)


def test_eye_error_is_relative_to_the_transistors_in_both_orders():
    assert BENCH.eye_error_pct(96.0, 80.0) == pytest.approx(20.0)
    assert BENCH.eye_error_pct(80.0, 96.0) == pytest.approx(16.6667, rel=1e-4)
    assert BENCH.eye_error_pct(40.0, 80.0) == pytest.approx(50.0)


def test_eye_error_with_a_closed_transistor_eye_fails():
    with pytest.raises(lane.LaneError):
        BENCH.eye_error_pct(50.0, 0.0)
    with pytest.raises(lane.LaneError):
        BENCH.eye_error_pct(50.0, -3.0)
