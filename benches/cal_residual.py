#!/usr/bin/env python3
"""Calibration residual: the quiet payload's eye middle at the LA input against the dark
resting value that power-up calibration trims, on the front end at one corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ancor import cal_residual, environment, lane, offset  # noqa: E402
from ancor.waves import WaveError  # noqa: E402

AFE_LEAVES = ["rx_pad", "tia", "level_det", "gain_det", "lim_amp", "os_dac", "bias"]


def main():
    bench = environment.from_signoff(AFE_LEAVES, [cal_residual.AFE])
    log = lane.run_ngspice(cal_residual.rest_deck(bench), "rest", bench)
    rest = cal_residual.rest_value(log, bench.vdd)
    lane.run_ngspice(cal_residual.burst_deck(bench, "burst.txt"), "burst", bench)
    figures = cal_residual.figures(cal_residual.read_run(bench.folder / "burst.txt"), rest)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cal_residual.ResidualError, offset.OffsetError, lane.LaneError, WaveError, ValueError) as error:
        print(f"calibration residual bench failed: {error}", file=sys.stderr)
        sys.exit(1)
