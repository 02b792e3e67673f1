"""Offset bench: the trim search as DC operating points, and the offset at the limiting-amplifier input."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ancor import lane
from ancor.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
AFE = ROOT / "spice" / "afe.spice"

# One transient after the search, in four phases. A bench current at the pad moves the
# LA input through the decision on a rising and on a falling ramp, and the input is read
# where the LA output crosses zero on each, which with the two slopes removes the LA's delay.
# The decision level of the LA and DAC does not depend on the hold, so it is read while the
# hold tracks ta, where the LA input is linear in the current. A ramp of light with the hold
# loop closed would drag the hold down, so the closed loop is only read in the dark.
# closed: found code, burst_rst low, hold loop closed and settled in the dark, no current
# dark: found code, hold tracking ta, +-40 uA, wide enough for the hold loop's own offset
# untrimmed: os_code 0 through the enable, +-40 uA, the offset DAC's range
# held: found code, burst_rst falls in the dark, 40 uA arrives, ramps to the dark level and back
HELD_CURRENT = 40e-6
SPAN = 40e-6
MAX_STEP = 100e-12
SETTLED = 1e-3
NS = 1e-9


def schedule():
    """Photocurrent points, logic edges, and the windows of each phase."""
    wide, held = SPAN, HELD_CURRENT
    times = [0, 4, 4.7, 5.5, 15.5, 16.2, 26.2, 26.9,
             27.8, 28.5, 33.5, 34.2, 39.2, 39.9,
             42, 42.5, 48.6, 53.6, 55.6, 60.6, 61.1]
    currents = [0, 0, -wide, -wide, wide, wide, -wide, 0,
                -wide, -wide, wide, wide, -wide, 0,
                0, held, held, 0, 0, held, held]
    points = [(time * NS, current) for time, current in zip(times, currents)]
    windows = {name: (start * NS, stop * NS) for name, (start, stop) in {
        "closed": (0, 1.4), "tracking": (2.5, 39.9), "released": (41.5, 61.1),
        "dark_level": (0.5, 1.4),
        "dark_rise": (5.5, 15.5), "dark_fall": (16.2, 26.2),
        "untrimmed_rise": (28.5, 33.5), "untrimmed_fall": (34.2, 39.2),
        "one": (47.6, 48.6), "zero": (54.6, 55.6),
        "held_fall": (48.6, 53.6), "held_rise": (55.6, 60.6),
    }.items()}
    edges = {"rst_rise": 1.5 * NS, "keeper_release": 2 * NS, "enable_fall": 27.1 * NS,
             "enable_rise": 40 * NS, "rst_fall": 40.5 * NS}
    return points, windows, edges, points[-1][0]


SEARCH_BITS = [16, 8, 4, 2, 1]

PROBES = ["v(lo_p)", "v(lo_n)", "v(xafe.la_p)", "v(xafe.la_n)", "v(xafe.hold_rst)",
          "v(xafe.g_low)", "v(xafe.hold)", "v(xafe.td_f)"]
STATE_PROBES = ("v(xafe.g_low)", "v(xafe.hold_rst)")


class OffsetError(RuntimeError):
    pass


# trim search in ngspice's control language

def search_control(vdd, state_probes=STATE_PROBES):
    """Control lines of the six-step search on the sign of v(lo_p) - v(lo_n).

    The drivers Vos5 .. Vos0 must start at 0 V. Each step prints 'offset step CODE SIGN'
    and 'offset state G_LOW HOLD_RST' from state_probes, and the search leaves the code
    in the variable 'code', with its drivers set.
    """
    g_low, hold_rst = state_probes

    def decision(indent):
        return [indent + line for line in [
            "op",
            "let lo = v(lo_p) - v(lo_n)",
            f"let g_low_level = {g_low}",
            f"let hold_rst_level = {hold_rst}",
            "echo \"offset lo $&lo\"",
            "echo \"offset state $&g_low_level $&hold_rst_level\"",
        ]]

    lines = ["* sign step at os_code 0"] + decision("") + [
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
    lines += decision("  ") + [
        "  let step = $sign_bit + $trial",
        "  set sign = -1",
        "  if lo > 0",
        "    set sign = 1",
        "  end",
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
STATE = re.compile(r"^offset state (.*)$", re.MULTILINE)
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


def check_range(code, steps):
    """Fail a search that ends at either end of the range without a change of sign, as cal_fail does."""
    if (code & 31) == 31 and all(sign == steps[0][1] for _, sign in steps):
        raise OffsetError(f"the search ended at os_code {code} without a change of sign: the dark "
                          f"LA input with the hold loop closed is outside the offset DAC's range")


def search_states(log, vdd):
    """Check that every operating point of the search had g_low and hold_rst low.

    The search runs with burst_rst low, where the gain latch holds either state at DC,
    so a step that found g_low high, or the hold still tracking, voids the search.
    """
    states = STATE.findall(log)
    steps = STEP.findall(log)
    if len(states) != len(steps) or not states:
        raise OffsetError(f"the search printed {len(states)} states for {len(steps)} steps")
    for number, text in enumerate(states):
        fields = text.split()
        if len(fields) != 2:
            raise OffsetError(f"operating point {number}: state {text!r} is not two levels")
        try:
            g_low, hold_rst = (float(field) for field in fields)
        except ValueError:
            raise OffsetError(f"operating point {number}: state {text!r} is not a number") from None
        if not (np.isfinite(g_low) and np.isfinite(hold_rst)):
            raise OffsetError(f"operating point {number}: state {text!r} is not a number")
        if g_low > vdd / 2:
            raise OffsetError(f"operating point {number}: g_low is high ({g_low:.3g} V), the gain left high")
        if hold_rst > vdd / 2:
            raise OffsetError(f"operating point {number}: hold_rst is high ({hold_rst:.3g} V), "
                              f"the hold loop is not closed")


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


def rst_source(edges, vdd):
    """burst_rst: low at DC for the search, high while the hold tracks ta, low again to hold."""
    return "DC 0 " + lane.step_pwl(0, [(edges["rst_rise"], 1), (edges["rst_fall"], 0)], vdd)


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
INVERTER = re.compile(r"^sky130_fd_sc_\w+__(clk)?inv_\d+$", re.IGNORECASE)
BUFFER = re.compile(r"^sky130_fd_sc_\w+__(clk)?buf_\d+$", re.IGNORECASE)


def spice_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    return lane.netlist_lines(text)


def subckt_body(text, name):
    body, inside = [], False
    for line in spice_lines(text):
        match = SUBCKT.match(line)
        if match:
            inside = match.group(1).lower() == name
            continue
        if ENDS.match(line):
            inside = False
        elif inside:
            body.append(line)
    return body


def instance_nets(line):
    """Nets and cell of an X line, parameters dropped."""
    fields = [field for field in line.split()[1:] if "=" not in field]
    return fields[:-1], fields[-1]


KEEPER_CONDUCTANCE = 1e-2


def latch_keepers(netlist_text, afe_text, release):
    """Bench lines that hold the gain latch with g_low low until release.

    With burst_rst low the latch holds either state at DC, and a .nodeset is dropped
    before gmin stepping resolves it. So a 100 ohm pull toward the state with g_low low
    sits on the inputs of the gates that drive g_low and g_low_b, found in the gain
    detector's netlist. It carries no current in that state. Calibration runs after the
    arming window has closed, where a trip can't set the latch, and the keeper stands
    for that closed window, because ck_e is idle here and the window's flops are
    arbitrary at DC. It is released once burst_rst holds the latch itself.
    """
    instances = [line for line in subckt_body(afe_text, "afe") if line[0] in "xX"]
    gain = [line.split()[0].lower() for line in instances if instance_nets(line)[1].lower() == "gain_det"]
    if len(gain) != 1:
        raise OffsetError(f"the front end holds {len(gain)} gain detectors, not one")
    body = subckt_body(netlist_text, "gain_det")
    if not body:
        raise OffsetError("the netlist holds no gain_det subcircuit")

    half = lane.DRIVER_EDGE / 2
    lines = ["Vkeep keep 0 DC 1 " + pwl([(0.0, 1.0), (release - half, 1.0), (release + half, 0.0)])]
    for port, level in (("g_low", 0), ("g_low_b", 1)):
        drivers = [instance_nets(line) for line in body
                   if line[0] in "xX" and instance_nets(line)[0][-1:] == [port]]
        if len(drivers) != 1:
            raise OffsetError(f"{port} has {len(drivers)} drivers in gain_det, not one standard cell")
        nets, cell = drivers[0]
        if INVERTER.match(cell):
            high = not level
        elif BUFFER.match(cell):
            high = bool(level)
        else:
            raise OffsetError(f"{port} is driven by {cell}, whose input the bench can't set")
        node = f"xafe.{gain[0]}.{nets[0].lower()}"
        pull = KEEPER_CONDUCTANCE
        if high:
            lines.append(f"Bkeep_{port} vbench {node} I = {pull:g} * v(keep) * (v(vbench) - v({node}))")
        else:
            lines.append(f"Bkeep_{port} {node} 0 I = {pull:g} * v(keep) * v({node})")
    return "\n".join(lines)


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


def afe_header(bench):
    """The model header, the standard cells, the netlist and the front end's subcircuit, with
    the supply and the bench logic's supply, for a deck around afe."""
    return f""".include {bench.header}
.include {bench.stdcells}
.include {bench.netlist}
.include {AFE}
Vdd vdd 0 {bench.vdd}
Vbench vbench 0 {bench.vdd}"""


