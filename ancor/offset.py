"""Offset bench: the trim search as DC operating points, and the offset at the limiting-amplifier input."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ancor import lane
from ancor.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# One transient after the search, in three phases. A bench current at the pad moves the
# LA input through the decision on a rising and on a falling ramp, and the input is read
# where the LA output crosses zero on each, which with the two slopes removes the LA's delay.
# dark: found code, hold tracking ta, +-5 uA (about +-7 mV at the LA input)
# untrimmed: os_code 0 through the enable, +-40 uA, the offset DAC's range
# held: found code, 40 uA held after burst_rst falls, ramps to the dark level and back
HELD_CURRENT = 40e-6
DARK_SPAN = 5e-6
UNTRIMMED_SPAN = 40e-6
MAX_STEP = 100e-12
SETTLED = 1e-3
NS = 1e-9


def schedule():
    """Photocurrent points, enable and burst_rst edges, and the windows of each phase."""
    dark, wide, held = DARK_SPAN, UNTRIMMED_SPAN, HELD_CURRENT
    times = [0, 1, 1.3, 2, 4, 4.7, 6.7, 7,
             7.8, 8.5, 13.5, 14.2, 19.2, 19.9,
             20.4, 26.5, 31.5, 33.5, 38.5, 39]
    currents = [0, 0, -dark, -dark, dark, dark, -dark, 0,
                -wide, -wide, wide, wide, -wide, 0,
                held, held, 0, 0, held, held]
    points = [(time * NS, current) for time, current in zip(times, currents)]
    windows = {name: (start * NS, stop * NS) for name, (start, stop) in {
        "dark_level": (0.5, 1),
        "dark_rise": (2, 4), "dark_fall": (4.7, 6.7),
        "untrimmed_rise": (8.5, 13.5), "untrimmed_fall": (14.2, 19.2),
        "one": (25.5, 26.5), "zero": (32.5, 33.5),
        "held_fall": (26.5, 31.5), "held_rise": (33.5, 38.5),
    }.items()}
    edges = {"enable_fall": 7.1 * NS, "enable_rise": 20 * NS, "rst_fall": 22.5 * NS}
    return points, windows, edges, points[-1][0]


SEARCH_BITS = [16, 8, 4, 2, 1]

PROBES = ["v(lo_p)", "v(lo_n)", "v(xafe.la_p)", "v(xafe.la_n)", "v(xafe.hold_rst)",
          "v(xafe.g_low)", "v(xafe.hold)", "v(xafe.td_f)"]


class OffsetError(RuntimeError):
    pass


# trim search in ngspice's control language

def search_control(vdd):
    """Control lines of the six-step search on the sign of v(lo_p) - v(lo_n).

    The drivers Vos5 .. Vos0 must start at 0 V. Each step prints 'offset step CODE SIGN'
    and the search leaves the code in the variable 'code', with its drivers set.
    """
    lines = [
        "* sign step at os_code 0",
        "op",
        "let lo = v(lo_p) - v(lo_n)",
        "echo \"offset lo $&lo\"",
        "set untrimmed = -1",
        "if lo > 0",
        "  set untrimmed = 1",
        "end",
        "echo \"offset step 0 $untrimmed\"",
        "set sign_bit = 0",
        "if $untrimmed > 0",
        "  set sign_bit = 32",
        f"  alter vos5 dc = {vdd}",
        "end",
        "",
        "* magnitude bits, MSB first",
        "set magnitude = 0",
        "foreach bit " + " ".join(str(bit) for bit in SEARCH_BITS),
        "  let trial = $magnitude + $bit",
        "  set trial = \"$&trial\"",
    ]
    for index in range(4, -1, -1):
        lines += [
            f"  let level = floor($trial / {1 << index}) % 2 * {vdd}",
            f"  alter vos{index} dc = $&level",
        ]
    lines += [
        "  op",
        "  let lo = v(lo_p) - v(lo_n)",
        "  let step = $sign_bit + $trial",
        "  set sign = -1",
        "  if lo > 0",
        "    set sign = 1",
        "  end",
        "  echo \"offset lo $&lo\"",
        "  echo \"offset step $&step $sign\"",
        "  if $sign = $untrimmed",
        "    set magnitude = $trial",
        "  end",
        "end",
        "",
        "* found code on the drivers",
        "let code = $sign_bit + $magnitude",
        "set code = \"$&code\"",
    ]
    for index in range(4, -1, -1):
        lines += [
            f"let level = floor($magnitude / {1 << index}) % 2 * {vdd}",
            f"alter vos{index} dc = $&level",
        ]
    lines.append("echo \"offset code $code\"")
    return "\n".join(lines)


STEP = re.compile(r"^offset step (\S+) (\S+)\s*$", re.MULTILINE)
CODE = re.compile(r"^offset code (\S+)\s*$", re.MULTILINE)


def _integer(text, what):
    try:
        value = float(text)
    except ValueError:
        raise OffsetError(f"{what} {text!r} is not a number") from None
    if value != int(value):
        raise OffsetError(f"{what} {text!r} is not a whole number")
    return int(value)


def search_steps(log):
    """The code found and the (code, sign) steps that the control search printed.

    The steps are replayed through lane.offset_search, the logic's order of trials,
    so a search that stepped otherwise, or printed too few steps, fails.
    """
    steps = [(_integer(code, "step code"), _integer(sign, "step sign")) for code, sign in STEP.findall(log)]
    found = CODE.findall(log)
    if len(steps) != 1 + len(SEARCH_BITS):
        raise OffsetError(f"the search printed {len(steps)} steps, not {1 + len(SEARCH_BITS)}")
    if len(found) != 1:
        raise OffsetError(f"the search printed {len(found)} codes, not one")
    code = _integer(found[0], "code")
    if any(sign not in (-1, 1) for _, sign in steps):
        raise OffsetError(f"a step's sign is not +1 or -1: {steps}")

    signs = dict(steps)
    if len(signs) != len(steps):
        raise OffsetError(f"the search tried a code twice: {steps}")

    def decide(trial):
        if trial not in signs:
            raise OffsetError(f"the search never tried code {trial}: {steps}")
        return signs[trial]

    expected, replayed = lane.offset_search(decide)
    if replayed != steps or expected != code:
        raise OffsetError(f"the search stepped {steps} to code {code}; "
                          f"the calibration's order gives {replayed} and code {expected}")
    return code, steps


# bench deck

@dataclass
class Bench:
    header: Path
    netlist: Path
    stdcells: Path
    folder: Path
    vdd: float


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def logic_edge(start_level, time, vdd):
    """PWL of one logic edge, DC at the starting level for the operating points."""
    level, new = start_level * vdd, (1 - start_level) * vdd
    half = lane.DRIVER_EDGE / 2
    return f"DC {level} " + pwl([(0.0, level), (time - half, level), (time + half, new)])


def driver(name, node, source):
    return (f"V{name} {name}_src 0 {source}\n"
            f"X{name} {name}_src 0 0 vbench vbench {node} sky130_fd_sc_hd__buf_2")


def code_drivers(vdd, edges):
    """os_code from the search's sources, gated by an enable that drops it to 0 for a phase."""
    half = lane.DRIVER_EDGE / 2
    enable = pwl([(0.0, vdd), (edges["enable_fall"] - half, vdd), (edges["enable_fall"] + half, 0.0),
                  (edges["enable_rise"] - half, 0.0), (edges["enable_rise"] + half, vdd)])
    lines = [f"Ven enable 0 DC {vdd} {enable}"]
    for index in range(5, -1, -1):
        lines += [f"Vos{index} os{index}_src 0 DC 0",
                  f"Xos{index} os{index}_src enable 0 0 vbench vbench os{index} sky130_fd_sc_hd__and2_2"]
    return "\n".join(lines)


