#!/usr/bin/env python3
"""TIA loop gain at both gains by Tian's method, opened at the gate of the input device."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ancor import environment, lane, loopgain, ngspice  # noqa: E402

# level detector followers and hold switch on ta, follower on td
LOAD_TA = "50f"
LOAD_TD = "50f"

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


def transistor_model(fields):
    """The kit model of a transistor instance line (drain, gate, source, bulk, model), else None."""
    if len(fields) < 6 or not fields[0].upper().startswith("X"):
        return None
    model = fields[5].lower()
    if re.match(r"sky130_fd_pr__[np]fet_", model):
        return model
    return None


def deck(header, netlist, open_file, vdd, pad=None):
    pad_line = f".include {pad}\n" if pad is not None else ""
    text = f"""ANCOR tia loop gain by Tian's method at both gains
.include {header}
.include {netlist}
{pad_line}.include {open_file}

Vdd vdd 0 {vdd}
Vg g_low 0 0
Vgb g_low_b 0 {vdd}

* photodiode, bond wire and pad
Ipd 0 pd 0
Cpd pd 0 0.8p
Lbw pd pad 1n
Xpad pad in vdd 0 rx_pad

Xtia in in_gate ta td g_low g_low_b vdd 0 tia_open
Cta ta 0 {LOAD_TA}
Ctd td 0 {LOAD_TD}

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


def pad_netlist(path):
    """The pad's netlist, for a configuration that holds the TIA alone."""
    pad = Path(path).resolve()
    if not pad.is_file():
        raise BenchError(f"pad netlist {path} is missing")
    subcircuit(pad.read_text(), "rx_pad")
    return pad


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pad", help="the pad's netlist, where signoff's netlist holds the TIA alone")
    args = parser.parse_args(argv)
    pad = pad_netlist(args.pad) if args.pad else None
    leaves = ["tia"] if pad else ["rx_pad", "tia"]
    setup = environment.from_signoff(leaves, [pad] if pad else [])
    header, netlist, folder, vdd = setup.header, setup.netlist, setup.folder, setup.vdd
    open_file = folder / "tia_open.spice"
    open_file.write_text("\n".join(open_loop(subcircuit(netlist.read_text(), "tia"))) + "\n")
    ngspice.run(deck(header.resolve(), netlist.resolve(), open_file.name, vdd, pad), "loop", folder)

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
