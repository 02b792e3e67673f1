"""Decks and figures of the transistor lane: offset search, clock placement and bit recovery."""

import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ancor import measure, ngspice
from ancor.pattern import UI, Pattern, spice_pwl
from ancor.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
PARENTS = [ROOT / "spice" / "afe.spice", ROOT / "spice" / "rx_lane.spice"]
LEAVES = ["rx_pad", "tia", "level_det", "gain_det", "lim_amp", "os_dac", "bias",
          "clk_buf", "slicer", "demux4", "clk_div"]

CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 60e-12
DRIVER_EDGE = 100e-12
PD_CAPACITANCE = 0.8e-12
BOND_WIRE = 1e-9
T0 = 4e-9


class LaneError(RuntimeError):
    pass


# kit devices the IP may place, as X lines
KIT_DEVICES = frozenset("sky130_fd_pr__" + name for name in [
    "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt",
    "cap_mim_m3_1", "cap_mim_m3_2",
    "res_high_po", "res_high_po_0p35", "res_high_po_0p69", "res_high_po_1p41",
    "res_high_po_2p85", "res_high_po_5p73",
    "res_xhigh_po", "res_xhigh_po_0p35", "res_xhigh_po_0p69", "res_xhigh_po_1p41",
    "res_xhigh_po_2p85", "res_xhigh_po_5p73",
    "res_generic_po", "res_generic_nd", "res_generic_pd",
    "diode_pd2nw_05v5", "diode_pd2nw_05v5_lvt", "diode_pd2nw_05v5_hvt", "diode_pd2nw_05v5_esd",
    "diode_pw2nd_05v5", "diode_pw2nd_05v5_lvt", "diode_pw2nd_05v5_nvt", "diode_pw2nd_05v5_esd"])
STDCELL_PREFIX = "sky130_fd_sc_hd__"

# Estimated wire loads are the only plain capacitors allowed in the IP. They are
# recognised by name (Cw1 or CW1 in a leaf, CDW1 on the TIA's dummy half, Cw_net in
# a parent), and each must run from a net to the cell's ground and stay below
# WIRE_LOAD_MAX, so that a renamed filter or hold capacitor is still refused.
WIRE_LOAD_NAME = re.compile(r"^c(d?w)", re.IGNORECASE)
WIRE_LOAD_MAX = 500e-15

# A cell that signoff extracted from its layout (its .subckt follows the comment
# "* NAME, extracted by Magic") carries Magic's wire capacitances, Cw0, Cw1 and so on,
# which may also couple two signal nets. They obey the same bound.
EXTRACTED_MARK = re.compile(r"^\*\s*(\S+), extracted by Magic\s*$", re.MULTILINE)
GROUNDS = {"vss", "0", "gnd"}
ALLOWED_CARDS = {".subckt", ".ends", ".param"}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number such as 20f, 1.5meg or 3e-15F; None when it is not one."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def netlist_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_target(fields):
    """Subcircuit name of an X line: the last field ahead of the first parameter."""
    names = []
    for field in fields[1:]:
        if "=" in field:
            break
        names.append(field)
    return names[-1] if len(names) >= 2 else None


def wire_load(fields, extracted=False):
    if len(fields) < 4 or not WIRE_LOAD_NAME.match(fields[0]):
        return False
    if not extracted and fields[1].lower() not in GROUNDS and fields[2].lower() not in GROUNDS:
        return False
    value = spice_number(fields[3])
    if value is None or not 0 < value <= WIRE_LOAD_MAX:
        return False
    return all("=" in field for field in fields[4:])


def refused_lines(text, subcircuits, stdcells):
    """Lines of the IP that are not kit devices, kit standard cells, project cells or wire loads.

    subcircuits holds the names the netlist and parents define, stdcells the
    standard cells of the junction-area netlist. Returns "cell: line" strings.
    """
    refused = []
    cell = "(top)"
    shadowed = False
    extracted_cells = {name.lower() for name in EXTRACTED_MARK.findall(text)}
    extracted = False
    for line in netlist_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head.startswith("."):
            if head not in ALLOWED_CARDS:
                refused.append(f"{cell}: {line}")
            elif head == ".subckt" and len(fields) > 1:
                cell = fields[1]
                extracted = cell.lower() in extracted_cells
                # Signoff's netlist carries the kit's own standard cells. The junction-area
                # netlist shadows each of them, and one that it lacks would run as written.
                if cell.lower().startswith(STDCELL_PREFIX):
                    shadowed = cell.lower() in stdcells
                    if not shadowed:
                        refused.append(f"{cell}: {line}")
            elif head == ".ends":
                cell = "(top)"
                shadowed = False
                extracted = False
            continue
        if shadowed:
            continue

        if head.startswith("x"):
            target = instance_target(fields)
            if target is None:
                allowed = False
            elif target.lower().startswith("sky130_fd_pr__"):
                allowed = target.lower() in KIT_DEVICES
            elif target.lower().startswith(STDCELL_PREFIX):
                allowed = target.lower() in stdcells
            else:
                allowed = target.lower() in subcircuits
        elif head.startswith("c"):
            allowed = wire_load(fields, extracted)
        else:
            allowed = False
        if not allowed:
            refused.append(f"{cell}: {line}")
    return refused