def deck(bench):
    vdd = bench.vdd
    points, _, edges, stop = schedule()
    probes = " ".join(PROBES)
    return f"""* ANCOR offset: trim search, then the offset at the limiting-amplifier input
.include {bench.header}
.include {bench.stdcells}
.include {bench.netlist}
.include {ROOT / "spice" / "afe.spice"}
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* photodiode and bond wire, with the bench current of the ramps
Vpd pd_k 0 DC {vdd}
Ipd pd_k pd_a DC 0 {pwl(points)}
Cpd pd_a pd_k {lane.PD_CAPACITANCE}
Lbond pd_a pad {lane.BOND_WIRE}

* logic drivers: burst_rst high keeps the hold tracking ta, ck_e idle
{driver("rst", "burst_rst", logic_edge(1, edges["rst_fall"], vdd))}
{driver("ck", "ck_e", "DC 0")}
{code_drivers(vdd, edges)}

Xafe pad burst_rst ck_e os5 os4 os3 os2 os1 os0 lo_p lo_n vdd 0 afe

* every operating point here needs gmin stepping, so skip the first plain Newton attempt
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}

{search_control(vdd)}

* the three phases at the found code
tran 5p {stop:.6g} 0 {MAX_STEP:.6g}
wrdata offset.txt {probes}
rusage everything
.endc
.end
"""


