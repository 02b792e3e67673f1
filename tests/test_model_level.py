import math
import re
import subprocess
from pathlib import Path

import pytest

from tests import verilate

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tests/model/level_lint.vlt", "model/params.sv", "model/level_det.sv",
           "model/gain_det.sv", "tests/model/level_tb.sv"]
PARAMS = ROOT / "tests/cases/level_model_params.txt"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
UI = 800e-12


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return verilate.build(tmp_path_factory.mktemp("level_tb"), "level_tb",
                          [ROOT / source for source in SOURCES])


def params_file(tmp_path, **changes):
    """The unit cases' parameters with some values changed (None drops a line)."""
    lines = []
    for line in PARAMS.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in changes:
            if changes[fields[0]] is None:
                continue
            line = f"{fields[0]} {changes[fields[0]]}"
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def parameter(name):
    for line in PARAMS.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == name:
            return float(fields[1])
    raise AssertionError(f"{PARAMS} has no {name}")


def run(bench, case, params):
    return subprocess.run([str(bench), f"+params={params}", f"+case={case}"],
                          capture_output=True, text=True, timeout=120)


def figures(bench, case, params):
    result = run(bench, case, params)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "done" in result.stdout.split(), f"case {case} did not finish"
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.mark.parametrize("width_ui, rises", [(12, 6), (10, 5)])
def test_hold_rst_lasts_the_quantised_width(bench, tmp_path, width_ui, rises):
    found = figures(bench, "hold_rst", params_file(tmp_path, gain_hold_rst_ui=width_ui))
    assert found["hold_rst_in_reset"] == 1
    assert found["hold_rst_released"] == 0
    assert found["hold_rst_rises"] == rises
    assert 2 * (rises - 1) < found["hold_rst_width_ui"] <= 2 * rises


def test_trip_on_a_slow_ramp_at_the_trip_level(bench, tmp_path):
    trip = parameter("gain_trip")
    found = figures(bench, "ramp", PARAMS)
    assert found["trip_difference"] == pytest.approx(trip, abs=1e-3)
    assert found["trip_difference"] >= trip
    release = trip - parameter("gain_hysteresis")
    assert found["release_difference"] == pytest.approx(release, abs=1e-3)
    assert found["g_low_edges"] == 1


def test_g_low_follows_the_trip_by_the_latch_delay(bench, tmp_path):
    delay = 1.2e-9
    found = figures(bench, "ramp", params_file(tmp_path, gain_latch_delay=delay))
    # the ramp starts 5 mV below the trip at 2.5 mV/ns, 2 ns after the start
    crossing = 2e-9 + 5e-3 / 2.5e6
    assert found["g_low_rise_ps"] * 1e-12 - crossing == pytest.approx(delay, abs=40e-12)


def test_no_trip_just_below_the_trip_level(bench):
    found = figures(bench, "ramp_short", PARAMS)
    assert found["g_low_edges"] == 0
    assert found["trip_difference"] < 0


def test_no_trip_after_the_window(bench):
    assert figures(bench, "early", PARAMS)["g_low_edges"] == 1
    late = figures(bench, "late", PARAMS)
    assert late["trip_difference"] > parameter("gain_trip")
    assert late["g_low_edges"] == 0


def resting_point(rest_error, drift, released_ui):
    """held - ta where the closed hold rests, released_ui after its release."""
    share = math.log(max(released_ui, 32) / 32) / math.log(16384 / 32)
    return rest_error + 2 * drift / parameter("level_follower_gain") * share


def test_attack_reaches_95_percent_in_three_time_constants(bench):
    found = figures(bench, "attack", PARAMS)
    assert found["attack_fraction_3tau"] == pytest.approx(1 - math.exp(-3), abs=2e-3)
    # released about 8 UI before, ahead of any drift
    expected = resting_point(parameter("level_rest_error"), parameter("level_drift"),
                             found["released_ui"])
    assert found["released_ui"] == pytest.approx(7.9, abs=0.2)
    assert found["held_minus_ta"] == pytest.approx(expected, abs=1e-5)
    gain, shift = parameter("level_follower_gain"), parameter("level_follower_shift")
    assert found["ta_f"] == pytest.approx(gain * 1.28 + shift, abs=1e-6)
    assert found["hold"] == pytest.approx(gain * (1.28 + found["held_minus_ta"]) + shift, abs=1e-6)
    assert found["threshold_minus_middle"] == pytest.approx(0, abs=1e-4)
    assert found["droop_v_per_s"] == pytest.approx(parameter("level_droop"), rel=0.02)


@pytest.mark.parametrize("rest_error, drift", [(-3e-3, -2e-3), (-8e-3, 1.5e-3), (2e-3, 0.0)])
def test_resting_error_and_drift_on_a_steady_one(bench, tmp_path, rest_error, drift):
    found = figures(bench, "rest", params_file(tmp_path, level_rest_error=rest_error,
                                                 level_drift=drift))
    assert found["rest_held_minus_ta"] == pytest.approx(rest_error, abs=2e-5)
    assert found["rest_drift"] == pytest.approx(drift, abs=5e-5)
    # the log of the time puts 1024 UI at 5/9 of the way from 32 UI to 16384 UI
    assert found["rest_held_minus_ta_1024"] == pytest.approx(
        resting_point(rest_error, drift, 1024), abs=5e-5)


def test_threshold_time_constant(bench, tmp_path):
    # the hold snaps back to ta, so the threshold's own step response is seen
    found = figures(bench, "threshold", params_file(tmp_path, level_track_tau=1e-12))
    assert found["threshold_fraction_1tau"] == pytest.approx(1 - math.exp(-1), abs=5e-3)


def test_hold_tracks_ta_with_its_time_constant(bench):
    found = figures(bench, "track", PARAMS)
    assert found["track_fraction_1tau"] == pytest.approx(1 - math.exp(-1), abs=5e-3)


@pytest.mark.parametrize("changes", [{"level_attack": 1.0}, {"gain_trip": 0.9},
                                     {"gain_hold_rst_ui": 80}, {"level_threshold_tau": None},
                                     {"level_rest_error": None}, {"level_drift": 0.3}])
def test_bad_or_missing_parameter_fails_the_run(bench, tmp_path, changes):
    result = run(bench, "attack", params_file(tmp_path, **changes))
    assert result.returncode != 0


def test_ta_outside_the_characterised_range_fails_the_run(bench):
    result = run(bench, "overload", PARAMS)
    assert result.returncode != 0
    assert "outside" in result.stdout + result.stderr
