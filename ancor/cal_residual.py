"""Calibration residual: where the threshold sits within a quiet burst, against the dark state
that power-up calibration trims.

Calibration nulls the limiting amplifier's input in the dark with the hold loop closed and
at rest. Within a burst the threshold is the midpoint of td_f and the held bottom, wherever the
hold has got to. The residual is the quiet payload's eye middle at the LA input (la_p - la_n)
minus that dark resting value, so it is what the trimmed code leaves within a burst, before
the limiting amplifier, whose own offset is the same in both states.
"""

import re
from pathlib import Path

import numpy as np

from ancor import lane, measure, offset
from ancor.pattern import UI, Pattern, pwl_points, spice_pwl
from ancor.waves import read_wrdata

AFE = offset.AFE

# the lane's quiet burst: 32-bit 1010 preamble and 64 PRBS7 bits at 40 uApp
PATTERN = Pattern(lead=8, tail=16)
QUIET = PATTERN.bursts[-1]
CURRENT = 40e-6
EDGE = 0.2e-9

# dark lead with the hold tracking ta, the gain latch's keeper let go half way
LEAD_UI = 6
KEEPER_RELEASE = 2e-9
# hold_rst falls mid "0" bit, 1.5 UI into the burst, as the level detector's own bench has it
RELEASE_UI = 1.5
TAIL_UI = 4
MAX_STEP = 10e-12

# eye centre searched over two UI after each payload bit's start, in steps of 1/20 UI
PHASE_STEPS = 40
PHASE_SPAN_UI = 2.0

PROBES = ["v(xafe.la_p)", "v(xafe.la_n)", "v(xafe.hold)", "v(xafe.g_low)"]
REST = re.compile(r"^cal_residual rest (\S+) g_low (\S+)\s*$", re.MULTILINE)


class ResidualError(RuntimeError):
    pass


def burst_bits():
    return [PATTERN.bits[index] for index in range(QUIET.first, QUIET.last + 1)]


def payload_offsets():
    """Payload bits as offsets from the burst's first bit."""
    return [index - QUIET.first for index in QUIET.payload]


def stimulus():
    """Photocurrent per UI from t = 0, the burst's start and the run's end."""
    currents = [0.0] * LEAD_UI + [CURRENT if bit else 0.0 for bit in burst_bits()] + [0.0] * TAIL_UI
    start = LEAD_UI * UI
    return currents, start, len(currents) * UI


def common(bench, title):
    return f"""* ANCOR calibration residual: {title}
{offset.afe_header(bench)}
{offset.driver("ck", "ck_e", "DC 0")}
"""


def code_zero():
    return "\n".join(f"Vos{index} os{index} 0 DC 0" for index in range(5, -1, -1))


def rest_deck(bench):
    """Dark, burst_rst low: the hold loop closed and at rest, as calibration trims it."""
    keepers = offset.latch_keepers(Path(bench.netlist).read_text(), AFE.read_text(), 1.0)
    return common(bench, "dark, hold loop closed, at rest") + f"""
Vpd pd_k 0 DC {bench.vdd}
Ipd pd_k pd_a DC 0
Cpd pd_a pd_k {lane.PD_CAPACITANCE}
Lbond pd_a pad {lane.BOND_WIRE}
{offset.driver("rst", "burst_rst", "DC 0")}
{code_zero()}
Xafe pad burst_rst ck_e os5 os4 os3 os2 os1 os0 lo_p lo_n vdd 0 afe
{keepers}
.option noopiter
.control
set num_threads=1
op
let rest = v(xafe.la_p) - v(xafe.la_n)
let g = v(xafe.g_low)
echo "cal_residual rest $&rest g_low $&g"
.endc
.end
"""


