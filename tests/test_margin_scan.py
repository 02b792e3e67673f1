import math
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import margin_scan  # noqa: E402
from ancor import model_run  # noqa: E402
from ancor.pattern import UI  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUN_LOG = CASES / "datasheet" / "model_command.log"
PARAMS = CASES / "model_params.txt"

# Stands in for the model testbench. Bursts mode gives burst k k % 2 payload errors, a settled
# margin of 30 - k mV and low gain above 100 uA. Pattern mode writes la at +20 mV for a "0"
# and -500 ohm times the current for a "1", flat over the middle of each UI.
FAKE_BENCH = r"""#!/usr/bin/env python3
import sys
args = dict(item[1:].split("=", 1) for item in sys.argv[1:])
if args["mode"] == "bursts":
    powers = [float(line) for line in open(args["bursts"])]
    with open(args["results"], "w") as out:
        out.write("# index power_uapp valid_ui payload_errors g_low settled_margin_mv comparison_mv "
                  "rst_rise_ui rst_fall_ui\n")
        for index, power in enumerate(powers):
            out.write(f"{index} {power * 1e6:.4f} {2 + index} {index % 2} {int(power > 100e-6)} "
                      f"{30 - index} 100 1.5 1.5\n")
    print("os_code = 37\ncal_fail = 0\nbursts_run = %d\nwindow_violations = 0" % len(powers))
else:
    if args["os_code"] != "37":
        sys.exit("os_code not passed on")
    rows = [line.split() for line in open(args["pattern"])]
    with open(args["la_trace"], "w") as out:
        for n, (bit, current, _) in enumerate(rows):
            level = -500 * float(current) if bit == "1" else 0.02
            for part in (0.1, 0.9):
                out.write(f"{(n + part) * 800:.1f} {level:.6g}\n")
    print("uis = %d\nwindow_violations = 0" % len(rows))
"""


def fake_binary(folder):
    path = folder / "fake_model_tb"
    path.write_text(FAKE_BENCH)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def flat_trace(bits, levels):
    """la flat over the middle 80 % of each UI, linear across each boundary."""
    times = [(n + part) * UI for n in range(len(bits)) for part in (0.1, 0.9)]
    values = [level for level in levels for _ in (0, 1)]
    return np.array(times), np.array(values)


def test_powers_are_log_spaced_to_the_largest_current():
    powers = margin_scan.scan_powers(20e-6, 2e-3, 20, extra=[40e-6, 5e-3])
    assert len(powers) == 21 and 40e-6 in powers
    assert powers[0] == 20e-6 and powers[-1] == 2e-3
    grid = [value for value in powers if value != 40e-6]
    assert np.allclose(np.diff(np.log10(grid)), 2 / 19)
    with pytest.raises(margin_scan.ScanError):
        margin_scan.scan_powers(2e-3, 20e-6, 20)
    with pytest.raises(margin_scan.ScanError):
        margin_scan.scan_powers(20e-6, 2e-3, 1)


def test_run_log_gives_eye_centre_and_trip(tmp_path):
    assert margin_scan.read_run_log(RUN_LOG) == {"sample_delay_ps": 850.0, "trip_level_uapp": 148.8334}
    cut = tmp_path / "command.log"
    cut.write_text("".join(line for line in RUN_LOG.read_text().splitlines(True)
                           if not line.startswith("sample_delay_ps")))
    with pytest.raises(margin_scan.ScanError, match="sample_delay_ps"):
        margin_scan.read_run_log(cut)
    with pytest.raises(margin_scan.ScanError, match="missing"):
        margin_scan.read_run_log(tmp_path / "absent.log")


def test_scan_refuses_silenced_noise(tmp_path):
    assert margin_scan.noisy_params(PARAMS)["tia_current_max"] == 2e-3
    quiet = tmp_path / "params_noiseless.txt"
    model_run.noiseless_params(PARAMS, quiet)
    with pytest.raises(margin_scan.ScanError, match="noise on"):
        margin_scan.noisy_params(quiet)


