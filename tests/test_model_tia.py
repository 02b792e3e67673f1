import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ancor import char_tia
from ancor.pattern import UI
from tests import verilate

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tests/model/tia_lint.vlt", "model/params.sv", "model/tia.sv", "tests/model/tia_tb.sv"]
PARAMS = ROOT / "tests/cases/tia_model_params.txt"
DT = 16e-12
VDD = 1.8


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return verilate.build(tmp_path_factory.mktemp("tia_tb"), "tia_tb",
                          [ROOT / source for source in SOURCES])


def parameters(**changes):
    values = {}
    for line in PARAMS.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and not line.startswith("#"):
            values[fields[0]] = float(fields[1])
    for name, value in changes.items():
        if value is None:
            values.pop(name)
        else:
            values[name] = value
    return values


def params_file(folder, values):
    path = folder / "params.txt"
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))
    return path


def run(bench, folder, current, g_low, values, check=True):
    """Run the bench on per-step current and g_low; returns the result and ta, td per step.

    Trace line k holds the output after the step that took stimulus line k - 1.
    """
    stimulus = folder / "stimulus.txt"
    trace = folder / "trace.txt"
    stimulus.write_text("".join(f"{value:.9e} {int(level)}\n" for value, level in zip(current, g_low)))
    result = subprocess.run([str(bench), f"+params={params_file(folder, values)}",
                             f"+stimulus={stimulus}", f"+trace={trace}", "+seed=3"],
                            capture_output=True, text=True, timeout=120)
    if check:
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        data = np.loadtxt(trace, ndmin=2)
        assert data.shape == (len(current), 2)
        return result, data[:, 0], data[:, 1]
    return result, None, None


def two_pole_rise(tau1, tau2):
    """10-90 % rise time of the step response of two real poles."""
    t = np.linspace(0, 20 * (tau1 + tau2), 200001)
    if abs(tau1 - tau2) < 1e-3 * tau1:
        response = 1 - (1 + t / tau1) * np.exp(-t / tau1)
    else:
        response = 1 - (tau1 * np.exp(-t / tau1) - tau2 * np.exp(-t / tau2)) / (tau1 - tau2)
    return t[np.argmax(response >= 0.9)] - t[np.argmax(response >= 0.1)]


def step_figures(ta, first, steps_after=400):
    """Dark level, settled level and 10-90 % rise time of a falling step at index first."""
    dark = float(np.mean(ta[first - 200:first]))
    settled = float(np.mean(ta[first + steps_after - 200:first + steps_after]))
    swing = dark - settled
    fall = (dark - ta[first:first + steps_after]) / swing
    index10 = np.argmax(fall >= 0.1)
    index90 = np.argmax(fall >= 0.9)

    def crossing(index, level):
        return index - 1 + (level - fall[index - 1]) / (fall[index] - fall[index - 1])
    return dark, settled, (crossing(index90, 0.9) - crossing(index10, 0.1)) * DT


@pytest.mark.parametrize("gain, poles", [
    ("high", None), ("low", None), ("high", (1.5e9, 4e9)), ("high", (4e9, 1.5e9))])
def test_step_swing_and_rise(bench, tmp_path, gain, poles):
    changes = {}
    if poles:
        changes = {f"tia_p1_{gain}": poles[0], f"tia_p2_{gain}": poles[1]}
    values = parameters(**changes)
    amplitude = 40e-6 if gain == "high" else 400e-6
    first, total = 300, 800
    current = np.where(np.arange(total) >= first, amplitude, 0.0)
    g_low = np.full(total, gain == "low")
    _, ta, td = run(bench, tmp_path, current, g_low, values)

    # the output takes stimulus line k at trace line k + 1
    dark, settled, rise = step_figures(ta, first + 1)
    zt = values[f"tia_zt_{gain}"]
    assert dark == pytest.approx(values[f"tia_dark_{gain}"], abs=2e-3)
    assert dark - settled == pytest.approx(zt * amplitude, rel=0.02)
    tau1, tau2 = (1 / (2 * math.pi * values[f"tia_{pole}_{gain}"]) for pole in ("p1", "p2"))
    assert rise == pytest.approx(two_pole_rise(tau1, tau2), rel=0.15)
    assert np.allclose(td[first:], values[f"tia_dark_{gain}"] - values[f"tia_offset_{gain}"],
                       atol=1e-9)


def test_delay_moves_the_step(bench, tmp_path):
    first, total = 300, 600
    current = np.where(np.arange(total) >= first, 40e-6, 0.0)
    g_low = np.zeros(total)
    times = []
    for delay in (0.0, 160e-12):
        _, ta, _ = run(bench, tmp_path, current, g_low, parameters(tia_delay_high=delay))
        dark = ta[first - 1]
        times.append(np.argmax(dark - ta > 0.06) * DT)
    assert times[1] - times[0] == pytest.approx(160e-12, abs=DT)


def test_offset_sets_the_dummy(bench, tmp_path):
    values = parameters(tia_offset_high=0.02)
    _, _, td = run(bench, tmp_path, np.zeros(100), np.zeros(100), values)
    assert td[-1] == pytest.approx(values["tia_dark_high"] - 0.02, abs=1e-6)


