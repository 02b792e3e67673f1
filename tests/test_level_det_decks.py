import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
UI = 800e-12


def run_control(deck, standin, folder):
    """The deck's own .control section on a stand-in circuit; returns (exit code, figures)."""
    text = (ROOT / deck).read_text()
    control = text[text.index("\n.control") + 1:text.index("\n.endc") + 6]
    path = folder / "standin.sp"
    path.write_text(standin + control + ".end\n")
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                pass
    return run.returncode, figures


# threshold drift

def drift_standin(bump, end):
    text = (CASES / "threshold_drift_standin.sp").read_text()
    assert "bump=0 end=0" in text
    return text.replace("bump=0 end=0", f"bump={bump!r} end={end!r}")


@pytest.mark.parametrize("bump, end, worst", [(3e-3, -2e-3, 3e-3), (-3e-3, 2e-3, 3e-3),
                                              (1e-3, -4e-3, 4e-3), (-1e-3, 4e-3, 4e-3)])
def test_drift_is_the_worst_movement_over_the_burst(tmp_path, bump, end, worst):
    code, figures = run_control("benches/blocks/threshold_drift.sp", drift_standin(bump, end), tmp_path)
    assert code == 0
    assert figures["swing_mv"] == [pytest.approx(100, abs=0.1)]
    assert figures["la_n_32ui"] == [pytest.approx(1.35, abs=20e-6)]
    assert figures["la_n_13us"] == [pytest.approx(1.35 + end, abs=20e-6)]
    assert figures["threshold_drift_end_mv"] == [pytest.approx(end * 1e3, abs=0.02)]
    assert figures["threshold_drift_mv"] == [pytest.approx(worst * 1e3, abs=0.02)]
    assert figures["threshold_drift_pct"] == [pytest.approx(worst / 0.1 * 100, abs=0.02)]


@pytest.mark.parametrize("old, new", [
    ("2.175n {vdd} 2.225n 0", "2.175n {vdd} 2.225n {vdd}"),
    ("Blap la_p 0 V = 1.40 - 0.1 * (v(pre) + v(one))", "Blap la_p 0 V = 1.30"),
    ("Blap la_p 0 V = 1.40 - 0.1", "Blap la_p 0 V = 1.40 - 0.005"),
    ("Vlan la_n 0", "Vlan la_x 0"),
])
def test_drift_without_its_inputs_fails(tmp_path, old, new):
    standin = drift_standin(3e-3, -2e-3)
    assert old in standin
    code, figures = run_control("benches/blocks/threshold_drift.sp", standin.replace(old, new), tmp_path)
    assert code != 0
    assert "threshold_drift_pct" not in figures


# attack on level_det_tran's quiet and loud preambles

def attack_standin(first, second):
    text = (CASES / "level_det_tran_standin.sp").read_text()
    assert "first=0 second=0" in text
    return text.replace("first=0 second=0", f"first={first!r} second={second!r}")


TAU = 0.4e-9
SECOND = {"quiet": 6.2e-9, "loud": 23.8e-9}
PREAMBLE_END = 3e-9 + 32 * UI


def released(figures, label):
    return figures["t_release"][0 if label == "quiet" else 1]


@pytest.mark.parametrize("label", ["quiet", "loud"])
def test_attack_into_the_band_from_above(tmp_path, label):
    # from the "0" level, 1 share of the swing above the "1", to 0.02 above it: the band's
    # edge at 0.05 is reached after tau * ln(0.98 / 0.03)
    code, figures = run_control("benches/blocks/level_det_tran.sp", attack_standin(0.02, 0.02), tmp_path)
    assert code == 0
    assert figures[f"attack_ui_{label}"] == [pytest.approx(TAU * math.log(0.98 / 0.03) / UI, abs=0.03)]
    assert figures[f"attack_acquired_{label}"] == [1]


@pytest.mark.parametrize("label", ["quiet", "loud"])
def test_attack_counts_the_last_entry_after_an_overshoot(tmp_path, label):
    # the hold passes through the band toward 0.2 below the "1", then comes back from below
    code, figures = run_control("benches/blocks/level_det_tran.sp", attack_standin(-0.2, 0.0), tmp_path)
    assert code == 0
    first = SECOND[label] - released(figures, label)
    low = -0.2 + 1.2 * math.exp(-first / TAU)
    expected = first + TAU * math.log(-low / 0.05)
    assert figures[f"attack_ui_{label}"] == [pytest.approx(expected / UI, abs=0.03)]
    assert figures[f"attack_ui_{label}"][0] > 3


@pytest.mark.parametrize("first, second", [(0.08, 0.08), (-0.08, -0.08), (0.0, 0.08), (0.0, -0.08)])
def test_a_hold_outside_the_band_prints_the_whole_preamble(tmp_path, first, second):
    code, figures = run_control("benches/blocks/level_det_tran.sp", attack_standin(first, second), tmp_path)
    assert code == 0
    for label in ("quiet", "loud"):
        whole = (PREAMBLE_END - released(figures, label)) / UI
        assert whole > 8
        assert figures[f"attack_ui_{label}"] == [pytest.approx(whole, abs=1e-3)]
        assert figures[f"attack_acquired_{label}"] == [0]


def test_attack_without_a_release_fails(tmp_path):
    standin = attack_standin(0.02, 0.02)
    old = "{tstart + 1.5*ui + 50p} 0)"
    assert old in standin
    code, figures = run_control("benches/blocks/level_det_tran.sp",
                                standin.replace(old, "{tstart + 1.5*ui + 50p} {vdd})"), tmp_path)
    assert code != 0
    assert "attack_ui_quiet" not in figures