def defined_subcircuits(text):
    return {name.lower() for name in
            re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def check_sources(netlist, stdcells, leaves=LEAVES, parents=PARENTS):
    """Every leaf is in the netlist, and it and the parents hold only allowed parts."""
    netlist = Path(netlist)
    stdcells = Path(stdcells)
    if not netlist.is_file():
        raise LaneError(f"netlist {netlist} is missing")
    if not stdcells.is_file():
        raise LaneError(f"standard-cell netlist {stdcells} is missing")
    text = netlist.read_text()
    defined = defined_subcircuits(text)
    missing = [cell for cell in leaves if cell.lower() not in defined]
    if missing:
        raise LaneError(f"netlist {netlist} lacks cells: {', '.join(missing)}")
    for parent in parents:
        if not parent.is_file():
            raise LaneError(f"parent netlist {parent} is missing")

    texts = [parent.read_text() for parent in parents]
    for parent in texts:
        defined |= defined_subcircuits(parent)
    cells = {name for name in defined_subcircuits(stdcells.read_text())
             if name.startswith(STDCELL_PREFIX)}
    if not cells:
        raise LaneError(f"standard-cell netlist {stdcells} defines no {STDCELL_PREFIX} cell")
    refused = []
    for source in [text] + texts:
        refused += refused_lines(source, defined, cells)
    if refused:
        raise LaneError(f"{len(refused)} parts in the IP are neither kit devices, standard "
                        "cells, project cells nor wire loads: " + "; ".join(refused[:8]))


@dataclass
class Setup:
    header: Path
    netlist: Path
    stdcells: Path
    folder: Path
    vdd: float


def run_ngspice(deck_text, name, setup):
    """Run one deck in the bench folder; a failed run raises with the log's tail."""
    try:
        return ngspice.run(deck_text, name, setup.folder)
    except ngspice.NgspiceError as error:
        raise LaneError(str(error)) from None


# CPU cost

def child_cpu_seconds(before, after):
    """User and system CPU seconds of the children waited for between two rusage readings."""
    if before is None or after is None:
        raise LaneError("a CPU time reading is missing")
    spent = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if not np.isfinite(spent) or spent <= 0:
        raise LaneError(f"the run took {spent!r} CPU seconds")
    return float(spent)


def cpu_per_bit(cpu_seconds, ui_simulated):
    if cpu_seconds is None or ui_simulated is None:
        raise LaneError("CPU seconds or simulated UI missing")
    if not np.isfinite(cpu_seconds) or cpu_seconds <= 0:
        raise LaneError(f"the run took {cpu_seconds!r} CPU seconds")
    if not np.isfinite(ui_simulated) or ui_simulated <= 0:
        raise LaneError(f"the run simulated {ui_simulated!r} UI")
    return cpu_seconds / ui_simulated


def timed_ngspice(deck_text, name, setup):
    """run_ngspice, and the CPU seconds of its ngspice process."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run_ngspice(deck_text, name, setup)
    return log, child_cpu_seconds(before, resource.getrusage(resource.RUSAGE_CHILDREN))


def includes(setup):
    # The standard cells with junction areas go ahead of the signoff netlist, which
    # carries the kit's own copies without them: ngspice keeps the first definition
    # of a subcircuit and ignores a later one with a warning.
    lines = [f".include {setup.header}", f".include {setup.stdcells}", f".include {setup.netlist}"]
    lines += [f".include {parent}" for parent in PARENTS]
    return "\n".join(lines)


def code_bits(code):
    """os_code as (os5 .. os0): sign in os5, magnitude in os4..os0."""
    if not 0 <= code < 64:
        raise LaneError(f"os_code {code} out of range")
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def driver_lines(name, node, levels, setup):
    """A bench logic driver: a PWL source behind a kit buffer on the bench supply."""
    return (f"V{name} {name}_src 0 {levels}\n"
            f"X{name} {name}_src 0 0 vbench vbench {node} sky130_fd_sc_hd__buf_2")


def static_code_drivers(code, setup):
    lines = []
    for index, bit in zip(range(5, -1, -1), code_bits(code)):
        lines.append(driver_lines(f"os{index}", f"os{index}", f"DC {bit * setup.vdd}", setup))
    return "\n".join(lines)


# offset search in the dark

def dc_deck(code, setup):
    return f"""* ANCOR lane: dark operating point, hold tracking, os_code {code}
{includes(setup)}
Vdd vdd 0 {setup.vdd}
Vbench vbench 0 {setup.vdd}
Ipd pd_k pad 0
Vpd pd_k 0 {setup.vdd}
{driver_lines("rst", "burst_rst", f"DC {setup.vdd}", setup)}
Vck ck_e 0 0
{static_code_drivers(code, setup)}
Xafe pad burst_rst ck_e os5 os4 os3 os2 os1 os0 lo_p lo_n vdd 0 afe
.control
set num_threads=1
op
print v(lo_p)-v(lo_n) v(xafe.la_p)-v(xafe.la_n)
.endc
.end
"""


def lo_difference(log):
    match = re.search(r"v\(lo_p\)-v\(lo_n\)\s*=\s*(\S+)", log)
    if not match:
        raise LaneError("operating point printed no v(lo_p)-v(lo_n)")
    return float(match.group(1))


def offset_search(decide):
    """Sign first, then the magnitude bits MSB first, as the logic's calibration does.

    decide(code) returns the sign of the limiting amplifier's output in the dark.
    Returns the code and the list of (code, sign) steps.
    """
    steps = []
    untrimmed = decide(0)
    steps.append((0, untrimmed))
    if untrimmed == 0:
        return 0, steps
    sign_bit = 32 if untrimmed > 0 else 0
    magnitude = 0
    for bit in range(4, -1, -1):
        trial = magnitude | (1 << bit)
        sign = decide(sign_bit | trial)
        steps.append((sign_bit | trial, sign))
        if sign == untrimmed:
            magnitude = trial
    return sign_bit | magnitude, steps


def find_os_code(setup):
    def decide(code):
        value = lo_difference(run_ngspice(dc_deck(code, setup), f"dc_{code:02d}", setup))
        return int(np.sign(value))
    return offset_search(decide)


# transient decks

def clock_sources(first_rise, setup, stop):
    """625 MHz complementary clock through 50 ohm; first_rise is the mid-edge time of ck_p."""
    delay = first_rise - CLOCK_EDGE / 2
    while delay - CLOCK_PERIOD >= 0:
        delay -= CLOCK_PERIOD
    if delay < 0:
        delay += CLOCK_PERIOD
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    v = setup.vdd
    return (f"Vckp ckp_src 0 PULSE(0 {v} {delay:.6g} {CLOCK_EDGE} {CLOCK_EDGE} {high:.6g} {CLOCK_PERIOD})\n"
            f"Rckp ckp_src ck_p 50\n"
            f"Vckn ckn_src 0 PULSE({v} 0 {delay:.6g} {CLOCK_EDGE} {CLOCK_EDGE} {high:.6g} {CLOCK_PERIOD})\n"
            f"Rckn ckn_src ck_n 50"), delay + CLOCK_EDGE / 2


def step_pwl(level_at_zero, edges, vdd):
    """PWL of a logic level with DRIVER_EDGE ramps; edges are (mid-edge time, new level)."""
    points = [(0.0, level_at_zero * vdd)]
    level = level_at_zero
    for time, new in edges:
        points.append((time - DRIVER_EDGE / 2, level * vdd))
        points.append((time + DRIVER_EDGE / 2, new * vdd))
        level = new
    return spice_pwl(points)


def photodiode_lines(points):
    return (f"Vpd pd_k 0 DC 1.8\n"
            f"Ipd pd_k pd_a {spice_pwl(points)}\n"
            f"Cpd pd_a pd_k {PD_CAPACITANCE}\n"
            f"Lbond pd_a pad {BOND_WIRE}")


# The logic's input flops on d are timed by the flow, so the bench keeps only their pin
# loads from the kit's liberty: two D pins on each bit, one for each lclk edge, and eight
# flop clocks and a clock inverter on lclk.
D_PIN_LOAD = 3.4e-15
LCLK_PIN_LOAD = 17e-15
LCLK_PIN_LOADS = f"Clclk lclk 0 {LCLK_PIN_LOAD:g}"
LOGIC_PIN_LOADS = "\n".join([f"Cd{i} d{i} 0 {D_PIN_LOAD:g}" for i in range(8)]
                            + [LCLK_PIN_LOADS])

PROBES = (["v(pad)", "v(burst_rst)", "v(xlane.burst_rst_fe)", "v(rst_b)", "v(ck_p)",
           "v(ckp_src)", "v(lclk)", "v(xlane.ck_e)", "v(xlane.wclk_b)", "v(xlane.lo_p)",
           "v(xlane.lo_n)", "v(xlane.xafe.la_p)", "v(xlane.xafe.la_n)", "v(xlane.xafe.ta)",
           "v(xlane.xafe.td)", "v(xlane.xafe.hold)", "v(xlane.xafe.g_low)",
           "v(xlane.xafe.hold_rst)", "i(vdd)"]
          + [f"v(d{i})" for i in range(8)])


# the logic's burst_rst

# The flow bounds the logic's delay from the lclk port to the burst_rst port, and each
# corner runs at its own end of that range.
LOGIC_DELAY = {"tt": 1.2e-9, "ss": 2.2e-9, "ff": 0.2e-9}
LOGIC_DELAY_TOLERANCE = 25e-12
LCLK_PERIOD = 8 * CLOCK_PERIOD


def logic_delay(corner):
    if corner not in LOGIC_DELAY:
        raise LaneError(f"no logic output delay for corner {corner!r}")
    return LOGIC_DELAY[corner]


def logic_d_edges(burst_edges, e1):
    """Edges of the D input of the logic's burst_rst flop, as (time, level).

    burst_edges are (pad bit, level), each pad bit starting a 16-bit word, whose first
    bit is decided at E(bit/2). The flop launches the edge at the rising lclk edge made two
    ck_e rises earlier, and D changes half an lclk period ahead of that, far from both lclk
    rises. e1 is the time of E1, the ck_e rise that decides pad bit 2.
    """
    edges = []
    for bit, level in burst_edges:
        if bit % 2 or (bit // 2 - 2) % 8 != 2:
            raise LaneError(f"pad bit {bit} does not start a word launched on a rising lclk edge")
        launch = e1 + (bit // 2 - 2 - 1) * CLOCK_PERIOD
        edges.append((launch - LCLK_PERIOD / 2, level))
    edges.sort()
    if edges and edges[0][0] < DRIVER_EDGE:
        raise LaneError(f"burst_rst's first D edge at {edges[0][0]:.4g} s lies before the run")
    return edges


def logic_burst_rst_lines(d_pwl, line_delay, setup):
    """The logic's flop on lclk, then an ideal delay line to the burst_rst port.

    The line's breakpoint control is relaxed (rel=10): at its default it halves the
    time step of the whole deck, and the matched line's delay is exact either way.
    """
    if not line_delay > 0:
        raise LaneError(f"the logic's output delay needs a line of {line_delay!r} s")
    return f"""{driver_lines("rstd", "rst_d", d_pwl, setup)}
Xrst_logic lclk rst_d 0 0 vbench vbench rst_q sky130_fd_sc_hd__dfxtp_1
Erst_line rst_near_src 0 rst_q 0 1
Rrst_near rst_near_src rst_near 50
Trst rst_near 0 rst_far 0 Z0=50 TD={line_delay:.6g} rel=10
Rrst_far rst_far 0 50
Erst burst_rst 0 rst_far 0 2"""


# The logic's flop has no reset and lclk rests until rst_b rises, so it is set high at the
# operating point, asking for burst reset as the logic does. The nodes are the kit cell's
# master and slave latches. A .nodeset lost the state when gmin stepping ran, so they are
# held with .ic.
HELD_FLOPS = ("xrst_logic",)
FLOP_HIGH = (("a_466_413#", 0), ("a_634_159#", 1), ("a_891_413#", 1), ("a_1059_315#", 0))


def flop_initial_state(vdd, flops=HELD_FLOPS):
    return ".ic " + " ".join(f"v({flop}.{node})={level * vdd:g}"
                             for flop in flops for node, level in FLOP_HIGH)


def clock_to_q_deck(setup, line_delay, data_file):
    """The logic's flop on the lane's lclk load, clocked by a kit clkbuf_4 as in clk_div."""
    high = LCLK_PERIOD / 2 - CLOCK_EDGE
    v = setup.vdd
    d_pwl = step_pwl(1, [(1e-9 + LCLK_PERIOD / 2, 0), (1e-9 + 1.5 * LCLK_PERIOD, 1)], v)
    stop = 1e-9 + 2.5 * LCLK_PERIOD
    return f"""* ANCOR lane: clock-to-Q of the logic's burst_rst flop
{includes(setup)}
Vbench vbench 0 {v}
Vck lclk_src 0 PULSE(0 {v} 1n {CLOCK_EDGE} {CLOCK_EDGE} {high:.6g} {LCLK_PERIOD:.6g})
Xlclk lclk_src 0 0 vbench vbench lclk sky130_fd_sc_hd__clkbuf_4
Cw_lclk lclk 0 60f
{LCLK_PIN_LOADS}
{logic_burst_rst_lines(d_pwl, line_delay, setup)}
.tran 5p {stop:.6g} 0 25p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {data_file} v(lclk) v(rst_q) v(burst_rst)
.endc
.end
"""


def launch_delays(lclk_rises, edges):
    """Delay of each edge from the last rising lclk edge before it."""
    lclk_rises = np.asarray(lclk_rises, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise LaneError("no burst_rst edge to time")
    launch = preceding_edges(lclk_rises, edges)
    if np.any(launch < 0):
        raise LaneError("a burst_rst edge comes before the first rising lclk edge")
    return edges - lclk_rises[launch]


def bound_side(delays, corner):
    """The delays' value at the end of the logic's range that the corner runs at."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0 or not np.all(np.isfinite(delays)):
        raise LaneError("no finite delay")
    bound = logic_delay(corner)
    if bound == max(LOGIC_DELAY.values()):
        return float(np.max(delays))
    if bound == min(LOGIC_DELAY.values()):
        return float(np.min(delays))
    return float(np.mean(delays))


def clock_to_q(setup, corner):
    """The logic flop's clock-to-Q at the corner's end of its two edges, and the line delay
    that puts the burst_rst port at the corner's logic delay."""
    bound = logic_delay(corner)
    run_ngspice(clock_to_q_deck(setup, bound / 2, "clock_to_q.txt"), "clock_to_q", setup)
    wave = read_wrdata(setup.folder / "clock_to_q.txt", ["v(lclk)", "v(rst_q)"])
    t = wave["time"]
    rises = measure.crossings(t, wave["v(lclk)"], setup.vdd / 2, "rise")
    if rises.size < 3:
        raise LaneError(f"the logic flop's clock rose {rises.size} times, not 3")
    q = wave["v(rst_q)"]
    edges = np.concatenate([measure.crossings(t, q, setup.vdd / 2, "fall"),
                            measure.crossings(t, q, setup.vdd / 2, "rise")])
    edges = np.sort(edges[edges > rises[0] + LCLK_PERIOD / 2])
    if edges.size != 2:
        raise LaneError(f"the logic flop made {edges.size} edges after its first clock, not 2")
    tcq = bound_side(launch_delays(rises, edges), corner)
    if not 0 < tcq < bound:
        raise LaneError(f"the logic flop's clock-to-Q of {tcq:.3g} s leaves no room for "
                        f"a delay of {bound:.3g} s")
    return tcq, bound - tcq


def transient_deck(title, setup, photocurrent, clock_first_rise, logic_edges, line_delay,
                   rst_b_release, code, stop, data_file):
    clock, _ = clock_sources(clock_first_rise, setup, stop)
    rst_d = step_pwl(1, logic_edges, setup.vdd)
    rst_b = step_pwl(0, [(rst_b_release, 1)], setup.vdd)
    probes = " ".join(PROBES)
    return f"""* ANCOR lane: {title}
{includes(setup)}
Vdd vdd 0 {setup.vdd}
Vbench vbench 0 {setup.vdd}

* photodiode and bond wire
{photodiode_lines(photocurrent)}

* bench clock
{clock}

* logic drivers
{logic_burst_rst_lines(rst_d, line_delay, setup)}
{driver_lines("rstb", "rst_b", rst_b, setup)}
{static_code_drivers(code, setup)}

Xlane pad burst_rst rst_b ck_p ck_n os5 os4 os3 os2 os1 os0
+ d0 d1 d2 d3 d4 d5 d6 d7 lclk vdd 0 rx_lane
{flop_initial_state(setup.vdd)}

* the logic's input pins
{LOGIC_PIN_LOADS}

.save {probes}
.tran 5p {stop:.6g} 0 25p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {data_file} {probes}
.endc
.end
"""


def read_run(path):
    names = [probe for probe in PROBES]
    return read_wrdata(path, names)


# clock placement

def sampling_phase(t, difference, light, burst_first, stop_bit, t0=T0, ui=UI):
    """Delay from a pad bit's start to its eye centre, for a signal that a "1" pulls low.

    The fraction of a UI comes from the zero crossings inside the burst. The whole UIs
    are the shift at which the signal's signs at the eye centres best match the bits
    sent (light[k] true for a "1"), over the burst's bits from 16 after burst_first on,
    where the threshold has settled. A dark level on either side of zero therefore
    cannot move the count, as a search for the first edge could. The best shift must
    match at least 95 % of those bits and the next best at most 90 %.
    """
    start = t0 + (burst_first + 8) * ui
    stop = t0 + stop_bit * ui
    times = np.concatenate([measure.crossings(t, difference, 0.0, "rise"),
                            measure.crossings(t, difference, 0.0, "fall")])
    inside = times[(times > start) & (times < stop)]
    if inside.size < 8:
        raise LaneError(f"only {inside.size} crossings at the amplifier output in the burst")
    phase = measure.eye_centre(inside, t0, ui)

    light = np.asarray(light, dtype=bool)
    if stop_bit > light.size or burst_first < 0 or stop_bit - burst_first < 32:
        raise LaneError("the bits sent do not cover the burst")
    bits = np.arange(burst_first + 16, stop_bit)
    expected = np.where(light[bits], -1.0, 1.0)
    matches = []
    for whole in range(MAX_DELAY_UI):
        centres = t0 + bits * ui + phase + whole * ui
        sampled = centres < t[-1]
        if np.count_nonzero(sampled) < 16:
            break
        signs = np.sign(np.interp(centres[sampled], t, difference))
        matches.append((np.mean(signs == expected[sampled]), whole))
    if not matches:
        raise LaneError("the run ends before the burst's eye centres")
    matches.sort(reverse=True)
    best, whole = matches[0]
    if best < 0.95 or (len(matches) > 1 and matches[1][0] > 0.9):
        raise LaneError(f"no single whole-UI delay matches the bits sent (best {best:.2f} at {whole} UI)")
    return phase + whole * ui


def sampling_phase_about_middle(t, signal, light, burst_first, stop_bit, t0=T0, ui=UI):
    """sampling_phase of a signal whose decision level is not zero, such as the limiting
    amplifier's input, whose offset the DAC trims behind it. The crossings are taken about
    the middle of the signal's two levels over the burst from 8 bits after its first, read
    as halfway between its 10th and 90th percentiles, which a burst with unequal numbers of
    "1"s and "0"s does not move as it would move a mean or a median."""
    t = np.asarray(t, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window = (t > t0 + (burst_first + 8) * ui) & (t < t0 + stop_bit * ui)
    if np.count_nonzero(window) < 2 or not np.all(np.isfinite(signal[window])):
        raise LaneError("the signal does not cover the burst with finite values")
    low, high = np.percentile(signal[window], [10, 90])
    return sampling_phase(t, signal - (low + high) / 2, light, burst_first, stop_bit, t0, ui)


def clock_delay(t, source, buffered, vdd, start):
    """Mean delay from the bench clock source's rising mid-edge to ck_e's."""
    src = measure.crossings(t, source, vdd / 2, "rise")
    out = measure.crossings(t, buffered, vdd / 2, "rise")
    src = src[src > start]
    delays = []
    for edge in src:
        later = out[out > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 4:
        raise LaneError("too few clock edges to measure the clock buffer's delay")
    return float(np.median(delays))


# bit recovery

def lclk_edges(t, lclk, vdd):
    """Mid-edge times of lclk, as a sorted list of (time, 'rise' or 'fall')."""
    rises = measure.crossings(t, lclk, vdd / 2, "rise")
    falls = measure.crossings(t, lclk, vdd / 2, "fall")
    return sorted([(time, "rise") for time in rises] + [(time, "fall") for time in falls])


def captured_words(t, lclk, d, vdd):
    """The word on d[0..7] at each lclk mid-edge, as the logic's input flops take it.

    Returns a list of (edge time, 'rise' or 'fall', [d0 .. d7]).
    """
    if len(d) != 8:
        raise LaneError(f"{len(d)} data waves, not 8")
    words = []
    for time, kind in lclk_edges(t, lclk, vdd):
        values = [measure.sample(t, bit, time) for bit in d]
        words.append((time, kind, measure.logic_bits(values, vdd)))
    return words


def edge_margins(events, clock_edges):
    """Smallest time from an event to the next clock edge, and from the clock edge before
    an event to the event, as (setup, hold).

    An event with no clock edge after it counts only for hold, and one with none before
    it only for setup.
    """
    events = np.sort(np.asarray(events, dtype=float))
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    if events.size == 0 or clock_edges.size == 0:
        raise LaneError("no events or no clock edges to time")
    after = np.searchsorted(clock_edges, events, side="right")
    before = after - 1
    has_next = after < clock_edges.size
    has_previous = before >= 0
    if not np.any(has_next) or not np.any(has_previous):
        raise LaneError("no event has clock edges on both sides")
    setup = clock_edges[after[has_next]] - events[has_next]
    hold = events[has_previous] - clock_edges[before[has_previous]]
    return float(np.min(setup)), float(np.min(hold))


def d_timing(t, lclk, d, vdd, start):
    """Setup and hold of d[0..7] around the lclk edges, over d's edges after start."""
    if len(d) != 8:
        raise LaneError(f"{len(d)} data waves, not 8")
    edges = np.concatenate([measure.crossings(t, bit, vdd / 2, kind)
                            for bit in d for kind in ("rise", "fall")])
    edges = edges[edges > start]
    if edges.size == 0:
        raise LaneError("d does not move after the divider starts")
    clock = [time for time, _ in lclk_edges(t, lclk, vdd)]
    return edge_margins(edges, clock)


def taking_edge(time, clock_edges):
    """The first clock edge after time and the one after it."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    after = int(np.searchsorted(clock_edges, time, side="right"))
    if after + 1 >= clock_edges.size:
        raise LaneError(f"no two clock edges follow {time:.4g} s")
    return float(clock_edges[after]), float(clock_edges[after + 1])


def retimer_timing(t, logic, retimer_clock, vdd, count=3):
    """Setup and hold of the logic's burst_rst at the retimer's rising clock edges.

    The first edge can come before the retimer's clock has run, and then it sets no hold.
    """
    edges = np.concatenate([measure.crossings(t, logic, vdd / 2, kind)
                            for kind in ("rise", "fall")])
    if edges.size != count:
        raise LaneError(f"the logic's burst_rst makes {edges.size} edges, not {count}")
    clock = measure.crossings(t, retimer_clock, vdd / 2, "rise")
    if np.any(np.searchsorted(clock, edges, side="right") >= clock.size):
        raise LaneError("a burst_rst edge comes after the retimer's last clock edge")
    return edge_margins(edges, clock)


# pre-run: quiet burst alone, for the eye centre and the clock buffer's delay

# The burst starts once the clock runs. The dark front end and burst_rst's high level
# are already settled at the operating point.
PRERUN_LEAD = 4
# the pad-to-amplifier delay is searched up to this many UI
MAX_DELAY_UI = 16
PRERUN_BITS = 64
# room for the last bits' eye centres, about 1 UI behind the pad at every corner
PRERUN_TAIL = 4


def prerun_currents(pattern):
    quiet = pattern.bursts[-1]
    bits = pattern.currents[quiet.first:quiet.first + PRERUN_BITS]
    return [0.0] * PRERUN_LEAD + list(bits) + [0.0] * PRERUN_TAIL


# front end alone

FRONT_END_CELLS = frozenset({"afe", "clk_buf", "slicer"})
SUPPLY_PINS = frozenset({"vgnd", "vnb", "vpb", "vpwr"})
OUTPUT_PINS = frozenset({"q", "q_n", "x", "y"})


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist; a later definition wins."""
    cells = {}
    name = None
    for line in netlist_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1:
            name = fields[1].lower()
            cells[name] = ([field for field in fields[2:] if "=" not in field], [])
        elif head == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(line)
    return cells


def instance_nodes(fields):
    names = []
    for field in fields[1:]:
        if "=" in field:
            break
        names.append(field)
    return names[:-1]


def kit_pin_roles(target, cells):
    """'supply', 'input' or 'output' for each pin of a kit standard cell."""
    if target.lower() not in cells:
        raise LaneError(f"no definition of {target}")
    roles = []
    for pin in cells[target.lower()][0]:
        pin = pin.lower()
        roles.append("supply" if pin in SUPPLY_PINS else "output" if pin in OUTPUT_PINS else "input")
    return roles


def kit_standin(name, target, nodes, keep, cells):
    """A kit cell loading the nets in keep: other inputs tied to its ground, outputs open."""
    roles = kit_pin_roles(target, cells)
    if len(roles) != len(nodes):
        raise LaneError(f"{name} has {len(nodes)} nodes, {target} {len(roles)} pins")
    pins = [pin.lower() for pin in cells[target.lower()][0]]
    ground = nodes[pins.index("vgnd")]
    tied = []
    for pin, role, node in zip(pins, roles, nodes):
        if role == "supply" or (role == "input" and node in keep):
            tied.append(node)
        elif role == "input":
            tied.append(ground)
        else:
            tied.append(f"{name}_{pin}".lower())
    return f"{name} {' '.join(tied)} {target}"


def cell_roles(target, cells):
    """For each port of a project cell: the instances and wire loads inside that touch it."""
    ports, body = cells[target.lower()]
    touching = {port: [] for port in ports}
    for line in body:
        fields = line.split()
        if fields[0][0] in "xX":
            for port in set(instance_nodes(fields)) & set(ports):
                touching[port].append(fields)
        elif fields[0][0] in "cC":
            for port in set(fields[1:3]) & set(ports):
                touching[port].append(fields)
    return ports, touching


def front_end_subckt(lane_text, cells, keep=FRONT_END_CELLS, name="rx_front"):
    """The lane's front end, clock buffer and slicers as a subcircuit of their own.

    Instances of other cells are left out. Where one of them takes a kept net as an
    input, the kit cells inside it that load the net stand in, with their other inputs
    tied low, so that a flop with a reset stays in reset, and their outputs open. Wire
    loads on kept nets stay. A kept net that a left-out cell drives becomes a port, after
    the lane's own ports that the kept cells use. Returns (ports, text).
    """
    lanes = subcircuits(lane_text)
    if "rx_lane" not in lanes:
        raise LaneError("no rx_lane subcircuit")
    lane_ports, body = lanes["rx_lane"]
    kept, dropped, loads = [], [], []
    for line in body:
        fields = line.split()
        if fields[0][0] in "xX":
            target = instance_target(fields)
            if target is None:
                raise LaneError(f"rx_lane: unreadable instance {line}")
            (kept if target.lower() in keep else dropped).append(fields)
        elif fields[0][0] in "cC":
            loads.append(fields)
        else:
            raise LaneError(f"rx_lane: unexpected line {line}")
    found = {instance_target(fields).lower() for fields in kept}
    if found != set(keep):
        raise LaneError("rx_lane lacks " + ", ".join(sorted(set(keep) - found)))
    nets = {node for fields in kept for node in instance_nodes(fields)}

    lines = [" ".join(fields) for fields in kept]
    driven = []
    for fields in dropped:
        target = instance_target(fields)
        nodes = instance_nodes(fields)
        if target.lower().startswith(STDCELL_PREFIX):
            roles = kit_pin_roles(target, cells)
            driven += [node for node, role in zip(nodes, roles) if role == "output" and node in nets]
            if any(role == "input" and node in nets for node, role in zip(nodes, roles)):
                lines.append(kit_standin(fields[0], target, nodes, nets, cells))
            continue
        if target.lower() not in cells:
            raise LaneError(f"no definition of {target}")
        ports, touching = cell_roles(target, cells)
        if len(ports) != len(nodes):
            raise LaneError(f"{fields[0]} has {len(nodes)} nodes, {target} {len(ports)} ports")
        outer = dict(zip(ports, nodes))
        for port, node in outer.items():
            if node not in nets or port in ("vdd", "vss"):
                continue
            for inner in touching[port]:
                if inner[0][0] in "cC":
                    ends = [outer.get(field, f"{fields[0]}_{field}".lower()) for field in inner[1:3]]
                    lines.append(" ".join([f"{fields[0]}_{inner[0]}"] + ends + inner[3:]))
                    continue
                kit = instance_target(inner)
                if not kit.lower().startswith(STDCELL_PREFIX):
                    raise LaneError(f"{target}: {inner[0]} is a project cell on port {port}")
                pins = instance_nodes(inner)
                roles = kit_pin_roles(kit, cells)
                local = [outer.get(pin, f"{fields[0]}_{inner[0]}_{pin}".lower()) for pin in pins]
                if any(role == "output" and pin == port for pin, role in zip(pins, roles)):
                    driven.append(node)
                if any(role == "input" and pin == port for pin, role in zip(pins, roles)):
                    lines.append(kit_standin(f"{fields[0]}_{inner[0]}", kit, local, {node}, cells))
    for fields in loads:
        ends = [node for node in fields[1:3] if node.lower() not in GROUNDS]
        if ends and all(node in nets for node in ends):
            lines.append(" ".join(fields))

    ports = [port for port in lane_ports if port in nets] + list(dict.fromkeys(driven))
    text = "\n".join([f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}"])
    return ports, text


FRONT_END_PROBES = ["v(pad)", "v(burst_rst_fe)", "v(ck_p)", "v(ckp_src)", "v(xlane.ck_e)",
                    "v(xlane.lo_p)", "v(xlane.lo_n)", "v(xlane.xafe.la_p)", "v(xlane.xafe.la_n)",
                    "v(xlane.xafe.hold)", "v(xlane.xafe.g_low)", "i(vdd)"]


def front_end_deck(title, setup, photocurrent, clock_first_rise, burst_rst_edges, code, stop,
                   data_file):
    """The front end, clock buffer and slicers with the lane's loads, burst_rst at the front end."""
    cells = subcircuits(Path(setup.netlist).read_text())
    cells.update(subcircuits(Path(setup.stdcells).read_text()))
    for parent in PARENTS:
        cells.update(subcircuits(parent.read_text()))
    ports, subckt = front_end_subckt((ROOT / "spice" / "rx_lane.spice").read_text(), cells)
    if "burst_rst_fe" not in ports:
        raise LaneError("the front end's burst_rst is not driven from outside it")
    clock, _ = clock_sources(clock_first_rise, setup, stop)
    rst = step_pwl(1, burst_rst_edges, setup.vdd)
    probes = " ".join(FRONT_END_PROBES)
    instance = " ".join("0" if port == "vss" else port for port in ports)
    return f"""* ANCOR lane front end: {title}
{includes(setup)}
{subckt}
Vdd vdd 0 {setup.vdd}
Vbench vbench 0 {setup.vdd}

* photodiode and bond wire
{photodiode_lines(photocurrent)}

* bench clock
{clock}

* logic drivers
{driver_lines("rst", "burst_rst_fe", rst, setup)}
{static_code_drivers(code, setup)}

Xlane {instance} rx_front

.save {probes}
.tran 5p {stop:.6g} 0 25p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {data_file} {probes}
.endc
.end
"""


def read_front_end(path):
    return read_wrdata(path, list(FRONT_END_PROBES))


def burst_edges(pattern):
    """Pad bits at which burst_rst moves, as (bit, level): low from each burst's first bit,
    high again from the end of every burst that another follows."""
    edges = [(burst.first, 0) for burst in pattern.bursts]
    edges += [(burst.last + 1, 1) for burst in pattern.bursts[:-1]]
    return sorted(edges)


# bit recovery through the demultiplexers

def preceding_edges(edges, times):
    """Index of the last edge at or before each time (-1 where there is none)."""
    return np.searchsorted(edges, times, side="right") - 1


def word_starts(words, ck_rises, sample_lag, t0, delay, ui=UI):
    """Pad bit index of each captured word's d[0], as (edge time, kind, first, bits).

    A word captured at an lclk edge was launched by the divider from the last ck_e
    rise before that edge; its d[0] was sampled by the even slicer sample_lag ck_e
    rises earlier. The sampling rise is mapped to its pad bit through the eye-centre
    delay. Words captured before sample_lag rises have passed are left out.
    """
    starts = []
    for time, kind, bits in words:
        launch = preceding_edges(ck_rises, [time])[0]
        sample = launch - sample_lag
        if launch < 0 or sample < 0:
            continue
        position = (ck_rises[sample] - t0 - delay) / ui
        first = int(round(position))
        if abs(position - first) > 0.25:
            raise LaneError(f"sampling edge at {ck_rises[sample]:.4g} s lies "
                            f"{position - first:+.2f} UI off the eye centre")
        starts.append((time, kind, first, bits))
    return starts


def map_captures(words, ck_rises, sample_lag, t0, delay, ui=UI):
    """Pad bit index of each captured bit, d[i] lying i UI after d[0]: {pad index: bit}.

    No pad bit may be captured twice and consecutive words must start 8 UI apart,
    so a runt lclk edge that captures a second word cannot hide the first.
    """
    starts = word_starts(words, ck_rises, sample_lag, t0, delay, ui)
    mapped = {}
    twice = []
    for _, _, first, bits in starts:
        for offset, bit in enumerate(bits):
            if first + offset in mapped:
                twice.append(first + offset)
            mapped[first + offset] = bit
    if twice:
        raise LaneError(f"{len(twice)} pad bits captured twice: {', '.join(map(str, twice[:16]))}")

    steps = [(earlier, later) for earlier, later in zip(starts, starts[1:])
             if later[2] - earlier[2] != 8]
    if steps:
        described = "; ".join(f"pad bit {earlier[2]} at {earlier[0]:.4g} s, then pad bit "
                              f"{later[2]} at {later[0]:.4g} s" for earlier, later in steps[:4])
        raise LaneError(f"{len(steps)} captured words do not start 8 UI after the word "
                        f"before: {described}")
    return mapped
