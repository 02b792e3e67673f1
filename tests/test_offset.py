from pathlib import Path

import numpy as np
import pytest

from ancor import lane, ngspice, offset
from ancor.waves import WaveError

STANDIN = Path(__file__).parent / "cases" / "offset_standin.sp"
VDD = 1.8


# trim search in the control language, against a stand-in with a known offset and LSB

def standin_search(tmp_path, offset_v, lsb_v):
    text = STANDIN.read_text().replace("offset=0 lsb=2m", f"offset={offset_v!r} lsb={lsb_v!r}")
    assert f"offset={offset_v!r}" in text
    deck = (text + ".control\nset num_threads=1\n" + offset.search_control(VDD)
            + "\n.endc\n.end\n")
    log = ngspice.run(deck, "standin", tmp_path)
    return offset.search_steps(log)


def expected_code(offset_v, lsb_v):
    def decide(code):
        sign = -1 if code & 32 else 1
        return 1 if offset_v + sign * (code & 31) * lsb_v > 0 else -1
    return lane.offset_search(decide)


@pytest.mark.parametrize("offset_v, lsb_v", [(13.1e-3, 2e-3), (-13.1e-3, 2e-3), (0.7e-3, 2e-3),
                                             (-40.3e-3, 1.5e-3), (61.5e-3, 2e-3)])
def test_control_search_finds_the_code(tmp_path, offset_v, lsb_v):
    code, steps = standin_search(tmp_path, offset_v, lsb_v)
    assert (code, steps) == expected_code(offset_v, lsb_v)
    assert (code >= 32) == (offset_v > 0)
    residual = offset_v + (-1 if code & 32 else 1) * (code & 31) * lsb_v
    if abs(offset_v) < 31 * lsb_v:
        assert 0 <= residual * np.sign(offset_v) < lsb_v


def test_control_search_code_for_13_mv():
    # 13.1 mV over 2 mV: sign bit and six LSBs, leaving 1.1 mV
    assert expected_code(13.1e-3, 2e-3)[0] == 32 + 6
    assert expected_code(-13.1e-3, 2e-3)[0] == 6


# the search's printed steps

def search_log(steps, code):
    lines = [f"offset step {c} {s}" for c, s in steps] + [f"offset code {code}"]
    return "Circuit: * deck\n" + "\n".join(lines) + "\n"


GOOD_STEPS = [(0, 1), (48, -1), (40, -1), (36, 1), (38, -1), (37, -1)]


def test_steps_are_read():
    assert offset.search_steps(search_log(GOOD_STEPS, 36)) == (36, GOOD_STEPS)


@pytest.mark.parametrize("steps, code, message", [
    (GOOD_STEPS[:-1], 36, "5 steps"),
    (GOOD_STEPS, 37, "calibration's order"),
    ([(0, -1)] + GOOD_STEPS[1:], 36, "never tried code 16"),
    ([(0, 1), (48, -1), (40, 0), (36, 1), (38, -1), (37, -1)], 36, "not \\+1 or -1"),
])
def test_wrong_steps_fail(steps, code, message):
    with pytest.raises(offset.OffsetError, match=message):
        offset.search_steps(search_log(steps, code))


def test_garbled_code_fails():
    log = search_log(GOOD_STEPS, 36).replace("offset code 36", "offset code 3x6")
    with pytest.raises(offset.OffsetError, match="not a number"):
        offset.search_steps(log)


def test_missing_code_fails():
    log = search_log(GOOD_STEPS, 36).replace("offset code 36\n", "")
    with pytest.raises(offset.OffsetError, match="0 codes"):
        offset.search_steps(log)


# offsets from the three phases, on waves with known answers

def synthetic_run(dark_decision, untrimmed_decision, held_decision, lag=0.2e-9, dummy=4e-3):
    """Waves of the bench's schedule through a linear front end and a tanh limiting amplifier.

    la_p falls 2.5 mV a microampere from 1.40 V. While tracking, la_n sits halfway between
    the dummy level (1.40 V less dummy) and la_p; once held, halfway to the held "1" level.
    The LA output crosses zero where la_p - la_n equals the phase's decision level, delayed by lag.
    """
    points, windows, edges, stop = offset.schedule()
    t = np.arange(0, stop, 5e-12)
    times, currents = zip(*points)
    current = np.interp(t, times, currents)
    la_p = 1.40 - 2.5e3 * current
    one = 1.40 - 2.5e3 * offset.HELD_CURRENT
    held = t > edges["rst_fall"]
    dummy_level = 1.40 - dummy
    la_n = np.where(held, (dummy_level + one) / 2, (dummy_level + la_p) / 2)
    la = la_p - la_n
    decision = np.where(t < edges["enable_fall"], dark_decision,
                        np.where(t < edges["enable_rise"], untrimmed_decision, held_decision))
    delayed = np.interp(t - lag, t, la - decision)
    lo = 0.9 * np.tanh(40 * delayed / 0.9)
    wave = {"time": t, "v(xafe.la_p)": la_p, "v(xafe.la_n)": la_n,
            "v(lo_p)": 0.9 + lo / 2, "v(lo_n)": 0.9 - lo / 2,
            "v(xafe.hold_rst)": np.where(t < edges["rst_fall"] + 0.2e-9, VDD, 0.0),
            "v(xafe.g_low)": np.zeros_like(t), "v(xafe.hold)": np.where(held, one - 2e-3, la_p)}
    reference = dummy / 2
    midpoint = (1.40 + one) / 2
    expected = {"dark": reference - dark_decision, "untrimmed": reference - untrimmed_decision,
                "held": midpoint - ((dummy_level + one) / 2 + held_decision),
                "held_swing": 1.40 - one, "hold_error": -2e-3}
    return wave, windows, expected


