#!/usr/bin/env python3
"""Offset at the limiting-amplifier input, before trim and after the calibration's search."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ancor import environment, lane, ngspice, offset  # noqa: E402
from ancor.waves import WaveError  # noqa: E402

AFE = Path(__file__).resolve().parent.parent / "spice/afe.spice"
AFE_LEAVES = ["rx_pad", "tia", "level_det", "gain_det", "lim_amp", "os_dac", "bias"]


def main():
    bench = environment.from_signoff(AFE_LEAVES, [AFE])
    log = ngspice.run(offset.deck(bench), "offset", bench.folder)
    code, steps = offset.search_steps(log)
    print("offset search: " + ", ".join(f"{c}:{s:+d}" for c, s in steps))
    offset.search_states(log, bench.vdd)
    offset.check_range(code, steps)

    _, windows, _, _ = offset.schedule()
    wave = offset.read_run(bench.folder / "offset.txt")
    figures = offset.figures(wave, windows, bench.vdd)
    trimmed = offset.trimmed(figures["dark"], figures["held"])

    print(f"os_code = {code}")
    for name in ("dark_la", "untrimmed", "dark", "held", "held_swing", "hold_error"):
        print(f"{name}_mv = {figures[name] * 1e3:.4f}")
    print(f"trimmed_mv = {trimmed * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (offset.OffsetError, ngspice.NgspiceError, lane.LaneError, WaveError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
