from pathlib import Path

import numpy as np
import pytest

from ancor import lane, ngspice, offset
from ancor.waves import WaveError

STANDIN = Path(__file__).parent / "cases" / "offset_standin.sp"
VDD = 1.8


# trim search in the control language, against a stand-in with a known offset and LSB

STANDIN_STATES = ("v(g_low)", "v(hold_rst)")


def standin_log(tmp_path, offset_v, lsb_v, g_low=0.0, hold_rst=0.0):
    text = STANDIN.read_text().replace("offset=0 lsb=2m", f"offset={offset_v!r} lsb={lsb_v!r}")
    text = text.replace("g_low 0 DC 0", f"g_low 0 DC {g_low!r}")
    text = text.replace("hold_rst 0 DC 0", f"hold_rst 0 DC {hold_rst!r}")
    assert f"offset={offset_v!r}" in text and f"g_low 0 DC {g_low!r}" in text
    deck = (text + ".control\nset num_threads=1\n" + offset.search_control(VDD, STANDIN_STATES)
            + "\n.endc\n.end\n")
    return ngspice.run(deck, "standin", tmp_path)


def standin_search(tmp_path, offset_v, lsb_v):
    log = standin_log(tmp_path, offset_v, lsb_v)
    offset.search_states(log, VDD)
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


@pytest.mark.parametrize("g_low, hold_rst, message", [(VDD, 0.0, "g_low is high"),
                                                      (0.0, VDD, "hold_rst is high")])
def test_control_search_in_the_wrong_state_fails(tmp_path, g_low, hold_rst, message):
    log = standin_log(tmp_path, 13.1e-3, 2e-3, g_low=g_low, hold_rst=hold_rst)
    with pytest.raises(offset.OffsetError, match=message):
        offset.search_states(log, VDD)


def test_control_search_code_for_13_mv():
    # 13.1 mV over 2 mV: sign bit and six LSBs, leaving 1.1 mV
    assert expected_code(13.1e-3, 2e-3)[0] == 32 + 6
    assert expected_code(-13.1e-3, 2e-3)[0] == 6


# the search's printed steps

def search_log(steps, code, states=None):
    states = states or [("4.7e-09", "1.2e-08")] * len(steps)
    lines = []
    for (c, s), state in zip(steps, states):
        lines += [f"offset state {' '.join(state)}", f"offset step {c} {s}"]
    lines.append(f"offset code {code}")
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


# states of the search's operating points

def test_low_states_pass():
    offset.search_states(search_log(GOOD_STEPS, 36), VDD)


@pytest.mark.parametrize("state, message", [
    (("1.79", "0"), "operating point 3: g_low is high"),
    (("0", "0.95"), "operating point 3: hold_rst is high"),
    (("0", "1e-3x"), "not a number"),
    (("0",), "not two levels"),
    (("nan", "0"), "not a number"),
])
def test_a_wrong_state_fails(state, message):
    states = [("0", "0")] * 3 + [state] + [("0", "0")] * 2
    with pytest.raises(offset.OffsetError, match=message):
        offset.search_states(search_log(GOOD_STEPS, 36, states), VDD)


def test_missing_states_fail():
    log = "\n".join(line for line in search_log(GOOD_STEPS, 36).splitlines() if "state" not in line)
    with pytest.raises(offset.OffsetError, match="0 states for 6 steps"):
        offset.search_states(log, VDD)


# a search that ran out of range

@pytest.mark.parametrize("sign, code", [(1, 63), (-1, 31)])
def test_search_at_the_end_of_the_range_fails(sign, code):
    steps = [(0, sign)] + [((32 if sign > 0 else 0) | magnitude, sign) for magnitude in (16, 24, 28, 30, 31)]
    assert offset.lane.offset_search(lambda trial: sign) == (code, steps)
    with pytest.raises(offset.OffsetError, match=f"os_code {code} without a change of sign"):
        offset.check_range(code, steps)


def test_search_one_short_of_the_end_passes():
    steps = [(0, 1), (48, 1), (56, 1), (60, 1), (62, 1), (63, -1)]
    offset.check_range(62, steps)


# the keeper on the gain latch

