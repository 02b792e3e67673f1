import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import channel_plot  # noqa: E402

# first-order low passes, 1 GHz at high gain and 2 GHz at low, 20 points a decade
LOWPASS = ROOT / "tests" / "cases" / "datasheet" / "channel_lowpass.txt"
# the same low passes' figures as ngspice prints them
LOWPASS_LOG = ROOT / "tests" / "cases" / "datasheet" / "channel_lowpass.log"


def run_folder(tmp_path, data=LOWPASS, cells="* The cells of bench channel_loss\n* tia, extracted by Magic\n",
               log=LOWPASS_LOG.read_text()):
    folder = tmp_path / "run" / "spec" / "channel_loss" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(data, folder / channel_plot.DATA_FILE)
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text(cells)
    return tmp_path / "run"


def test_low_pass_loss_at_nyquist_and_corner():
    frequency, transfer = channel_plot.read_channel(LOWPASS)
    high = channel_plot.to_db(transfer["high"])
    low = channel_plot.to_db(transfer["low"])
    assert channel_plot.value_at(frequency, high, 625e6) == pytest.approx(-1.4321, abs=0.01)
    assert channel_plot.value_at(frequency, low, 625e6) == pytest.approx(-0.4047, abs=0.01)
    # 3 dB rather than 3.0103 dB puts the point 0.23 % below the pole
    assert channel_plot.corner_frequency(frequency, high) == pytest.approx(0.9977e9, rel=0.01)
    assert channel_plot.corner_frequency(frequency, low) == pytest.approx(1.9953e9, rel=0.01)


def test_corner_is_taken_from_the_start_of_the_sweep():
    frequency = np.logspace(7, 10, 31)
    level = 6.0 - 10 * np.log10(1 + (frequency / 1e9) ** 2)
    assert channel_plot.corner_frequency(frequency, level) == pytest.approx(0.9977e9, rel=0.01)


def test_flat_channel_has_no_corner():
    frequency = np.logspace(7, 10, 31)
    with pytest.raises(channel_plot.ChannelError, match="stays within"):
        channel_plot.corner_frequency(frequency, np.zeros(31))


def test_nyquist_outside_the_sweep_fails():
    frequency = np.logspace(9, 10, 11)
    with pytest.raises(channel_plot.ChannelError, match="outside the sweep"):
        channel_plot.value_at(frequency, np.zeros(11), 625e6)


def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(channel_plot.ChannelError, match="no such wrdata file"):
        channel_plot.read_channel(tmp_path / "absent.txt")
    lines = LOWPASS.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    with pytest.raises(channel_plot.ChannelError, match="low_im"):
        channel_plot.read_channel(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:5] + [lines[5].replace("e-01", "e-O1", 1)] + lines[6:]) + "\n")
    with pytest.raises(channel_plot.ChannelError, match="not a number"):
        channel_plot.read_channel(garbled)


def test_plot_of_a_run_folder(tmp_path, capsys):
    run = run_folder(tmp_path)
    png = tmp_path / "channel.png"
    assert channel_plot.main([str(run), str(png)]) == 0
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")) == (700, 450)
    assert png.stat().st_size < 100_000
    printed = capsys.readouterr().out
    assert str(run / "spec" / "channel_loss" / "tt") in printed
    assert "-1.43" in printed and "extracted TIA" in printed


def test_curve_and_deck_must_agree(tmp_path):
    frequency, transfer = channel_plot.read_channel(LOWPASS)
    figures = channel_plot.deck_figures(LOWPASS_LOG)
    channel_plot.check_against_deck(frequency, transfer, figures)
    for name, value in (("channel_f3db_high_ghz", 2 * 0.997628), ("channel_nyquist_low_db", 0.404664)):
        with pytest.raises(channel_plot.ChannelError, match="from the deck"):
            channel_plot.check_against_deck(frequency, transfer, {**figures, name: value})
    without = {name: value for name, value in figures.items() if name != "channel_f3db_low_ghz"}
    with pytest.raises(channel_plot.ChannelError, match="printed no channel_f3db_low_ghz"):
        channel_plot.check_against_deck(frequency, transfer, without)


def test_failed_deck_stops_the_plot(tmp_path):
    run = run_folder(tmp_path, log="channel_loss: a high-gain measurement failed\n")
    assert channel_plot.main([str(run), str(tmp_path / "channel.png")]) == 1
    assert not (tmp_path / "channel.png").exists()


def test_schematic_run_is_named_so(tmp_path):
    run = run_folder(tmp_path, cells="* The cells of bench channel_loss\n* tia\n")
    assert channel_plot.tia_view(run / "spec" / "channel_loss" / "tt" / "cells.spice") == "schematic"


def test_run_without_data_fails(tmp_path):
    (tmp_path / "run").mkdir()
    assert channel_plot.main([str(tmp_path / "run"), str(tmp_path / "channel.png")]) == 1
    assert not (tmp_path / "channel.png").exists()
