import math
from pathlib import Path

import numpy as np
import pytest

from ancor import noise

TOTALS = Path(__file__).parent / "cases" / "noise_totals.txt"
INSTANCES = {"xtia": "tia", "xlevel": "level_det", "xpad": "rx_pad"}


def log_grid(start, stop, per_decade=50):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def write_spectrum(path, frequency, density, scale="frequency"):
    lines = [f" {scale} onoise_spectrum"]
    lines += [f" {f:.10e} {d:.10e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


# integration

def test_white_noise_known_integral():
    frequency = log_grid(1.25e6, 1.25e9)
    density = np.full(frequency.size, 3e-9)
    expected = 3e-9 * math.sqrt(1.25e9 - 1.25e6)
    assert noise.integrate_psd(frequency, density, 1.25e9) == pytest.approx(expected, rel=1e-6)


def test_white_noise_stops_inside_a_segment():
    frequency = log_grid(1e6, 1e9, per_decade=7)
    density = np.full(frequency.size, 1e-9)
    expected = 1e-9 * math.sqrt(5e8 - 1e6)
    assert noise.integrate_psd(frequency, density, 5e8) == pytest.approx(expected, rel=1e-6)


def test_flicker_noise_known_integral():
    frequency = log_grid(1e6, 1e9, per_decade=5)
    density = np.sqrt(1e-10 / frequency)
    expected = math.sqrt(1e-10 * math.log(1e3))
    assert noise.integrate_psd(frequency, density, 1e9) == pytest.approx(expected, rel=1e-6)


def test_rising_noise_weighs_the_top():
    frequency = log_grid(1e6, 1e9)
    rising = 1e-9 * frequency / 1e9
    # density^2 grows as f^2, so the integral is f^3 / 3 / 1e18 times 1e-18
    expected = math.sqrt(1e-18 * (1e27 - 1e18) / 3 / 1e18)
    assert noise.integrate_psd(frequency, rising, 1e9) == pytest.approx(expected, rel=1e-6)


def test_short_spectrum_fails():
    frequency = log_grid(1e6, 1e9)
    with pytest.raises(noise.NoiseError, match="short of"):
        noise.integrate_psd(frequency, np.full(frequency.size, 1e-9), 1.25e9)


def test_limit_below_spectrum_fails():
    frequency = log_grid(1e6, 1e9)
    with pytest.raises(noise.NoiseError, match="below"):
        noise.integrate_psd(frequency, np.full(frequency.size, 1e-9), 1e5)


# files

def test_spectrum_file_round_trip(tmp_path):
    frequency = log_grid(1.25e6, 1.25e9)
    path = write_spectrum(tmp_path / "spectrum.txt", frequency, np.full(frequency.size, 2e-9))
    read_frequency, density = noise.read_spectrum(path)
    assert read_frequency[-1] == pytest.approx(1.25e9)
    assert noise.integrate_psd(read_frequency, density, 1.25e9) == pytest.approx(
        2e-9 * math.sqrt(1.25e9 - 1.25e6), rel=1e-6)


def test_spectrum_of_a_transient_fails(tmp_path):
    path = write_spectrum(tmp_path / "spectrum.txt", [1, 2, 3], [1e-9] * 3, scale="time")
    with pytest.raises(noise.NoiseError, match="frequency"):
        noise.read_spectrum(path)


def test_negative_density_fails(tmp_path):
    path = write_spectrum(tmp_path / "spectrum.txt", [1e6, 2e6, 3e6], [1e-9, -1e-9, 1e-9])
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no such"):
        noise.read_spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "no values"),
    ("onoise_total 0.1\n", "not 'name = number'"),
    ("onoise_total = abc\n", "not a number"),
    ("onoise_total = nan\n", "is nan"),
    ("onoise_total = 0.1\nonoise_total = 0.2\n", "twice"),
])
def test_garbled_assignments_fail(tmp_path, text, message):
    path = tmp_path / "totals.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_assignments(path)


def test_missing_totals_fail(tmp_path):
    with pytest.raises(noise.NoiseError, match="no such"):
        noise.read_assignments(tmp_path / "absent.txt")


# contributors

def test_devices_leave_out_their_sources():
    totals = noise.read_assignments(TOTALS)
    devices = noise.device_totals(totals)
    assert set(devices) == {"xtia.xm1", "xpad.xd1.xd1", "xlevel.xr1.x0", "xpad.xr1"}
    assert devices["xtia.xm1"] == pytest.approx(0.04)
    # body and head of one resistor add as powers
    assert devices["xlevel.xr1.x0"] == pytest.approx(0.05)
    assert noise.check_sum(devices, totals["onoise_total"]) == pytest.approx(0.067082, rel=1e-5)