AFE_TEXT = """.subckt afe pad burst_rst ck_e vdd vss
Xlevel ta td hold_rst la_p la_n hold td_f vdd vss nbias_ld level_det
Xgain hold td_f burst_rst ck_e g_low g_low_b hold_rst vdd vss nbias_gd
+ gain_det
.ends afe
"""

GAIN_TEXT = """.subckt gain_det hold td_f burst_rst ck_e g_low g_low_b hold_rst vdd vss nbias
x8 burst_rst net42 vss vss vdd vdd net43 sky130_fd_sc_hd__nor2_1
x9 net41 net43 vss vss vdd vdd net42 sky130_fd_sc_hd__nor2_2
x10 net42 vss vss vdd vdd g_low sky130_fd_sc_hd__inv_8
x11 net43 vss vss vdd vdd
+ g_low_b sky130_fd_sc_hd__inv_4
XM1 g_low_x nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1
.ends
"""


def test_keepers_pull_the_latch_toward_g_low_low():
    lines = offset.latch_keepers(GAIN_TEXT, AFE_TEXT, 2e-9).splitlines()
    assert lines[0].startswith("Vkeep keep 0 DC 1 PWL(")
    assert lines[1] == ("Bkeep_g_low vbench xafe.xgain.net42 I = 0.01 * v(keep) * "
                        "(v(vbench) - v(xafe.xgain.net42))")
    assert lines[2] == "Bkeep_g_low_b xafe.xgain.net43 0 I = 0.01 * v(keep) * v(xafe.xgain.net43)"
    assert "1.95e-09 1 2.05e-09 0" in lines[0]


def test_keepers_through_buffers_keep_the_level():
    text = GAIN_TEXT.replace("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__buf_8")
    lines = offset.latch_keepers(text, AFE_TEXT, 2e-9).splitlines()
    assert lines[1].startswith("Bkeep_g_low xafe.xgain.net42 0 ")


@pytest.mark.parametrize("gain, afe, message", [
    (GAIN_TEXT.replace("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand2_1"), AFE_TEXT, "driven by"),
    (GAIN_TEXT.replace("x11 net43", "x12 net44 vss vss vdd vdd g_low sky130_fd_sc_hd__inv_1\nx11 net43"),
     AFE_TEXT, "g_low has 2 drivers"),
    (GAIN_TEXT.replace("gain_det", "gain_old"), AFE_TEXT, "no gain_det"),
    (GAIN_TEXT, AFE_TEXT.replace("gain_det", "gain_old"), "0 gain detectors"),
])
def test_keepers_on_an_unknown_latch_fail(gain, afe, message):
    with pytest.raises(offset.OffsetError, match=message):
        offset.latch_keepers(gain, afe, 2e-9)


# offsets from the four phases, on waves with known answers

def synthetic_run(dark_decision, untrimmed_decision, held_decision, lag=0.2e-9, dummy=4e-3, loop=0.0):
    """Waves of the bench's schedule through a linear front end and a tanh limiting amplifier.

    la_p falls 2.5 mV a microampere from 1.40 V, and la_n sits halfway between the dummy
    level (1.40 V less dummy) and the hold. The hold follows la_p while tracking; with the
    loop closed it rests loop above the dark level, and once the light arrives loop above
    the "1" level. The LA output crosses zero where la_p - la_n equals the phase's decision
    level, delayed by lag.
    """
    points, windows, edges, stop = offset.schedule()
    t = np.arange(0, stop, 5e-12)
    times, currents = zip(*points)
    current = np.interp(t, times, currents)
    la_p = 1.40 - 2.5e3 * current
    one = 1.40 - 2.5e3 * offset.HELD_CURRENT
    tracking = (t > edges["rst_rise"]) & (t < edges["rst_fall"])
    lit = (t > edges["rst_fall"]) & (current > offset.HELD_CURRENT / 2)
    hold = np.where(tracking, la_p, np.where(lit | (t > windows["one"][0]), one, 1.40) + loop)
    dummy_level = 1.40 - dummy
    la_n = (dummy_level + hold) / 2
    la = la_p - la_n
    decision = np.where(t < edges["enable_fall"], dark_decision,
                        np.where(t < edges["enable_rise"], untrimmed_decision, held_decision))
    delayed = np.interp(t - lag, t, la - decision)
    lo = 0.9 * np.tanh(40 * delayed / 0.9)
    hold_rst = (t > edges["rst_rise"] + 0.2e-9) & (t < edges["rst_fall"] + 0.2e-9)
    wave = {"time": t, "v(xafe.la_p)": la_p, "v(xafe.la_n)": la_n,
            "v(lo_p)": 0.9 + lo / 2, "v(lo_n)": 0.9 - lo / 2,
            "v(xafe.hold_rst)": np.where(hold_rst, VDD, 0.0),
            "v(xafe.g_low)": np.zeros_like(t), "v(xafe.hold)": hold}
    dark_la = (dummy - loop) / 2
    midpoint = (1.40 + one) / 2
    expected = {"dark_la": dark_la, "dark": dark_la - dark_decision,
                "untrimmed": dark_la - untrimmed_decision,
                "held": midpoint - ((dummy_level + one + loop) / 2 + held_decision),
                "held_swing": 1.40 - one, "hold_error": loop}
    return wave, windows, expected


