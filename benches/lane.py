#!/usr/bin/env python3
"""Lane at one corner: model calibration, clock placement, the two bursts on transistors and on the model."""

import os
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ancor import characterise, environment, eyeplot, lane, measure, model_run  # noqa: E402
from ancor.pattern import UI, Pattern, pwl_points  # noqa: E402

# bursts start on 16-bit word boundaries of the pattern (8 mod 16)
WORD_PHASE = 8
TAIL_BITS = 24

# Demultiplexer latency rule of the clk_div schematic: with E1 the first ck_e rise
# after rst_b rises, word w holds the bits sampled from E(4w) on and is captured by
# the lclk edge made at E(4w+6). Releasing rst_b ahead of the rise that samples pad
# bit 2 puts 16-bit words on the bursts' grid, with rising lclk edges taking the
# first half of each word. rst_b must cross between 300 ps after E0 and 100 ps before E1.
SAMPLE_LAG = 6
RST_B_LEAD = 0.75e-9


def prerun(setup, pattern, code):
    """Quiet burst alone: eye-centre delay at the amplifier output and the clock buffer's delay."""
    currents = lane.prerun_currents(pattern)
    stop = lane.T0 + len(currents) * UI
    fall = lane.T0 + (lane.PRERUN_LEAD + 2) * UI
    deck = lane.transient_deck("quiet burst for the eye centre", setup,
                               pwl_points(currents, UI, 0.2e-9, lane.T0),
                               lane.T0 + 0.25 * UI, [(fall, 0)], stop + 1e-9, code, stop,
                               "prerun.txt")
    lane.run_ngspice(deck, "prerun", setup)
    wave = lane.read_run(setup.folder / "prerun.txt")
    t = wave["time"]
    difference = wave["v(xlane.lo_p)"] - wave["v(xlane.lo_n)"]
    delay = lane.sampling_phase(t, difference, [current > 0 for current in currents],
                                lane.PRERUN_LEAD, len(currents) - lane.PRERUN_TAIL)
    clock = lane.clock_delay(t, wave["v(ckp_src)"], wave["v(xlane.ck_e)"], setup.vdd, lane.T0)
    return delay, clock


def signed_code(code):
    """os_code as a signed number of LSB: os5 is the sign, os4..os0 the magnitude."""
    if not 0 <= code < 64:
        raise lane.LaneError(f"os_code {code} out of range")
    return -(code & 31) if code & 32 else code & 31


def main():
    setup = environment.from_signoff()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    pattern = Pattern(lead=24, tail=TAIL_BITS)
    t0 = lane.T0

    # model parameters from block runs at this corner
    params = setup.folder / "params.txt"
    characterise.write_params(characterise.characterise(setup), params,
                              f"model parameters at {corner} from block runs in {setup.folder}")

    # offset code from the logic's calibration on the model, beside the transistors' own search
    code, cal_fail = model_run.calibrate(params, setup.folder / "model_cal")
    if cal_fail:
        raise lane.LaneError(f"the logic's calibration on the model failed at os_code {code}")
    dc_code, steps = lane.find_os_code(setup)
    print(f"transistor offset search at {corner}: " + ", ".join(f"{c}:{s:+d}" for c, s in steps))
    print(f"os_code = {code}")
    print(f"os_code_transistor_search = {dc_code}")
    print(f"os_code_difference_lsb = {signed_code(code) - signed_code(dc_code)}")

    # eye centre
    delay, clock = prerun(setup, pattern, code)
    print(f"eye_centre_delay_ns = {delay * 1e9:.4f}")
    print(f"clock_buffer_delay_ns = {clock * 1e9:.4f}")

    # the two bursts on transistors
    rises, falls = pattern.burst_rst_times(rise_after_last_ui=2, fall_after_first_ui=2, t0=t0)
    stop = t0 + len(pattern) * UI
    first_rise = t0 + delay - clock
    deck = lane.transient_deck("loud and quiet bursts", setup, pattern.pwl(0.2e-9, t0),
                               first_rise, lane.burst_rst_edges(rises, falls),
                               t0 + delay + 2 * UI - RST_B_LEAD, code, stop, "lane.txt")
    lane.run_ngspice(deck, "lane", setup)
    figures = analyse(lane.read_run(setup.folder / "lane.txt"), pattern, delay, setup.vdd,
                      setup.folder / "eye_la_quiet.png", corner)

    # The same stimulus on the model, with the same burst_rst edges and code. The transistor
    # lane carries no noise, so the model's eye is taken with its noise at the floor.
    quiet = pattern.bursts[-1]
    bits, amplitudes, levels = model_run.pattern_inputs(pattern, rise_after_last_ui=2,
                                                        fall_after_first_ui=2)
    noiseless = setup.folder / "params_noiseless.txt"
    silenced = model_run.noiseless_params(params, noiseless)
    print(f"model eye with {', '.join(silenced)} at {model_run.NOISE_FLOOR:g}, against the "
          f"noiseless transistor eye")
    eye_model = model_run.model_eye(noiseless, setup.folder / "model_lane", bits, amplitudes,
                                    levels, code, quiet.payload.start, quiet.payload.stop,
                                    burst_first=quiet.first)
    figures["eye_model_mv"] = eye_model * 1e3
    figures["eye_error_pct"] = eye_error_pct(eye_model * 1e3, figures["eye_tran_mv"])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"eye plot: {setup.folder / 'eye_la_quiet.png'}")
    return 0


def eye_error_pct(model_mv, transistor_mv):
    """Model's eye against the transistors', in percent of the transistors'."""
    if not transistor_mv > 0:
        raise lane.LaneError(f"the transistors' eye is closed ({transistor_mv:.3g} mV)")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


ANALYSED = (["time", "v(lclk)", "v(xlane.ck_e)", "v(xlane.xafe.la_p)", "v(xlane.xafe.la_n)",
             "v(burst_rst)", "i(vdd)"]
            + [f"v(qr{i})" for i in range(8)] + [f"v(qf{i})" for i in range(8)])


def analyse(wave, pattern, delay, vdd, eye_path, corner):
    """Figures of one lane run from its waveforms."""
    missing = [name for name in ANALYSED if name not in wave]
    if missing:
        raise lane.LaneError("lane waveforms lack " + ", ".join(missing))
    t0 = lane.T0
    t = wave["time"]

    # captured words back to pad bits
    words = lane.captured_words(t, wave["v(lclk)"], [wave[f"v(qr{i})"] for i in range(8)],
                                [wave[f"v(qf{i})"] for i in range(8)], vdd)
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
    la_delay = lane.sampling_phase(t, la, [current > 0 for current in pattern.currents],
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

    # burst_rst against the pad's burst grid. The bench drives burst_rst from its own
    # PWL through a kit buffer, so these three figures check the stimulus, not the
    # design, until the logic drives burst_rst.
    rst_rises = measure.crossings(t, wave["v(burst_rst)"], vdd / 2, "rise")
    rst_falls = measure.crossings(t, wave["v(burst_rst)"], vdd / 2, "fall")
    if rst_falls.size != 2 or rst_rises.size != 1:
        raise lane.LaneError(f"burst_rst shows {rst_falls.size} falls and {rst_rises.size} rises")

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
