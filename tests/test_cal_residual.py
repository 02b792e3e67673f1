import numpy as np
import pytest

from ancor import cal_residual
from ancor.cal_residual import ResidualError
from ancor.pattern import UI

BITS = [1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0]


def wave(bits, middle, swing, lag=0.3 * UI, step=5e-12, low=None, high=None):
    """la_p - la_n for bits starting at 0: a "1" pulls it low, flat for most of each bit after lag.

    low or high, when given as (bit index, level), replace one bit's flat level."""
    t = np.arange(0, (len(bits) + 3) * UI, step)
    levels = [middle - swing / 2 if bit else middle + swing / 2 for bit in bits]
    if low:
        levels[low[0]] = low[1]
    if high:
        levels[high[0]] = high[1]
    times = [0.0]
    values = [levels[0]]
    for index, level in enumerate(levels):
        times += [index * UI + lag - 0.1 * UI, index * UI + lag + 0.1 * UI]
        values += [values[-1], level]
    times.append(t[-1])
    values.append(values[-1])
    return t, np.interp(t, times, values)


def starts(bits):
    return np.arange(len(bits)) * UI


def test_payload_eye_known_middle_and_swing():
    t, v = wave(BITS, middle=0.012, swing=0.08)
    eye, middle, swing, phase = cal_residual.payload_eye(t, v, BITS, starts(BITS))
    assert middle == pytest.approx(0.012, abs=1e-5)
    assert swing == pytest.approx(0.08, abs=1e-5)
    assert eye == pytest.approx(0.08, abs=1e-5)
    assert 0.4 * UI < phase < 1.2 * UI


def test_payload_eye_takes_the_worst_zero_and_the_worst_one():
    # a low "0" at bit 1 narrows the eye from above, a high "1" at bit 0 from below
    t, v = wave(BITS, middle=0.0, swing=0.08, low=(1, 0.02))
    eye, middle, _, _ = cal_residual.payload_eye(t, v, BITS, starts(BITS))
    assert eye == pytest.approx(0.06, abs=1e-5)
    assert middle == pytest.approx(-0.01, abs=1e-5)
    t, v = wave(BITS, middle=0.0, swing=0.08, high=(0, -0.02))
    eye, middle, _, _ = cal_residual.payload_eye(t, v, BITS, starts(BITS))
    assert eye == pytest.approx(0.06, abs=1e-5)
    assert middle == pytest.approx(0.01, abs=1e-5)


def test_payload_eye_refuses_a_one_high_or_closed_eye():
    t, v = wave(BITS, middle=0.0, swing=0.08)
    with pytest.raises(ResidualError, match="closed"):
        cal_residual.payload_eye(t, -v, BITS, starts(BITS))
    with pytest.raises(ResidualError, match="closed"):
        cal_residual.payload_eye(t, np.zeros_like(v), BITS, starts(BITS))


def test_payload_eye_refuses_garbled_input():
    t, v = wave(BITS, middle=0.0, swing=0.08)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ResidualError, match="finite"):
        cal_residual.payload_eye(t, bad, BITS, starts(BITS))
    with pytest.raises(ResidualError, match="both"):
        cal_residual.payload_eye(t, v, [1] * len(BITS), starts(BITS))
    with pytest.raises(ResidualError, match="bits for"):
        cal_residual.payload_eye(t, v, BITS[:-1], starts(BITS))
    with pytest.raises(ResidualError, match="cover"):
        cal_residual.payload_eye(t[: t.size // 2], v[: t.size // 2], BITS, starts(BITS))


@pytest.mark.parametrize("rest", [0.004, 0.020])
def test_figures_residual_is_middle_minus_rest(rest):
    bits = [cal_residual.PATTERN.bits[i] for i in range(cal_residual.QUIET.first, cal_residual.QUIET.last + 1)]
    _, start, _ = cal_residual.stimulus()
    t, v = wave(bits, middle=0.012, swing=0.075)
    figures = cal_residual.figures({"time": t + start, "v(xafe.la_p)": v + 1.3,
                                    "v(xafe.la_n)": np.full_like(v, 1.3)}, rest)
    assert figures["cal_residual_mv"] == pytest.approx((0.012 - rest) * 1e3, abs=0.01)
    assert figures["cal_residual_pct"] == pytest.approx(100 * (0.012 - rest) / 0.075, abs=0.02)
    assert figures["payload_swing_mv"] == pytest.approx(75.0, abs=0.01)


def test_figures_need_both_inputs():
    with pytest.raises(ResidualError, match="lacks"):
        cal_residual.figures({"time": np.arange(3.0), "v(xafe.la_p)": np.zeros(3)}, 0.0)


def test_rest_value_parses_one_line_and_checks_the_gain():
    log = "noise\ncal_residual rest 1.6401e-02 g_low 1.2e-05\n"
    assert cal_residual.rest_value(log, 1.8) == pytest.approx(0.016401)
    with pytest.raises(ResidualError, match="low gain"):
        cal_residual.rest_value("cal_residual rest 0.01 g_low 1.79\n", 1.8)
    with pytest.raises(ResidualError, match="2 times"):
        cal_residual.rest_value(log + log, 1.8)
    with pytest.raises(ResidualError, match="0 times"):
        cal_residual.rest_value("cal_residual rest\n", 1.8)
    with pytest.raises(ResidualError, match="printed"):
        cal_residual.rest_value("cal_residual rest nan g_low 0\n", 1.8)


def test_burst_covers_the_lane_quiet_payload():
    offsets = cal_residual.payload_offsets()
    assert len(offsets) == 64 and offsets[0] == 32
    bits = cal_residual.burst_bits()
    assert bits[:32] == [1, 0] * 16
    currents, start, stop = cal_residual.stimulus()
    assert start == pytest.approx(cal_residual.LEAD_UI * UI)
    assert currents[cal_residual.LEAD_UI] == cal_residual.CURRENT
    assert stop == pytest.approx(len(currents) * UI)
