#!/usr/bin/env python3
"""Lane at one corner: model calibration, clock placement, the two bursts on transistors and on the model."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ancor import characterise, environment, eyeplot, lane, measure, model_run  # noqa: E402
from ancor.pattern import UI, Pattern, pwl_points  # noqa: E402

# bursts start on 16-bit word boundaries of the pattern (8 mod 16)
WORD_PHASE = 8

# The dark front end settles at the operating point, so the lead only places the loud
# burst on the first word whose burst_rst the logic can launch: pad bit 8 is decided at
# E4, two ck_e rises after lclk's first rise at E2.
LEAD_BITS = 8

# A word is captured six ck_e rises (12 UI) after its first decision, about 14 UI after its
# first pad bit at ss. The last payload word starts 8 UI before the tail, which leaves
# 10 UI to spare.
TAIL_BITS = 16

# Demultiplexer latency rule of the clk_div schematic: with E1 the first ck_e rise
# after rst_b rises, word w holds the bits sampled from E(4w) on and is captured by
# the lclk edge made at E(4w+6). Releasing rst_b ahead of the rise that samples pad
# bit 2 puts 16-bit words on the bursts' grid, with rising lclk edges taking the
# first half of each word. rst_b must cross between 300 ps after E0 and 100 ps before E1.
SAMPLE_LAG = 6
RST_B_LEAD = 0.75e-9

FALL_AGREEMENT_UI = 0.25


def prerun(setup, pattern, code):
    """Quiet burst alone on the front end: eye-centre delay at the amplifier output, the
    clock buffer's delay and the run's CPU seconds."""
    currents = lane.prerun_currents(pattern)
    stop = lane.T0 + len(currents) * UI
    fall = lane.T0 + (lane.PRERUN_LEAD + 2) * UI
    deck = lane.front_end_deck("quiet burst for the eye centre", setup,
                               pwl_points(currents, UI, 0.2e-9, lane.T0),
                               lane.T0 + 0.25 * UI, [(fall, 0)], code, stop, "prerun.txt")
    _, cpu = lane.timed_ngspice(deck, "prerun", setup)
    wave = lane.read_front_end(setup.folder / "prerun.txt")
    t = wave["time"]
    difference = wave["v(xlane.lo_p)"] - wave["v(xlane.lo_n)"]
    delay = lane.sampling_phase(t, difference, [current > 0 for current in currents],
                                lane.PRERUN_LEAD, len(currents) - lane.PRERUN_TAIL)
    clock = lane.clock_delay(t, wave["v(ckp_src)"], wave["v(xlane.ck_e)"], setup.vdd, lane.T0)
    return delay, clock, cpu


def signed_code(code):
    """os_code as a signed number of LSB: os5 is the sign, os4..os0 the magnitude."""
    if not 0 <= code < 64:
        raise lane.LaneError(f"os_code {code} out of range")
    return -(code & 31) if code & 32 else code & 31


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logic-end", choices=sorted(lane.LOGIC_DELAY),
                        help="the corner whose end of the logic's output delay range the run "
                             "takes, where it is not the run's own corner")
    args = parser.parse_args(argv)
    setup = environment.from_signoff()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    logic_end = args.logic_end or corner
    pattern = Pattern(lead=LEAD_BITS, tail=TAIL_BITS)
    t0 = lane.T0

    # The transistors' own offset search and the logic flop's clock-to-Q need no model
    # parameters, so they run beside the characterisation, each ngspice run a process of its
    # own. Both end before the prerun, whose CPU time is counted alone.
    with ThreadPoolExecutor(max_workers=1) as pool:
        search = pool.submit(lane.find_os_code, setup)
        flop = pool.submit(lane.clock_to_q, setup, logic_end)

        # model parameters from block runs at this corner
        params = setup.folder / "params.txt"
        characterise.write_params(characterise.characterise(setup), params,
                                  f"model parameters at {corner} from block runs in {setup.folder}")

        # offset code from the logic's calibration on the model, beside the transistors' own search
        code, cal_fail = model_run.calibrate(params, setup.folder / "model_cal")
        if cal_fail:
            raise lane.LaneError(f"the logic's calibration on the model failed at os_code {code}")
        dc_code, steps = search.result()
        flop_delay, line_delay = flop.result()
    print(f"transistor offset search at {corner}: " + ", ".join(f"{c}:{s:+d}" for c, s in steps))
    print(f"os_code = {code}")
    print(f"os_code_transistor_search = {dc_code}")
    print(f"os_code_difference_lsb = {signed_code(code) - signed_code(dc_code)}")

    # eye centre
    delay, clock, cpu_prerun = prerun(setup, pattern, code)
    print(f"eye_centre_delay_ns = {delay * 1e9:.4f}")
    print(f"clock_buffer_delay_ns = {clock * 1e9:.4f}")

    # the logic's flop and output delay
    print(f"logic_flop_clock_to_q_ns = {flop_delay * 1e9:.4f}")

    # the two bursts on transistors
    stop = t0 + len(pattern) * UI
    rst_b_release = t0 + delay + 2 * UI - RST_B_LEAD
    logic_edges = lane.logic_d_edges(lane.burst_edges(pattern), rst_b_release + RST_B_LEAD)
    deck = lane.transient_deck("loud and quiet bursts", setup, pattern.pwl(0.2e-9, t0),
                               t0 + delay - clock, logic_edges, line_delay, rst_b_release,
                               code, stop, "lane.txt")
    _, cpu_lane = lane.timed_ngspice(deck, "lane", setup)
    figures = analyse(lane.read_run(setup.folder / "lane.txt"), pattern, delay, setup.vdd,
                      setup.folder / "eye_la_quiet.png", corner, logic_end)

    # The same stimulus on the model, with burst_rst's edges at the front end on the UI
    # grid, and the same code. The transistor lane carries no noise, so the model's eye
    # is taken with its noise at the floor.
    quiet = pattern.bursts[-1]
    rise_ui, fall_ui = grid_offsets(figures["rst_fall_loud_ui"], figures["rst_rise_guard_ui"],
                                    figures["rst_fall_quiet_ui"])
    print(f"model burst_rst: falls {fall_ui} UI after a burst's first bit, rises {rise_ui} UI "
          f"after its last")
    bits, amplitudes, levels = model_run.pattern_inputs(pattern, rise_after_last_ui=rise_ui,
                                                        fall_after_first_ui=fall_ui)
    noiseless = setup.folder / "params_noiseless.txt"
    silenced = model_run.noiseless_params(params, noiseless)
    print(f"model eye with {', '.join(silenced)} at {model_run.NOISE_FLOOR:g}, against the "
          f"noiseless transistor eye")
    eye_model = model_run.model_eye(noiseless, setup.folder / "model_lane", bits, amplitudes,
                                    levels, code, quiet.payload.start, quiet.payload.stop,
                                    burst_first=quiet.first)
    figures["eye_model_mv"] = eye_model * 1e3
    figures["eye_error_pct"] = eye_error_pct(eye_model * 1e3, figures["eye_tran_mv"])

    # CPU cost of the two transistor runs
    figures["cpu_s_prerun"] = cpu_prerun
    figures["cpu_s_lane"] = cpu_lane
    figures["cpu_s_per_bit"] = lane.cpu_per_bit(cpu_lane, stop / UI)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"eye plot: {setup.folder / 'eye_la_quiet.png'}")
    return 0


def grid_offsets(fall_loud_ui, rise_guard_ui, fall_quiet_ui):
    """burst_rst's rise and fall, in whole UI after a burst's last and first bits.

    The model takes one fall offset for both bursts, so the two falls must agree.
    """
    if abs(fall_loud_ui - fall_quiet_ui) > FALL_AGREEMENT_UI:
        raise lane.LaneError(f"burst_rst falls {fall_loud_ui:.2f} UI into the loud burst and "
                             f"{fall_quiet_ui:.2f} UI into the quiet one")
    return nearest_ui(rise_guard_ui), nearest_ui((fall_loud_ui + fall_quiet_ui) / 2)


def nearest_ui(offset_ui):
    return int(np.floor(offset_ui + 0.5))


def eye_error_pct(model_mv, transistor_mv):
    """Model's eye against the transistors', in percent of the transistors'."""
    if not transistor_mv > 0:
        raise lane.LaneError(f"the transistors' eye is closed ({transistor_mv:.3g} mV)")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