def test_blocks_add_as_powers():
    devices = {"xtia.xm1": 0.03, "xtia.xm2": 0.04, "xpad.xr1": 0.01}
    blocks = noise.block_totals(devices, INSTANCES)
    assert blocks == pytest.approx({"tia": 0.05, "rx_pad": 0.01})


def test_device_outside_the_blocks_fails():
    with pytest.raises(noise.NoiseError, match="no known block"):
        noise.block_totals({"xother.xm1": 0.01}, INSTANCES)


def test_totals_that_do_not_add_up_fail():
    devices = {"xtia.xm1": 0.03, "xtia.xm2": 0.04}
    with pytest.raises(noise.NoiseError, match="adds up"):
        noise.check_sum(devices, 0.1)


def test_no_devices_fail():
    with pytest.raises(noise.NoiseError, match="no device"):
        noise.device_totals({"onoise_total": 0.1, "inoise_total": 1e-7})


# sensitivity

@pytest.mark.parametrize("ber, q", [(1e-12, 7.0345), (1e-9, 5.9978), (1e-3, 3.0902)])
def test_q_for_known_ber(ber, q):
    assert noise.q_for_ber(ber) == pytest.approx(q, abs=2e-4)


def test_q_to_current_without_jitter():
    # 2 Q sigma peak to peak
    assert noise.sensitivity_pp(0.3e-6, 7.0345, 10e-12, 0.0) == pytest.approx(4.2207e-6, rel=1e-4)


def test_jitter_adds_in_quadrature():
    slope = 0.05 / 1e-11
    expected = 2 * 7 * 1e-6 / math.sqrt(1 - (2 * 7 * 0.05) ** 2)
    assert noise.sensitivity_pp(1e-6, 7, 1e-11, slope) == pytest.approx(expected, rel=1e-9)
    assert noise.sensitivity_pp(1e-6, 7, 1e-11, slope) > noise.sensitivity_pp(1e-6, 7, 1e-11, 0)


def test_shot_noise_known_answer():
    # with no jitter, pp = Q (sigma + sqrt(sigma^2 + 2 q pp B)) gives pp = 2 Q sigma + 2 q B Q^2
    expected = 2 * 7 * 0.3e-6 + 2 * noise.ELECTRON * 1.25e9 * 49
    assert noise.sensitivity_pp(0.3e-6, 7, 0.0, 0.0, 1.25e9) == pytest.approx(expected, rel=1e-9)


def test_jitter_that_closes_the_eye_fails():
    with pytest.raises(noise.NoiseError, match="closes"):
        noise.sensitivity_pp(1e-6, 7, 1e-11, 1 / 1e-11)


def test_eye_slope_of_one_pole():
    tau = 100e-12
    bandwidth = 1 / (2 * math.pi * tau)
    assert noise.eye_slope(bandwidth, 800e-12) == pytest.approx(0.5 * math.exp(-4) / tau, rel=1e-9)
    # a slower pole leaves more slope at the eye centre
    assert noise.eye_slope(bandwidth / 2, 800e-12) > noise.eye_slope(bandwidth, 800e-12)


def test_zero_noise_fails():
    with pytest.raises(noise.NoiseError):
        noise.sensitivity_pp(0.0, 7, 1e-11, 0.0)


# the bench's post script

POST = Path(__file__).resolve().parent.parent / "benches" / "noise_post.py"


def run_post(folder):
    import os
    import subprocess
    import sys
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def bench_folder(tmp_path):
    frequency = log_grid(1.25e6, 1.25e9)
    # white output noise of 0.067082 V rms over the band, 100 kOhm to the output
    density = np.full(frequency.size, 0.067082039 / math.sqrt(1.25e9 - 1.25e6))
    write_spectrum(tmp_path / "noise_spectrum.txt", frequency, density)
    (tmp_path / "noise_totals.txt").write_text(TOTALS.read_text())
    (tmp_path / "noise_gain.txt").write_text("zt_lo_ohm = 1e5\nbw_lo_hz = 1e9\n")
    return tmp_path


def test_post_prints_budget_and_sensitivity(tmp_path):
    result = run_post(bench_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["budget_in_rms_ua"]) == pytest.approx(0.67082, rel=1e-4)
    # 2 Q sigma, plus 0.3 % for jitter and shot noise at this bandwidth
    assert float(figures["sens_uapp"]) == pytest.approx(2 * 7.0345 * 0.67082, rel=0.01)
    expected = noise.sensitivity_pp(0.67082e-6, noise.q_for_ber(1e-12), 10e-12,
                                    noise.eye_slope(1e9, 800e-12), 1.25e9)
    assert float(figures["sens_uapp"]) == pytest.approx(expected * 1e6, rel=1e-4)
    assert "level_det" in result.stdout and "estimate" in result.stdout.lower()


def test_post_fails_without_totals(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "noise_totals.txt").unlink()
    result = run_post(folder)
    assert result.returncode != 0
    assert "noise_totals.txt" in result.stderr