# figures

def window_mean(t, v, window, what, settled=SETTLED):
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 3:
        raise OffsetError(f"{what}: fewer than three points in its window")
    values = v[inside]
    if np.ptp(values) > settled:
        raise OffsetError(f"{what}: moves {np.ptp(values) * 1e3:.3g} mV inside its window, "
                          f"more than {settled * 1e3:.3g} mV")
    return float(values.mean())


def crossings(t, v):
    """Times where v changes sign, by linear interpolation."""
    signs = np.where(v >= 0, 1, -1)
    index = np.flatnonzero(np.diff(signs))
    return t[index] + (t[index + 1] - t[index]) * v[index] / (v[index] - v[index + 1])


def decision_level(t, la, lo, rising, falling, what):
    """LA input where its output crosses zero, from one rising and one falling ramp.

    Each window must hold exactly one crossing of the LA output. The LA output lags
    its input by a delay, so the input read at a crossing is off by slope times delay.
    The two crossings give both unknowns, so unequal slopes do not bias the level.
    """
    levels, slopes = [], []
    rate = np.gradient(la, t)
    for window in (rising, falling):
        inside = (t >= window[0]) & (t <= window[1])
        if np.count_nonzero(inside) < 3:
            raise OffsetError(f"{what}: fewer than three points in a ramp's window")
        times = crossings(t[inside], lo[inside])
        if times.size != 1:
            raise OffsetError(f"{what}: the LA output crosses zero {times.size} times on one ramp, not once")
        levels.append(float(np.interp(times[0], t, la)))
        slopes.append(float(np.interp(times[0], t, rate)))
    if not slopes[0] * slopes[1] < 0:
        raise OffsetError(f"{what}: the LA input does not move both ways at the two crossings")
    return (levels[0] * slopes[1] - levels[1] * slopes[0]) / (slopes[1] - slopes[0])


def figures(wave, windows, vdd):
    """Untrimmed, dark and held offsets at the LA input, in volts, and the held swing.

    An offset is the LA input at the reference point less the LA input that brings the
    output to zero, so a positive offset reads as a "0". The reference is the input at
    zero bench current in the dark, and the midpoint of the "0" and "1" levels when held.
    """
    t = wave["time"]
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise OffsetError("time must increase")
    check_states(wave, vdd, windows)
    la = wave["v(xafe.la_p)"] - wave["v(xafe.la_n)"]
    lo = wave["v(lo_p)"] - wave["v(lo_n)"]

    result = {}
    level = window_mean(t, la, windows["dark_level"], "the dark LA input")
    for name in ("dark", "untrimmed"):
        result[name] = level - decision_level(t, la, lo, windows[f"{name}_rise"], windows[f"{name}_fall"], name)

    la_p = wave["v(xafe.la_p)"]
    one = window_mean(t, la_p, windows["one"], "the \"1\" level")
    zero = window_mean(t, la_p, windows["zero"], "the \"0\" level")
    if zero <= one:
        raise OffsetError(f"the dark level {zero:.4g} V is not above the \"1\" level {one:.4g} V")
    result["held"] = (one + zero) / 2 - decision_level(t, la_p, lo, windows["held_rise"],
                                                         windows["held_fall"], "held")
    result["held_swing"] = zero - one
    result["hold_error"] = window_mean(t, wave["v(xafe.hold)"], windows["one"], "the hold", settled=np.inf) - one
    return result


def trimmed(dark, held):
    """The trimmed figure: the larger magnitude of the dark and the held offset."""
    values = [dark, held]
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
        raise OffsetError(f"a trimmed offset is not a number: dark {dark!r}, held {held!r}")
    return max(abs(dark), abs(held))


def check_states(wave, vdd, windows):
    """hold_rst high while tracking and low while held, g_low low throughout."""
    t = wave["time"]
    tracking = t <= windows["untrimmed_fall"][1]
    held = (t >= windows["one"][0]) & (t <= windows["held_rise"][1])
    if not np.any(tracking) or not np.any(held):
        raise OffsetError("the run does not cover the tracking and held phases")
    if np.any(wave["v(xafe.hold_rst)"][tracking] < vdd / 2):
        raise OffsetError("hold_rst fell while the hold should track ta")
    if np.any(wave["v(xafe.hold_rst)"][held] > vdd / 2):
        raise OffsetError("hold_rst was high while the held bottom was measured")
    if np.any(wave["v(xafe.g_low)"] > vdd / 2):
        raise OffsetError("g_low rose: the gain left high")


def read_run(path):
    return read_wrdata(path, PROBES)