@pytest.mark.parametrize("dark, untrimmed, held, loop", [(1.2e-3, 14.3e-3, -3.1e-3, 0.0),
                                                         (-0.8e-3, -21.7e-3, 4.4e-3, 0.0),
                                                         (1.2e-3, 14.3e-3, -3.1e-3, 9e-3),
                                                         (-0.8e-3, -21.7e-3, 4.4e-3, -12e-3)])
def test_offsets_with_known_answers(dark, untrimmed, held, loop):
    wave, windows, expected = synthetic_run(dark, untrimmed, held, loop=loop)
    found = offset.figures(wave, windows, VDD)
    assert set(found) == set(expected)
    for name in expected:
        assert found[name] == pytest.approx(expected[name], abs=0.1e-3), name


@pytest.mark.parametrize("loop", [10e-3, -10e-3])
def test_hold_loop_offset_weighs_one_half_in_the_dark(loop):
    # the decision level is read while tracking, so only the closed-loop input carries the loop
    found = offset.figures(*synthetic_run(1e-3, 3e-3, 0.0, dummy=0.0, loop=loop)[:2], VDD)
    assert found["dark_la"] == pytest.approx(-loop / 2, abs=0.1e-3)
    assert found["dark"] == pytest.approx(-loop / 2 - 1e-3, abs=0.1e-3)
    assert found["untrimmed"] == pytest.approx(-loop / 2 - 3e-3, abs=0.1e-3)
    assert found["held"] == pytest.approx(-loop / 2, abs=0.1e-3)


def test_dummy_offset_weighs_one_half_closed_and_held():
    wave, windows, _ = synthetic_run(0.0, 0.0, 0.0, dummy=4e-3)
    found = offset.figures(wave, windows, VDD)
    assert found["untrimmed"] == pytest.approx(2e-3, abs=0.1e-3)
    assert found["held"] == pytest.approx(2e-3, abs=0.1e-3)


def test_amplifier_delay_cancels():
    slow = offset.figures(*synthetic_run(1e-3, 10e-3, 2e-3, lag=0.4e-9, loop=5e-3)[:2], VDD)
    fast = offset.figures(*synthetic_run(1e-3, 10e-3, 2e-3, lag=0.0, loop=5e-3)[:2], VDD)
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
    wave, windows, _ = synthetic_run(60e-3, 5e-3, 0.0)
    with pytest.raises(offset.OffsetError, match="dark: the LA output crosses zero 0 times"):
        offset.figures(wave, windows, VDD)


def test_extra_crossing_fails():
    wave, windows, _ = synthetic_run(1e-3, 5e-3, 0.0)
    t = wave["time"]
    middle = (t > 30e-9) & (t < 30.02e-9)
    wave["v(lo_p)"] = np.where(middle, wave["v(lo_n)"] - 0.1, wave["v(lo_p)"])
    with pytest.raises(offset.OffsetError, match="untrimmed: the LA output crosses zero 3 times"):
        offset.figures(wave, windows, VDD)