ANALYSED = (["time", "v(lclk)", "v(xlane.ck_e)", "v(xlane.xafe.la_p)", "v(xlane.xafe.la_n)",
             "v(burst_rst)", "v(xlane.burst_rst_fe)", "v(xlane.wclk_b)", "v(rst_b)", "i(vdd)"]
            + [f"v(d{i})" for i in range(8)])


def analyse(wave, pattern, delay, vdd, eye_path, corner, logic_end=None):
    """Figures of one lane run from its waveforms; logic_end names the corner whose end of
    the logic's delay range the run took, the run's own corner unless given."""
    logic_end = logic_end or corner
    missing = [name for name in ANALYSED if name not in wave]
    if missing:
        raise lane.LaneError("lane waveforms lack " + ", ".join(missing))
    t0 = lane.T0
    t = wave["time"]

    # captured words back to pad bits
    d = [wave[f"v(d{i})"] for i in range(8)]
    words = lane.captured_words(t, wave["v(lclk)"], d, vdd)
    ck_rises = measure.crossings(t, wave["v(xlane.ck_e)"], vdd / 2, "rise")
    starts = lane.word_starts(words, ck_rises, SAMPLE_LAG, t0, delay)
    mapped = lane.map_captures(words, ck_rises, SAMPLE_LAG, t0, delay)
    missing = [index for index in pattern.payload if index not in mapped]
    if missing:
        raise lane.LaneError(f"{len(missing)} payload bits were never captured "
                             f"(first at pad bit {missing[0]})")

    # word alignment from the preamble: its second word must decode at this latency
    preamble_errors = 0
    for burst in pattern.bursts:
        second_word = range(burst.first + 16, burst.first + 32)
        preamble_errors += sum(mapped.get(index, -1) != pattern.bits[index] for index in second_word)
    if preamble_errors > 16:
        raise lane.LaneError(f"word alignment lost: {preamble_errors} of 32 preamble bits differ")
    word_offsets = {(first - WORD_PHASE) % 16 for _, kind, first, _ in starts if kind == "rise"}

    compared = sorted(set(pattern.payload) & set(mapped))
    received = [mapped[index] for index in compared]
    errors = measure.count_errors([pattern.bits[index] for index in compared], received)

    # eye at the limiting-amplifier input, quiet burst
    quiet = pattern.bursts[-1]
    la = wave["v(xlane.xafe.la_p)"] - wave["v(xlane.xafe.la_n)"]
    la_delay = lane.sampling_phase_about_middle(t, la, [current > 0 for current in pattern.currents],
                                                quiet.first, quiet.payload.stop)
    payload = list(quiet.payload)
    samples = measure.sample(t, la, [t0 + index * UI + la_delay for index in payload])
    eye = measure.eye_height(samples, [pattern.bits[index] for index in payload], one_low=True)
    window = (t < t0 + (payload[-1] + 1) * UI + la_delay)
    eyeplot.eye_png(t[window], la[window] * 1e3, t0 + payload[0] * UI + la_delay - UI, UI,
                    eye_path, f"LA input, quiet burst payload, {corner}", unit="mV")

    # supply energy over both bursts
    loud = pattern.bursts[0]
    energy = measure.energy_per_bit_pj(t, wave["i(vdd)"], vdd, t0 + loud.first * UI,
                                       t0 + (quiet.last + 1) * UI, UI)

    # the logic's burst_rst from lclk
    lclk_rises = measure.crossings(t, wave["v(lclk)"], vdd / 2, "rise")
    port = np.concatenate([measure.crossings(t, wave["v(burst_rst)"], vdd / 2, edge)
                           for edge in ("rise", "fall")])
    if port.size != 3:
        raise lane.LaneError(f"the logic's burst_rst makes {port.size} edges, not 3")
    logic_delay = lane.bound_side(lane.launch_delays(lclk_rises, np.sort(port)), logic_end)
    if abs(logic_delay - lane.logic_delay(logic_end)) > lane.LOGIC_DELAY_TOLERANCE:
        raise lane.LaneError(f"the logic's burst_rst trails lclk by {logic_delay * 1e9:.3f} ns, "
                             f"not {lane.logic_delay(logic_end) * 1e9:.3f} ns")

    # d at the logic's input flops, from rst_b's release on
    rst_b_rises = measure.crossings(t, wave["v(rst_b)"], vdd / 2, "rise")
    if rst_b_rises.size != 1:
        raise lane.LaneError(f"rst_b rises {rst_b_rises.size} times, not once")
    d_setup, d_hold = lane.d_timing(t, wave["v(lclk)"], d, vdd, rst_b_rises[0])

    # the retimer
    retimer_clock = wave["v(xlane.wclk_b)"]
    retimer_setup, retimer_hold = lane.retimer_timing(t, wave["v(burst_rst)"], retimer_clock, vdd)

    # retimed burst_rst at the front end against the pad's burst grid
    front_end = wave["v(xlane.burst_rst_fe)"]
    if not front_end[0] > vdd / 2:
        raise lane.LaneError("the front end's burst_rst starts low")
    rst_rises = measure.crossings(t, front_end, vdd / 2, "rise")
    rst_falls = measure.crossings(t, front_end, vdd / 2, "fall")
    if rst_falls.size != 2 or rst_rises.size != 1:
        raise lane.LaneError(f"burst_rst at the front end shows {rst_falls.size} falls and "
                             f"{rst_rises.size} rises")
    taken = lane.taking_edge(np.min(port), measure.crossings(t, retimer_clock, vdd / 2, "rise"))
    if not taken[0] < rst_falls[0] < taken[1]:
        raise lane.LaneError(f"the front end's burst_rst falls at {rst_falls[0]:.4g} s, not "
                             f"after the retimer edge at {taken[0]:.4g} s that takes the logic's "
                             f"first fall")

    # pad to lclk: the edge that captures a burst's first bit
    capture = {}
    for time, _, first, _ in starts:
        capture.setdefault(first, time)
    if loud.first not in capture:
        raise lane.LaneError("no lclk edge captured the loud burst's first bit as d[0]")
    latency = capture[loud.first] - (t0 + loud.first * UI)

    return {
        "preamble_errors": preamble_errors,
        "word_offset_ui": max(word_offsets) if len(word_offsets) == 1 else -1,
        "eye_tran_mv": eye * 1e3,
        "latency_ns": latency * 1e9,
        "logic_burst_rst_delay_ns": logic_delay * 1e9,
        "d_setup_ns": d_setup * 1e9,
        "d_hold_ns": d_hold * 1e9,
        "retimer_setup_ns": retimer_setup * 1e9,
        "retimer_hold_ns": retimer_hold * 1e9,
        "rst_fall_loud_ui": measure.edge_offset_ui(rst_falls[0], t0 + loud.first * UI, UI),
        "rst_rise_guard_ui": measure.edge_offset_ui(rst_rises[0], t0 + (loud.last + 1) * UI, UI),
        "rst_fall_quiet_ui": measure.edge_offset_ui(rst_falls[1], t0 + quiet.first * UI, UI),
        "energy_pj": energy,
        "payload_bits": len(compared),
        "payload_errors": errors,
    }


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lane.LaneError, measure.MeasureError, characterise.CharacterisationError,
            model_run.ModelError, ValueError, KeyError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
