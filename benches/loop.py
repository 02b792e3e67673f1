#!/usr/bin/env python3
"""TIA loop gain at both gains by Tian's method, opened at the gate of the input device.

ta and td carry the front end as the afe instantiates it (level detector, gain detector on
hold and td_f, limiting amplifier, offset DAC, bias and the afe's wire loads) and lo_p and
lo_n the two slicers as the lane instantiates them; the bench sets the gain and hold_rst.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ancor import environment, lane, loopgain, ngspice  # noqa: E402

AFE = Path(__file__).resolve().parent.parent / "spice" / "afe.spice"

# the cells the front end takes besides the TIA, from the folder that --schematics names
OTHERS = ["rx_pad", "level_det", "gain_det", "lim_amp", "os_dac", "bias", "slicer"]

# the gain detector's outputs, which the bench drives instead
DRIVEN = ("g_low", "g_low_b", "hold_rst")

# offset DAC code (os5 the sign, os4 to os0 the magnitude): a trim near those that calibration
# takes at tt, ss and ff; it sets only the DAC's currents into the amplifier's first stage
OS_CODE = 41

GAINS = (("high", 0), ("low", 1))


class BenchError(RuntimeError):
    pass


def subcircuit(netlist_text, name):
    """Lines of one .subckt of a netlist, from its .subckt line to its .ends."""
    lines = netlist_text.splitlines()
    start = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise BenchError(f"expected one .subckt {name} in the netlist, found {len(start)}")
    for k in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[k], re.I):
            return lines[start[0]:k + 1]
        if re.match(r"\.subckt\s", lines[k], re.I):
            break
    raise BenchError(f".subckt {name} has no .ends")


def open_loop(tia_lines):
    """The tia subcircuit as tia_open, with the input device's gate on its own port in_gate.

    The input device is every transistor whose gate is on in: one instance, M1, in the
    schematic, and its fingers, numbered by Magic, in an extracted netlist. No other
    transistor has its gate on in, so all of them must be of one model.
    """
    header = tia_lines[0].split()
    if header[:3] != [".subckt", "tia", "in"]:
        raise BenchError(f"unexpected tia header: {tia_lines[0]}")
    lines = [" ".join([".subckt", "tia_open", "in", "in_gate"] + header[3:])]
    models = set()
    for line in tia_lines[1:]:
        fields = line.split()
        model = transistor_model(fields)
        if model is not None and fields[2] == "in":
            fields[2] = "in_gate"
            line = " ".join(fields)
            models.add(model)
        lines.append(line)
    if len(models) != 1:
        raise BenchError("expected the input device's gate on in, of one model; "
                         f"found {len(models)} models there: {sorted(models)}")
    return lines


def front_end(afe_text):
    """The afe subcircuit as afe_open: the TIA opened, the gain detector's outputs set apart.

    afe_open's ports are the afe's with the TIA's input (core) and the input device's gate
    (core_gate) after pad, and the nets in DRIVEN before vdd, for the bench to drive. The
    gain detector's own outputs go to nets of their own, so it stays only a load on hold and
    td_f.
    """
    lines = subcircuit(afe_text, "afe")
    header = lines[0].split()
    if header[2] != "pad" or header[-2:] != ["vdd", "vss"]:
        raise BenchError(f"unexpected afe header: {lines[0]}")
    ports = ["pad", "core", "core_gate"] + header[3:-2] + list(DRIVEN) + ["vdd", "vss"]
    body = []
    tia = gain = 0
    for line in lines[1:-1]:
        fields = line.split()
        cell = fields[-1].lower() if fields and fields[0].upper().startswith("X") else None
        if cell == "tia":
            if fields[1] != "core":
                raise BenchError(f"the afe's TIA input is not core: {line}")
            line = " ".join([fields[0], "core", "core_gate"] + fields[2:-1] + ["tia_open"])
            tia += 1
        elif cell == "gain_det":
            nodes = [f"gd_{node}" if node in DRIVEN else node for node in fields[1:-1]]
            if nodes == fields[1:-1]:
                raise BenchError(f"the afe's gain detector drives none of {', '.join(DRIVEN)}")
            line = " ".join([fields[0]] + nodes + [fields[-1]])
            gain += 1
        body.append(line)
    if tia != 1 or gain != 1:
        raise BenchError(f"expected one tia and one gain_det in the afe, found {tia} and {gain}")
    return [" ".join([".subckt", "afe_open"] + ports)] + body + [".ends afe_open"]


def os_bits(code):
    """The offset DAC's pins os5 to os0 for a code of 0 to 63."""
    if not 0 <= code < 64:
        raise BenchError(f"offset DAC code {code} is outside 0 to 63")
    return [(f"os{bit}", (code >> bit) & 1) for bit in range(5, -1, -1)]


def transistor_model(fields):
    """The kit model of a transistor instance line (drain, gate, source, bulk, model), else None."""
    if len(fields) < 6 or not fields[0].upper().startswith("X"):
        return None
    model = fields[5].lower()
    if re.match(r"sky130_fd_pr__[np]fet_", model):
        return model
    return None