@pytest.mark.parametrize("node, window, what", [("v(xafe.la_p)", "one", "\"1\" level"),
                                                ("v(xafe.la_n)", "dark_level", "hold loop closed")])
def test_unsettled_level_fails(node, window, what):
    wave, windows, _ = synthetic_run(1e-3, 5e-3, 0.0)
    t = wave["time"]
    start, stop = windows[window]
    wave[node] = wave[node] + np.where((t > start) & (t < stop), (t - start) * 3e6, 0)
    with pytest.raises(offset.OffsetError, match=f"{what}: moves"):
        offset.figures(wave, windows, VDD)


@pytest.mark.parametrize("phase, level, message", [
    ("closed", VDD, "hold loop should be closed"),
    ("tracking", 0.0, "should track ta"),
    ("released", VDD, "held bottom was measured"),
])
def test_hold_in_the_wrong_state_fails(phase, level, message):
    wave, windows, _ = synthetic_run(1e-3, 5e-3, 0.0)
    t = wave["time"]
    middle = sum(windows[phase]) / 2
    wave["v(xafe.hold_rst)"] = np.where(np.abs(t - middle) < 0.1e-9, level, wave["v(xafe.hold_rst)"])
    with pytest.raises(offset.OffsetError, match=message):
        offset.figures(wave, windows, VDD)


@pytest.mark.parametrize("start", [0.0, 20e-9, 45e-9])
def test_gain_switch_fails(start):
    wave, windows, _ = synthetic_run(1e-3, 5e-3, 0.0)
    wave["v(xafe.g_low)"] = np.where(wave["time"] > start, VDD, 0.0)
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


# the keeper on the gain detector's own latch, at a DC operating point with burst_rst low

LATCH_NEEDED = ["build/corners/tt.spice", "build/corners/stdcells.spice", "build/subckt/gain_det.spice"]
LATCH_AFE = """.subckt afe hold td_f burst_rst ck_e vdd vss nbias
Xgain hold td_f burst_rst ck_e g_low g_low_b hold_rst vdd vss nbias gain_det
.ends afe
"""


def latch_log(tmp_path, keepers):
    root = Path(__file__).resolve().parents[1]
    missing = [path for path in LATCH_NEEDED if not (root / path).is_file()]
    assert not missing, f"run 'make netlist headers' first, missing {missing}"
    includes = "\n".join(f".include {root / path}" for path in LATCH_NEEDED)
    deck = f"""* gain latch at DC with burst_rst low
{includes}
{LATCH_AFE}
Vdd vdd 0 1.8
Vbench vbench 0 1.8
Iref vdd nbias 20u
XMref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vhold hold 0 1.3
Vtdf td_f 0 1.3
Vrst burst_rst 0 0
Vck ck_e 0 0
Xafe hold td_f burst_rst ck_e vdd 0 nbias afe
{keepers}
.option noopiter
.control
set num_threads=1
op
let g_low_level = v(xafe.g_low)
let hold_rst_level = v(xafe.hold_rst)
echo "offset state $&g_low_level $&hold_rst_level"
echo "offset step 0 1"
.endc
.end
"""
    return ngspice.run(deck, "latch", tmp_path)


def test_keepers_set_the_gain_latch_low_at_dc(tmp_path):
    netlist = (Path(__file__).resolve().parents[1] / "build/subckt/gain_det.spice").read_text()
    keepers = offset.latch_keepers(netlist, LATCH_AFE, 2e-9)
    (tmp_path / "low").mkdir()
    offset.search_states(latch_log(tmp_path / "low", keepers), VDD)

    # the same pulls the other way round must set it high, so the state is the keepers'
    source, set_node, reset_node = keepers.splitlines()
    pulled_up, pulled_down = set_node.split()[2], reset_node.split()[1]
    reversed_keepers = "\n".join([
        source,
        f"Bdown {pulled_up} 0 I = 0.01 * v(keep) * v({pulled_up})",
        f"Bup vbench {pulled_down} I = 0.01 * v(keep) * (v(vbench) - v({pulled_down}))"])
    (tmp_path / "high").mkdir()
    with pytest.raises(offset.OffsetError, match="g_low is high"):
        offset.search_states(latch_log(tmp_path / "high", reversed_keepers), VDD)