def test_overload_clips_at_vmin(bench, tmp_path):
    values = parameters()
    total = 400
    current = np.where(np.arange(total) >= 100, 1.6e-3, 0.0)
    _, ta, _ = run(bench, tmp_path, current, np.zeros(total), values)
    assert ta.min() >= values["tia_vmin_high"] - 1e-9
    assert ta[-1] == pytest.approx(values["tia_vmin_high"], abs=1e-3)


def test_dark_noise_matches_its_density(bench, tmp_path):
    values = parameters()
    total = 40000
    _, ta, _ = run(bench, tmp_path, np.zeros(total), np.zeros(total), values)
    tau1, tau2 = (1 / (2 * math.pi * values[f"tia_{pole}_high"]) for pole in ("p1", "p2"))
    density = values["tia_noise_high"] ** 2 / 1.25e9
    # output of two poles driven by white current: S Zt^2 / (4 (tau1 + tau2))
    expected = values["tia_zt_high"] * math.sqrt(density / (4 * (tau1 + tau2)))
    assert float(np.std(ta[200:])) == pytest.approx(expected, rel=0.1)


def switch_settling(bench, folder, values):
    t, current, g_low = char_tia.switching_stimulus(DT)
    _, ta, _ = run(bench, folder, current, g_low, values)
    return char_tia.switch_settling(t + DT, ta, g_low * VDD, VDD)


def test_settling_after_a_switch_matches_the_transistors(bench, tmp_path):
    values = parameters()
    to_low, to_high = switch_settling(bench, tmp_path, values)
    assert to_low == pytest.approx(values["tia_settle_to_low"], abs=0.5 * UI)
    assert to_high == pytest.approx(values["tia_settle_to_high"], abs=0.5 * UI)


# A measured settling lies on the grid of the bits that err most, every other UI after a
# switch to low gain, where the "0" level moves furthest. The model's sampling phase may
# differ from the transistors' by a fraction of a UI.
@pytest.mark.parametrize("to_low, to_high", [(3.55e-9, 1.35e-9), (1.95e-9, 2.95e-9)])
def test_settling_follows_its_own_direction(bench, tmp_path, to_low, to_high):
    values = parameters(tia_settle_to_low=to_low, tia_settle_to_high=to_high)
    measured = switch_settling(bench, tmp_path, values)
    assert measured[0] == pytest.approx(to_low, abs=0.5 * UI)
    assert measured[1] == pytest.approx(to_high, abs=0.5 * UI)


def test_a_larger_step_with_the_same_settling_fades_faster(bench, tmp_path):
    base = switch_settling(bench, tmp_path, parameters())
    fast = switch_settling(bench, tmp_path, parameters(tia_switch_step_to_low=12.0))
    assert fast[0] < base[0] - 0.5 * UI
    assert fast[1] == pytest.approx(base[1])


# parameters and operating assumptions that must stop the run

@pytest.mark.parametrize("changes, message", [
    ({"tia_zt_high": 3e5}, "tia_zt_high"),
    ({"tia_p2_low": 50e9}, "tia_p2_low"),
    ({"tia_noise_high": -1e-7}, "tia_noise_high"),
    ({"tia_delay_low": None}, "tia_delay_low is missing"),
    ({"tia_settle_to_high": None}, "tia_settle_to_high is missing"),
    ({"tia_settle_to_low": 0.2e-9}, "tia_settle_to_low"),
    ({"tia_switch_step_to_low": 0.05}, "tia_switch_step_to_low"),
    ({"tia_switch_step_to_high": None}, "tia_switch_step_to_high is missing"),
    ({"tia_vmin_high": 0.8}, "within 0.1 V of the dark level"),
])
def test_bad_parameters_fail(bench, tmp_path, changes, message):
    result, _, _ = run(bench, tmp_path, np.zeros(10), np.zeros(10), parameters(**changes),
                       check=False)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


@pytest.mark.parametrize("value", [2.5e-3, -1e-6])
def test_current_outside_the_characterised_range_fails(bench, tmp_path, value):
    current = np.full(20, value)
    result, _, _ = run(bench, tmp_path, current, np.zeros(20), parameters(), check=False)
    assert result.returncode != 0
    assert "outside the characterised" in result.stdout + result.stderr


def test_missing_stimulus_fails(bench, tmp_path):
    result = subprocess.run([str(bench), f"+params={params_file(tmp_path, parameters())}",
                             f"+trace={tmp_path / 'trace.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no +stimulus" in result.stdout + result.stderr


def test_overload_recovery_time(bench, tmp_path):
    values = parameters()
    zt, dark, floor = (values[f"tia_{name}_high"] for name in ("zt", "dark", "vmin"))
    tau = zt * values["tia_input_cap"]
    headroom = values["tia_input_headroom"]
    total, off = 3000, 1500
    current = np.where(np.arange(total) < off, 2e-3, 0.0)
    current[:100] = 0.0
    _, ta, _ = run(bench, tmp_path, current, np.zeros(total), values)

    # 24 ns of 2 mA charge the input to the clamp. Dark, it drains from there towards
    # -(dark - floor) through Zt, and the output leaves its floor when it reaches zero.
    drain = tau * math.log((headroom + dark - floor) / (dark - floor))
    released = np.argmax((np.arange(total) > off) & (ta > 0.5 * (dark + floor))) * DT
    assert released - off * DT == pytest.approx(drain, abs=0.3e-9)
