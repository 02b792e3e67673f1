#!/usr/bin/env python3
"""Plots the channel from photodiode current to TIA input current of a channel_loss run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ancor.waves import WaveError, read_wrdata  # noqa: E402

NYQUIST = 625e6
GAINS = ("high", "low")
DATA_FILE = "channel_loss.txt"


class ChannelError(ValueError):
    pass


def read_channel(path):
    """Frequency and the complex transfer of each gain from the bench's wrdata file."""
    names = [f"{gain}_{part}" for gain in GAINS for part in ("re", "im")]
    try:
        waves = read_wrdata(path, names, scale="frequency")
    except WaveError as error:
        raise ChannelError(str(error)) from None
    frequency = waves["frequency"]
    if frequency[0] <= 0:
        raise ChannelError(f"{path}: frequency must be positive, starts at {frequency[0]:g}")
    transfer = {gain: waves[f"{gain}_re"] + 1j * waves[f"{gain}_im"] for gain in GAINS}
    for gain, values in transfer.items():
        if not np.all(np.abs(values) > 0):
            raise ChannelError(f"{path}: the {gain}-gain transfer is zero somewhere")
    return frequency, transfer


def to_db(transfer):
    return 20 * np.log10(np.abs(transfer))


def value_at(frequency, level_db, at):
    """The curve at one frequency, interpolated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ChannelError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log(at), np.log(frequency), level_db))


def corner_frequency(frequency, level_db, drop=3.0):
    """First frequency where the curve falls drop dB below its value at the sweep's start."""
    frequency = np.asarray(frequency, dtype=float)
    relative = np.asarray(level_db, dtype=float) - level_db[0]
    below = np.flatnonzero(relative <= -drop)
    if below.size == 0:
        raise ChannelError(f"the transfer stays within {drop:g} dB of its start up to {frequency[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise ChannelError("the transfer is already down at the sweep's start")

    # straight line in log frequency between the two points around the crossing
    x0, x1 = np.log(frequency[index - 1]), np.log(frequency[index])
    y0, y1 = relative[index - 1], relative[index]
    return float(np.exp(x0 + (-drop - y0) * (x1 - x0) / (y1 - y0)))


def tia_view(run_cells):
    """The TIA's view in a run: extracted when signoff put Magic's TIA into its cells."""
    path = Path(run_cells)
    if not path.is_file():
        raise ChannelError(f"{path}: the run's cell file is missing")
    return "extracted TIA" if "* tia, extracted" in path.read_text() else "schematic"


def deck_figures(run_log):
    """The deck's own channel_* figures from its ngspice log."""
    path = Path(run_log)
    if not path.is_file():
        raise ChannelError(f"{path}: the run's log is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(channel_[a-z0-9_]+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ChannelError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


def check_against_deck(frequency, transfer, figures, tolerance_db=0.05, tolerance=0.01):
    """The curve's figures must match those that ngspice measured in the same run."""
    for gain in GAINS:
        names = [f"channel_nyquist_{gain}_db", f"channel_f3db_{gain}_ghz"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise ChannelError(f"the run printed no {', '.join(missing)}")
        level = to_db(transfer[gain])
        nyquist = value_at(frequency, level, NYQUIST)
        corner_ghz = corner_frequency(frequency, level) / 1e9
        if abs(nyquist - figures[names[0]]) > tolerance_db:
            raise ChannelError(f"{gain} gain: {nyquist:.3f} dB at 625 MHz from the curve, "
                               f"{figures[names[0]]:.3f} dB from the deck")
        if abs(corner_ghz / figures[names[1]] - 1) > tolerance:
            raise ChannelError(f"{gain} gain: -3 dB at {corner_ghz:.4f} GHz from the curve, "
                               f"{figures[names[1]]:.4f} GHz from the deck")


def plot(frequency, transfer, png, corner, view, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.5))
    colours = {"high": "tab:blue", "low": "tab:orange"}
    for gain in GAINS:
        level = to_db(transfer[gain])
        nyquist = value_at(frequency, level, NYQUIST)
        corner_hz = corner_frequency(frequency, level)
        axis.semilogx(frequency, level, color=colours[gain],
                      label=f"{gain} gain, −3 dB at {corner_hz / 1e9:.2f} GHz")
        axis.plot([NYQUIST], [nyquist], "o", color=colours[gain])
        offset = 10 if gain == "high" else -16
        axis.annotate(f"{nyquist:+.2f} dB", (NYQUIST, nyquist), textcoords="offset points",
                      xytext=(-62, offset), fontsize=9, color=colours[gain])
    axis.axvline(NYQUIST, color="0.5", linewidth=0.8, linestyle=":")
    axis.text(NYQUIST * 1.05, 0.02, "625 MHz", transform=axis.get_xaxis_transform(), fontsize=8,
              color="0.4")
    axis.axhline(-3, color="0.6", linewidth=0.6, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("TIA input current / photocurrent (dB)")
    axis.set_title(f"Channel from photodiode to TIA input, {corner}, {view}")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize=9)
    figure.text(0.99, 0.01, f"generated by tools/channel_plot.py from {source}", fontsize=6,
                color="0.5", ha="right", va="bottom")
    figure.tight_layout()
    figure.savefig(png, dpi=100, metadata={"Software": "tools/channel_plot.py", "Source": str(source)})
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of signoff sim, e.g. build/signoff/ds_channel_tt")
    parser.add_argument("png", type=Path)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(arguments)

    folder = options.run / "spec" / "channel_loss" / options.corner
    print(f"channel plot: reading run folder {folder}")
    try:
        frequency, transfer = read_channel(folder / DATA_FILE)
        view = tia_view(folder / "cells.spice")
        check_against_deck(frequency, transfer, deck_figures(folder / "run.log"))
        for gain in GAINS:
            level = to_db(transfer[gain])
            peak = np.argmax(level)
            print(f"{gain} gain: {value_at(frequency, level, NYQUIST):+.3f} dB at 625 MHz, "
                  f"-3 dB at {corner_frequency(frequency, level) / 1e9:.3f} GHz, "
                  f"largest {level[peak] - level[0]:+.2f} dB at {frequency[peak] / 1e9:.2f} GHz")
        options.png.parent.mkdir(parents=True, exist_ok=True)
        plot(frequency, transfer, options.png, options.corner, view, options.run)
    except ChannelError as error:
        print(f"channel plot failed: {error}", file=sys.stderr)
        return 1
    print(f"channel plot ({view}): {options.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