def burst_deck(bench, data_file):
    """The quiet burst alone, the hold released 1.5 UI into it, os_code 0."""
    currents, start, stop = stimulus()
    release = start + RELEASE_UI * UI
    half = lane.DRIVER_EDGE / 2
    vdd = bench.vdd
    rst = offset.pwl([(0.0, vdd), (release - half, vdd), (release + half, 0.0)])
    keepers = offset.latch_keepers(Path(bench.netlist).read_text(), AFE.read_text(), KEEPER_RELEASE)
    probes = " ".join(PROBES)
    return common(bench, "quiet burst") + f"""
Vpd pd_k 0 DC {vdd}
Ipd pd_k pd_a {spice_pwl(pwl_points(currents, UI, EDGE, 0.0))}
Cpd pd_a pd_k {lane.PD_CAPACITANCE}
Lbond pd_a pad {lane.BOND_WIRE}
{offset.driver("rst", "burst_rst", f"DC {vdd} {rst}")}
{code_zero()}
Xafe pad burst_rst ck_e os5 os4 os3 os2 os1 os0 lo_p lo_n vdd 0 afe
{keepers}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
tran 5p {stop:.6g} 0 {MAX_STEP:.6g}
wrdata {data_file} {probes}
.endc
.end
"""


def rest_value(log, vdd):
    """The dark resting la_p - la_n from the rest deck's log; the gain must be high."""
    found = REST.findall(log)
    if len(found) != 1:
        raise ResidualError(f"the rest deck printed its value {len(found)} times, not once")
    try:
        rest, g_low = (float(value) for value in found[0])
    except ValueError:
        raise ResidualError(f"the rest deck printed {found[0]!r}") from None
    if not np.isfinite(rest) or not np.isfinite(g_low):
        raise ResidualError(f"the rest deck printed {found[0]!r}")
    if g_low > vdd / 2:
        raise ResidualError("the gain latch rests at low gain in the dark")
    return rest


def payload_eye(t, difference, bits, starts, ui=UI, steps=PHASE_STEPS, span_ui=PHASE_SPAN_UI):
    """Inner eye of a signal that a "1" pulls low, at the phase after each bit's start that
    opens it most: (eye, middle, swing, phase). The middle is halfway between the worst "0"
    and the worst "1", the swing the mean "0" minus the mean "1". A closed eye raises."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(difference, dtype=float)
    starts = np.asarray(starts, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if t.size < 2 or t.size != difference.size or not np.all(np.isfinite(difference)):
        raise ResidualError("the waveform is empty, uneven or not finite")
    if bits.size != starts.size or bits.size == 0:
        raise ResidualError(f"{bits.size} bits for {starts.size} bit starts")
    if np.all(bits == bits[0]):
        raise ResidualError("the payload needs both a 0 and a 1")
    if starts[0] < t[0] or starts[-1] + span_ui * ui > t[-1]:
        raise ResidualError("the waveform does not cover the payload's eye centres")
    best = None
    for phase in np.arange(steps) * span_ui * ui / steps:
        samples = np.interp(starts + phase, t, difference)
        eye = measure.eye_height(samples, bits, one_low=True)
        if best is None or eye > best[0]:
            zeros, ones = samples[bits == 0], samples[bits == 1]
            middle = (zeros.min() + ones.max()) / 2
            best = (eye, middle, zeros.mean() - ones.mean(), phase)
    if not best[0] > 0:
        raise ResidualError(f"the payload's eye is closed at every phase ({best[0] * 1e3:.2f} mV)")
    return best


def figures(wave, rest):
    """Figures of the burst run against the dark resting value, in mV and % of the swing."""
    missing = [name for name in ("time", "v(xafe.la_p)", "v(xafe.la_n)") if name not in wave]
    if missing:
        raise ResidualError("the burst run lacks " + ", ".join(missing))
    _, start, _ = stimulus()
    offsets = payload_offsets()
    bits = [PATTERN.bits[QUIET.first + k] for k in offsets]
    starts = start + np.asarray(offsets) * UI
    eye, middle, swing, phase = payload_eye(wave["time"], wave["v(xafe.la_p)"] - wave["v(xafe.la_n)"],
                                            bits, starts)
    residual = middle - rest
    return {"cal_residual_mv": residual * 1e3, "cal_residual_pct": 100 * residual / swing,
            "payload_middle_mv": middle * 1e3, "dark_rest_mv": rest * 1e3,
            "payload_eye_mv": eye * 1e3, "payload_swing_mv": swing * 1e3,
            "eye_phase_ui": phase / UI}


def read_run(path):
    return read_wrdata(path, ["v(xafe.la_p)", "v(xafe.la_n)"])