def deck(header, netlist, open_file, afe_file, vdd, others=()):
    others_lines = "".join(f".include {path}\n" for path in others)
    os_lines = "".join(f"V{pin} {pin} 0 {vdd if level else 0}\n" for pin, level in os_bits(OS_CODE))
    text = f"""ANCOR tia loop gain by Tian's method at both gains, with the front end on ta and td
.include {header}
.include {netlist}
{others_lines}.include {open_file}
.include {afe_file}

Vdd vdd 0 {vdd}
Vg g_low 0 0
Vgb g_low_b 0 {vdd}
* hold_rst low: the hold is let go, as within a burst
Vhr hold_rst 0 0
Vrst burst_rst 0 0
Vck ck_e 0 0
* offset DAC at code {OS_CODE}
{os_lines}
* photodiode, bond wire and pad
Ipd 0 pd 0
Cpd pd 0 0.8p
Lbw pd pad 1n
Xfe pad in in_gate burst_rst ck_e os5 os4 os3 os2 os1 os0 lo_p lo_n g_low g_low_b hold_rst vdd 0 afe_open

* the two slicers and the lane's wire loads on lo_p and lo_n, one clock phase each
Xslice_even lo_n lo_p ck_low q_even qb_even vdd 0 slicer
Xslice_odd lo_n lo_p ck_high q_odd qb_odd vdd 0 slicer
Vck_low ck_low 0 0
Vck_high ck_high 0 {vdd}
Cw_lop lo_p 0 15f
Cw_lon lo_n 0 15f

* probe: voltage source in the loop, current source into the amplifier side
Vi in_gate in dc 0 ac 0
Ii 0 in_gate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
"""
    for gain, low in GAINS:
        if low:
            text += f"alter Vg dc = {vdd}\nalter Vgb dc = 0\n"
        text += f"""
* {gain} gain: voltage injection, then current injection
alter Vi acmag = 1
alter Ii acmag = 0
ac dec 100 1e6 2e10
set volt_plot = $curplot
alter Vi acmag = 0
alter Ii acmag = 1
ac dec 100 1e6 2e10
let vv = {{$volt_plot}}.v(in_gate)
let iv = {{$volt_plot}}.i(Vi)
let vc = v(in_gate)
let ic = i(Vi)
let vv_re = real(vv)
let vv_im = imag(vv)
let iv_re = real(iv)
let iv_im = imag(iv)
let vc_re = real(vc)
let vc_im = imag(vc)
let ic_re = real(ic)
let ic_im = imag(ic)
wrdata loop_{gain}.txt vv_re vv_im iv_re iv_im vc_re vc_im ic_re ic_im
"""
    text += ".endc\n.end\n"
    return text


def other_netlists(folder):
    """The netlists of the cells besides the TIA, for a configuration that holds the TIA alone."""
    folder = Path(folder).resolve()
    paths = []
    for cell in OTHERS:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"netlist {path} is missing")
        subcircuit(path.read_text(), cell)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematics", help="folder of the other cells' netlists, where "
                        "signoff's netlist holds the TIA alone")
    args = parser.parse_args(argv)
    others = other_netlists(args.schematics) if args.schematics else []
    leaves = ["tia"] if others else ["tia"] + OTHERS
    setup = environment.from_signoff(leaves, others + [AFE])
    header, netlist, folder, vdd = setup.header, setup.netlist, setup.folder, setup.vdd
    open_file = folder / "tia_open.spice"
    open_file.write_text("\n".join(open_loop(subcircuit(netlist.read_text(), "tia"))) + "\n")
    afe_file = folder / "afe_open.spice"
    afe_file.write_text("\n".join(front_end(AFE.read_text())) + "\n")
    # the gain detector's standard cells, which signoff's netlist of the TIA alone lacks
    others = others + [setup.stdcells.resolve()] if others else []
    ngspice.run(deck(header.resolve(), netlist.resolve(), open_file.name, afe_file.name, vdd, others),
                "loop", folder)

    for gain, _ in GAINS:
        frequency, vectors = loopgain.read_probe(folder / f"loop_{gain}.txt")
        result = loopgain.margins(frequency, loopgain.tian(*vectors))
        print(f"pm_{gain}_deg = {result.phase_margin_deg:.2f}")
        print(f"fc_{gain}_ghz = {result.crossover_hz / 1e9:.4f}")
        print(f"loop_peak_{gain} = {result.loop_peak:.4f}")
        if result.loop_peak_hz is not None:
            print(f"loop_peak_{gain}_ghz = {result.loop_peak_hz / 1e9:.3f}")
        if result.gain_margin_db is None:
            print(f"{gain} gain: the phase does not reach -180 deg below 20 GHz, no gain margin")
        else:
            print(f"gm_{gain}_db = {result.gain_margin_db:.2f}")
            print(f"f180_{gain}_ghz = {result.phase_crossover_hz / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, lane.LaneError, loopgain.LoopError, ngspice.NgspiceError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