@pytest.mark.parametrize("dark, untrimmed, held", [(1.2e-3, 14.3e-3, -3.1e-3), (-0.8e-3, -21.7e-3, 4.4e-3)])
def test_offsets_with_known_answers(dark, untrimmed, held):
    wave, windows, expected = synthetic_run(dark, untrimmed, held)
    found = offset.figures(wave, windows, VDD)
    for name in expected:
        assert found[name] == pytest.approx(expected[name], abs=0.1e-3), name


def test_dummy_offset_weighs_one_half_tracking_and_held():
    wave, windows, _ = synthetic_run(0.0, 0.0, 0.0, dummy=4e-3)
    found = offset.figures(wave, windows, VDD)
    assert found["untrimmed"] == pytest.approx(2e-3, abs=0.1e-3)
    assert found["held"] == pytest.approx(2e-3, abs=0.1e-3)


def test_amplifier_delay_cancels():
    slow = offset.figures(*synthetic_run(1e-3, 10e-3, 2e-3, lag=0.4e-9)[:2], VDD)
    fast = offset.figures(*synthetic_run(1e-3, 10e-3, 2e-3, lag=0.0)[:2], VDD)
    for name in ("dark", "untrimmed", "held"):
        assert slow[name] == pytest.approx(fast[name], abs=0.1e-3)


def test_unequal_slopes_do_not_bias_the_decision():
    # rising at 20 mV/ns, falling at 5 mV/ns, output 0.3 ns late, decision at 2 mV
    t = np.arange(0, 20e-9, 5e-12)
    la = np.where(t < 10e-9, -0.1 + 20e6 * t, 0.03 - 5e6 * (t - 10e-9))
    lo = np.interp(t - 0.3e-9, t, la) - 2e-3
    level = offset.decision_level(t, la, lo, (0, 10e-9), (10e-9, 20e-9), "test")
    assert level == pytest.approx(2e-3, abs=0.02e-3)


def test_crossings_on_one_direction_fail():
    t = np.arange(0, 20e-9, 5e-12)
    la = np.where(t < 10e-9, -0.1 + 20e6 * t, -0.1 + 20e6 * (t - 10e-9))
    with pytest.raises(offset.OffsetError, match="both ways"):
        offset.decision_level(t, la, la - 2e-3, (0, 9.9e-9), (10.5e-9, 20e-9), "test")


def test_decision_beyond_a_ramp_fails():
    wave, windows, _ = synthetic_run(12e-3, 5e-3, 0.0)
    with pytest.raises(offset.OffsetError, match="dark: the LA output crosses zero 0 times"):
        offset.figures(wave, windows, VDD)


def test_extra_crossing_fails():
    wave, windows, _ = synthetic_run(1e-3, 5e-3, 0.0)
    t = wave["time"]
    middle = (t > 9e-9) & (t < 9.02e-9)
    wave["v(lo_p)"] = np.where(middle, wave["v(lo_n)"] - 0.1, wave["v(lo_p)"])
    with pytest.raises(offset.OffsetError, match="untrimmed: the LA output crosses zero 3 times"):
        offset.figures(wave, windows, VDD)


def test_unsettled_level_fails():
    wave, windows, _ = synthetic_run(1e-3, 5e-3, 0.0)
    t = wave["time"]
    wave["v(xafe.la_p)"] = wave["v(xafe.la_p)"] + np.where((t > 25.5e-9) & (t < 26.5e-9), (t - 25.5e-9) * 3e6, 0)
    with pytest.raises(offset.OffsetError, match="\"1\" level: moves"):
        offset.figures(wave, windows, VDD)


def test_hold_not_held_fails():
    wave, windows, _ = synthetic_run(1e-3, 5e-3, 0.0)
    wave["v(xafe.hold_rst)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(offset.OffsetError, match="hold_rst was high"):
        offset.figures(wave, windows, VDD)


def test_gain_switch_fails():
    wave, windows, _ = synthetic_run(1e-3, 5e-3, 0.0)
    wave["v(xafe.g_low)"] = np.where(wave["time"] > 20e-9, VDD, 0.0)
    with pytest.raises(offset.OffsetError, match="g_low"):
        offset.figures(wave, windows, VDD)


# the trimmed figure

@pytest.mark.parametrize("dark, held, worst", [(1e-3, -4e-3, 4e-3), (-4e-3, 1e-3, 4e-3),
                                               (3e-3, 2e-3, 3e-3), (2e-3, 3e-3, 3e-3)])
def test_trimmed_is_the_worse_magnitude(dark, held, worst):
    assert offset.trimmed(dark, held) == pytest.approx(worst)


@pytest.mark.parametrize("dark, held", [(float("nan"), 1e-3), (1e-3, None)])
def test_trimmed_without_a_value_fails(dark, held):
    with pytest.raises(offset.OffsetError):
        offset.trimmed(dark, held)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(WaveError):
        offset.read_run(tmp_path / "offset.txt")
