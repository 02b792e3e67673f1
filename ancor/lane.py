"""Decks and figures of the transistor lane: offset search, clock placement and bit recovery."""

import re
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


LOAD_FLOPS = "\n".join(
    [f"Xlclk_inv lclk 0 0 vbench vbench lclk_b sky130_fd_sc_hd__clkinv_1"]
    + [f"Xrise{i} lclk d{i} 0 0 vbench vbench qr{i} sky130_fd_sc_hd__dfxtp_1" for i in range(8)]
    + [f"Xfall{i} lclk_b d{i} 0 0 vbench vbench qf{i} sky130_fd_sc_hd__dfxtp_1" for i in range(8)])

PROBES = (["v(pad)", "v(burst_rst)", "v(rst_b)", "v(ck_p)", "v(ckp_src)", "v(lclk)",
           "v(xlane.ck_e)", "v(xlane.lo_p)", "v(xlane.lo_n)",
           "v(xlane.xafe.la_p)", "v(xlane.xafe.la_n)", "v(xlane.xafe.ta)", "v(xlane.xafe.td)",
           "v(xlane.xafe.hold)", "v(xlane.xafe.g_low)", "v(xlane.xafe.hold_rst)", "i(vdd)"]
          + [f"v(qr{i})" for i in range(8)] + [f"v(qf{i})" for i in range(8)])


def transient_deck(title, setup, photocurrent, clock_first_rise, burst_rst_edges,
                   rst_b_release, code, stop, data_file):
    clock, _ = clock_sources(clock_first_rise, setup, stop)
    rst = step_pwl(1, [(time, level) for time, level in burst_rst_edges], setup.vdd)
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
{driver_lines("rst", "burst_rst", rst, setup)}
{driver_lines("rstb", "rst_b", rst_b, setup)}
{static_code_drivers(code, setup)}

Xlane pad burst_rst rst_b ck_p ck_n os5 os4 os3 os2 os1 os0
+ d0 d1 d2 d3 d4 d5 d6 d7 lclk vdd 0 rx_lane

* RTL input flops on both lclk edges
{LOAD_FLOPS}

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

def captured_words(t, lclk, flops_rise, flops_fall, vdd):
    """Bits held by the input flops after each lclk edge.

    A rising-edge flop's Q is read at the following falling edge, a falling-edge
    flop's at the following rising edge, well after its clock-to-output delay.
    Returns a list of (edge time, 'rise' or 'fall', [d0 .. d7]).
    """
    rises = measure.crossings(t, lclk, vdd / 2, "rise")
    falls = measure.crossings(t, lclk, vdd / 2, "fall")
    words = []
    events = sorted([(time, "rise") for time in rises] + [(time, "fall") for time in falls])
    for (time, kind), (next_time, _) in zip(events, events[1:]):
        flops = flops_rise if kind == "rise" else flops_fall
        values = [measure.sample(t, flop, next_time - 0.05 * (next_time - time)) for flop in flops]
        words.append((time, kind, measure.logic_bits(values, vdd)))
    return words


# pre-run: quiet burst alone, for the eye centre and the clock buffer's delay

PRERUN_LEAD = 16
# the pad-to-amplifier delay is searched up to this many UI
MAX_DELAY_UI = 16
PRERUN_BITS = 64
PRERUN_TAIL = 8


def prerun_currents(pattern):
    quiet = pattern.bursts[-1]
    bits = pattern.currents[quiet.first:quiet.first + PRERUN_BITS]
    return [0.0] * PRERUN_LEAD + list(bits) + [0.0] * PRERUN_TAIL


def burst_rst_edges(rises, falls):
    return sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])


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
