import math
import re
import subprocess
from pathlib import Path
from statistics import NormalDist

import pytest

from tests import verilate

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "params.sv", ROOT / "model" / "lim_amp.sv",
           ROOT / "model" / "slicer.sv", ROOT / "tests" / "model" / "lim_amp_tb.sv"]
PARAMS = ROOT / "tests" / "cases" / "lim_amp_model_params.txt"
RESULT = re.compile(r"^result (\w+) (\S+)\s*$", re.MULTILINE)

GAIN = 12.0
SWING = 1.2
OFFSET = 1e-3
LSB = 2e-3
RANGE_POS = 0.05
RANGE_NEG = -0.058


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return verilate.build(tmp_path_factory.mktemp("lim_amp_tb"), "lim_amp_tb", SOURCES)


def params_file(folder, **changes):
    """The unit bench's parameters with some replaced; a value of None drops the name."""
    lines = []
    for line in PARAMS.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in changes:
            if changes[fields[0]] is not None:
                lines.append(f"{fields[0]} {changes[fields[0]]}")
            continue
        lines.append(line)
    path = folder / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(bench, folder, case, *plusargs, **changes):
    params = params_file(folder, **changes)
    return subprocess.run([str(bench), f"+params={params}", f"+case={case}", *plusargs],
                          capture_output=True, text=True, timeout=120)


def results(bench, folder, case, *plusargs, **changes):
    done = run(bench, folder, case, *plusargs, **changes)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {name: float(value) for name, value in RESULT.findall(done.stdout)}
    assert values, f"case {case} printed no results:\n{done.stdout}"
    return values


def input_of(lo):
    """Amplifier input behind an output, through the tanh."""
    return SWING * math.atanh(lo / SWING) / GAIN


# lim_amp

def test_small_signal_gain(bench, tmp_path):
    values = results(bench, tmp_path, "gain", la_offset=0)
    gain = (values["lo_pos"] - values["lo_neg"]) / 2e-4
    assert gain == pytest.approx(GAIN, rel=0.02)
    assert values["lo_neg"] < 0 < values["lo_pos"]


def test_negative_gain_inverts(bench, tmp_path):
    values = results(bench, tmp_path, "gain", la_gain=-GAIN, la_offset=0)
    assert values["lo_pos"] == pytest.approx(-GAIN * 1e-4, rel=0.02)


def test_limited_swing(bench, tmp_path):
    values = results(bench, tmp_path, "swing", la_gain=400)
    assert values["lo_pos"] == pytest.approx(SWING, rel=0.01)
    assert values["lo_neg"] == pytest.approx(-SWING, rel=0.01)


@pytest.mark.parametrize("code, shift", [(0, 0.0), (32, 0.0), (1, LSB), (33, -LSB), (10, 10 * LSB),
                                         (42, -10 * LSB), (24, 24 * LSB), (56, -24 * LSB),
                                         (31, RANGE_POS), (62, RANGE_NEG), (63, RANGE_NEG)])
def test_dac_step_sign_and_clipping(bench, tmp_path, code, shift):
    values = results(bench, tmp_path, "dac")
    assert input_of(values[f"code_{code}"]) == pytest.approx(OFFSET + shift, abs=2e-5)


def test_step_response_follows_poles_and_delay(bench, tmp_path):
    values = results(bench, tmp_path, "step", la_offset=0)
    final = GAIN * 1e-4
    tau1, tau2 = 1 / (2 * math.pi * 2e9), 1 / (2 * math.pi * 5e9)
    step, delay = 16e-12, 30e-12
    for index in range(40):
        t = (index + 1) * step - delay
        expected = 0.0 if t <= 0 else final * (
            1 - (tau1 * math.exp(-t / tau1) - tau2 * math.exp(-t / tau2)) / (tau1 - tau2))
        assert values[f"step_{index}"] == pytest.approx(expected, abs=0.06 * final), index


def test_input_beyond_range_stops_the_run(bench, tmp_path):
    done = run(bench, tmp_path, "overdrive")
    assert done.returncode != 0
    assert "la = 0.9" in done.stdout + done.stderr


@pytest.mark.parametrize("name, value", [("la_gain", 5000), ("la_p2", 1e6), ("dac_range_neg", 0.02),
                                         ("slicer_sensitivity", -1e-3), ("slicer_one_sign", 0.5)])
def test_parameter_out_of_range_fails(bench, tmp_path, name, value):
    done = run(bench, tmp_path, "gain", **{name: value})
    assert done.returncode != 0
    assert name in done.stdout + done.stderr


def test_missing_parameter_fails(bench, tmp_path):
    done = run(bench, tmp_path, "gain", la_delay=None)
    assert done.returncode != 0
    assert "la_delay" in done.stdout + done.stderr


# slicer

def ones_fraction(bench, folder, case, *plusargs, **changes):
    values = results(bench, folder, case, *plusargs, **changes)
    assert values["edges"] > 0
    return values["ones"] / values["edges"]


@pytest.mark.parametrize("level, one_sign, expected", [(2.6e-3, -1, 0.0), (1.4e-3, -1, 1.0),
                                                       (2.6e-3, 1, 1.0), (1.4e-3, 1, 0.0)])
def test_slicer_decides_against_its_offset(bench, tmp_path, level, one_sign, expected):
    fraction = ones_fraction(bench, tmp_path, "decide", f"+level={level}", slicer_offset=2e-3,
                             slicer_sensitivity=0.5e-3, slicer_one_sign=one_sign)
    assert fraction == expected


def test_slicer_decides_at_random_inside_its_sensitivity(bench, tmp_path):
    fraction = ones_fraction(bench, tmp_path, "decide", "+level=2.2e-3", slicer_offset=2e-3,
                             slicer_sensitivity=0.5e-3)
    assert 0.45 < fraction < 0.55


def test_slicer_sampling_jitter_rms(bench, tmp_path):
    # The ramp crosses zero `shift` ps after the nominal sampling instant, so a
    # decision reads 1 (lo below zero) with probability Phi(shift / sigma).
    normal = NormalDist()
    centre = ones_fraction(bench, tmp_path, "jitter", "+shift=0")
    assert centre == pytest.approx(0.5, abs=0.04)
    for shift in (10.0, -10.0):
        fraction = ones_fraction(bench, tmp_path, "jitter", f"+shift={shift}")
        sigma = shift / normal.inv_cdf(fraction)
        assert sigma == pytest.approx(10.0, rel=0.1), shift
