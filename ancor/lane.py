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


# behavioural elements: B, E, F, G, H sources, S and W switches, XSPICE models
BEHAVIOURAL = re.compile(r"^\s*[befghswa][^\s]*\s", re.IGNORECASE)


def behavioural_lines(text):
    """Element lines of a netlist that are not kit devices, subcircuits or passives."""
    found = []
    for line in text.splitlines():
        if line.lstrip().startswith(("*", ".", "+")) or not line.strip():
            continue
        if BEHAVIOURAL.match(line):
            found.append(line.strip())
    return found


def check_sources(netlist):
    """Every leaf is in the netlist, and neither it nor a parent holds a behavioural element."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LaneError(f"netlist {netlist} is missing")
    text = netlist.read_text()
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))
    missing = [cell for cell in LEAVES if cell not in defined]
    if missing:
        raise LaneError(f"netlist {netlist} lacks cells: {', '.join(missing)}")
    for parent in PARENTS:
        if not parent.is_file():
            raise LaneError(f"parent netlist {parent} is missing")
    bad = behavioural_lines(text)
    for parent in PARENTS:
        bad += behavioural_lines(parent.read_text())
    if bad:
        raise LaneError("behavioural elements in the IP: " + "; ".join(bad[:5]))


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

def sampling_phase(t, difference, burst_first, stop_bit, t0=T0, ui=UI):
    """Delay from a pad bit's start to its eye centre, for a signal that a "1" pulls low.

    The fraction of a UI comes from the zero crossings inside the burst, the whole
    UIs from the burst's first falling crossing. In the dark the signal sits near
    zero with small ripple, so only a crossing followed within half a UI by half the
    burst's swing counts as the first bit's edge.
    """
    start = t0 + (burst_first + 8) * ui
    stop = t0 + stop_bit * ui
    falls = measure.crossings(t, difference, 0.0, "fall")
    times = np.concatenate([measure.crossings(t, difference, 0.0, "rise"), falls])
    inside = times[(times > start) & (times < stop)]
    if inside.size < 8:
        raise LaneError(f"only {inside.size} crossings at the amplifier output in the burst")
    phase = measure.eye_centre(inside, t0, ui)

    burst = (t > start) & (t < stop)
    swing = np.percentile(np.abs(difference[burst]), 90)
    first_edge = t0 + burst_first * ui
    for crossing in falls[falls > first_edge - ui / 2]:
        following = (t > crossing) & (t < crossing + ui / 2)
        if following.any() and difference[following].min() < -swing / 2:
            whole = round((crossing - first_edge + ui / 2 - phase) / ui)
            return phase + whole * ui
    raise LaneError("no falling edge with the burst's swing after the burst starts")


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
    """Pad bit index of each captured bit, d[i] lying i UI after d[0]: {pad index: bit}."""
    mapped = {}
    for _, _, first, bits in word_starts(words, ck_rises, sample_lag, t0, delay, ui):
        for offset, bit in enumerate(bits):
            mapped[first + offset] = bit
    return mapped