def test_worst_eye_is_the_smallest_burst_eye():
    pattern = margin_scan.ScanPattern(40e-6, 2)
    levels = [-0.02 if bit else 0.02 for bit in pattern.bits]
    # one weak "1" in the second burst's payload
    weak = pattern.bursts[1].payload.start + pattern.bits[pattern.bursts[1].payload.start:].index(1)
    levels[weak] = -0.012
    t, la = flat_trace(pattern.bits, levels)
    assert margin_scan.worst_eye(t, la, pattern.bits, pattern.bursts) == pytest.approx(0.032, abs=1e-6)
    assert margin_scan.worst_eye(t, la, pattern.bits, pattern.bursts[:1]) == pytest.approx(0.040, abs=1e-6)


def test_scan_pattern_layout():
    pattern = margin_scan.ScanPattern(80e-6, 3)
    assert len(pattern.bursts) == 3
    assert [burst.first for burst in pattern.bursts] == [24, 24 + 96 + 16, 24 + 2 * (96 + 16)]
    assert all(len(burst.payload) == 64 for burst in pattern.bursts)
    assert max(pattern.currents) == 80e-6 and len(pattern) == 24 + 3 * 96 + 2 * 16 + 24
    with pytest.raises(margin_scan.ScanError):
        margin_scan.ScanPattern(80e-6, 0)


def test_points_through_a_stand_in_bench(tmp_path):
    binary = fake_binary(tmp_path)
    points = margin_scan.scan(PARAMS, tmp_path / "scan", [40e-6, 80e-6, 400e-6], 4, 850.0, 1,
                              binary=binary)
    assert [point.power_uapp for point in points] == pytest.approx([40, 80, 400])
    assert [point.payload_errors for point in points] == [2, 2, 2]
    assert [point.payload_bits for point in points] == [256, 256, 256]
    assert [point.g_low_bursts for point in points] == [0, 0, 4]
    # eye: 20 mV above zero for a "0", 500 ohm times the current below for a "1"
    assert [point.eye_mv for point in points] == pytest.approx([40.0, 60.0, 220.0], abs=1e-3)
    assert all(point.os_code == 37 and point.valid_ui_worst == 5 for point in points)
    assert all(point.settled_margin_mv_min == 27.0 for point in points)


def test_failed_bench_run_stops_the_scan(tmp_path):
    binary = tmp_path / "failing_model_tb"
    binary.write_text("#!/bin/sh\necho 'model_tb: cannot open' >&2\nexit 1\n")
    binary.chmod(0o755)
    with pytest.raises(model_run.ModelError, match="failed"):
        margin_scan.scan(PARAMS, tmp_path / "scan", [40e-6], 2, 850.0, 1, binary=binary)


def points_with_errors(errors):
    return [margin_scan.Point(power, 8, count, 512, 50.0, 0, 2, 12.5, 40)
            for power, count in zip([20, 40, 80, 160, 320, 640], errors)]


def test_error_free_span():
    assert margin_scan.error_free_span(points_with_errors([0] * 6)) == (20, 640)
    assert margin_scan.error_free_span(points_with_errors([3, 0, 0, 0, 1, 0])) == (40, 160)
    assert margin_scan.error_free_span(points_with_errors([1] * 6)) is None


def test_csv_round_trip_and_garbled_csv(tmp_path):
    points = points_with_errors([0, 1, 0, 0, 0, 0])
    points[2] = margin_scan.Point(80, 8, 0, 512, math.nan, 0, 2, 12.5, 40)
    path = tmp_path / "scan.csv"
    margin_scan.write_csv(points, path)
    back = margin_scan.read_csv(path)
    assert [point.payload_errors for point in back] == [0, 1, 0, 0, 0, 0]
    assert math.isnan(back[2].eye_mv) and back[1].eye_mv == 50.0
    assert back[0].settled_margin_mv_min == 12.5 and back[0].os_code == 40
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + [lines[3].replace("512", "five hundred")]) + "\n")
    with pytest.raises(margin_scan.ScanError, match="unreadable"):
        margin_scan.read_csv(path)
    path.write_text("power,errors\n20,0\n")
    with pytest.raises(margin_scan.ScanError, match="header"):
        margin_scan.read_csv(path)


def test_plot_marks_the_sensitivity_point(tmp_path):
    points = points_with_errors([0] * 6)
    png = tmp_path / "scan.png"
    margin_scan.plot(points, png, "tt", 148.8, "build/signoff/margin_tt/spec/model/tt")
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")) == (700, 450)
    assert png.stat().st_size < 100_000
    with pytest.raises(margin_scan.ScanError, match="no point at 40"):
        margin_scan.plot(points[2:], tmp_path / "other.png", "tt", None, "run")