def deck(bench):
    vdd = bench.vdd
    points, _, edges, stop = schedule()
    probes = " ".join(PROBES)
    keepers = latch_keepers(Path(bench.netlist).read_text(), AFE.read_text(), edges["keeper_release"])
    return f"""* ANCOR offset: trim search, then the offset at the limiting-amplifier input
{afe_header(bench)}

* photodiode and bond wire, with the bench current of the ramps
Vpd pd_k 0 DC {vdd}
Ipd pd_k pd_a DC 0 {pwl(points)}
Cpd pd_a pd_k {lane.PD_CAPACITANCE}
Lbond pd_a pad {lane.BOND_WIRE}

* logic drivers: burst_rst low closes the hold loop, high keeps the hold tracking ta, ck_e idle
{driver("rst", "burst_rst", rst_source(edges, vdd))}
{driver("ck", "ck_e", "DC 0")}
{code_drivers(vdd, edges)}

Xafe pad burst_rst ck_e os5 os4 os3 os2 os1 os0 lo_p lo_n vdd 0 afe

* gain latch held low through the operating points
{keepers}

* every operating point here needs gmin stepping, so skip the first plain Newton attempt
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}

{search_control(vdd)}

* the four phases at the found code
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
    output to zero, so a positive offset reads as a "0". The reference is the input in
    the dark with the hold loop closed (dark_la), and the midpoint of the "0" and "1"
    levels when held.
    """
    t = wave["time"]
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise OffsetError("time must increase")
    check_states(wave, vdd, windows)
    la = wave["v(xafe.la_p)"] - wave["v(xafe.la_n)"]
    lo = wave["v(lo_p)"] - wave["v(lo_n)"]

    result = {"dark_la": window_mean(t, la, windows["dark_level"], "the dark LA input, hold loop closed")}
    for name in ("dark", "untrimmed"):
        result[name] = result["dark_la"] - decision_level(t, la, lo, windows[f"{name}_rise"],
                                                          windows[f"{name}_fall"], name)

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
    """hold_rst low with the loop closed, high while tracking, low once released; g_low low throughout."""
    t = wave["time"]
    hold_rst = wave["v(xafe.hold_rst)"]
    phases = {name: (t >= windows[name][0]) & (t <= windows[name][1])
              for name in ("closed", "tracking", "released")}
    if not all(np.any(inside) for inside in phases.values()):
        raise OffsetError("the run does not cover the closed, tracking and released phases")
    if np.any(hold_rst[phases["closed"]] > vdd / 2):
        raise OffsetError("hold_rst was high while the hold loop should be closed in the dark")
    if np.any(hold_rst[phases["tracking"]] < vdd / 2):
        raise OffsetError("hold_rst fell while the hold should track ta")
    if np.any(hold_rst[phases["released"]] > vdd / 2):
        raise OffsetError("hold_rst was high while the held bottom was measured")
    if np.any(wave["v(xafe.g_low)"] > vdd / 2):
        raise OffsetError("g_low rose: the gain left high")


def read_run(path):
    return read_wrdata(path, PROBES)
