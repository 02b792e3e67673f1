import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "blocks" / "gain_det_trip.sp"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def run_deck(folder, standin_params="", keep_stops=True, edit=None):
    """The deck's .control section on the stand-in, with edit = (old, new) applied to it if
    given; returns (exit code, figures, log)."""
    text = DECK.read_text()
    control = text[text.index("\n.control") + 1:text.index("\n.endc") + 6]
    if edit:
        assert edit[0] in control
        control = control.replace(edit[0], edit[1])
    if not keep_stops:
        control = "\n".join(line for line in control.split("\n") if not line.strip().startswith("stop "))
    standin = (CASES / "gain_det_trip_standin.sp").read_text()
    if standin_params:
        standin = standin.replace("on=0.4 hysteresis=0.01", standin_params)
    (folder / "standin.sp").write_text(standin + control + ".end\n")
    run = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return run.returncode, figures, run.stdout


def test_figures_on_the_standin(tmp_path):
    code, figures, _ = run_deck(tmp_path)
    assert code == 0
    assert figures["comparator_trip"] == pytest.approx(0.399, abs=2e-3)
    assert figures["comparator_release"] == pytest.approx(0.391, abs=2e-3)
    assert figures["hysteresis_mv"] == pytest.approx(
        (figures["comparator_trip"] - figures["comparator_release"]) * 1e3, abs=2e-3)
    assert figures["trip"] == pytest.approx(0.399, abs=2e-3)
    assert figures["supply_ua"] == pytest.approx(180, abs=0.1)
    assert 0.5 < figures["latch_delay_ui"] < 2


def test_runs_stop_after_their_edges_and_keep_every_figure(tmp_path):
    (tmp_path / "stopped").mkdir()
    (tmp_path / "whole").mkdir()
    code, stopped, log = run_deck(tmp_path / "stopped")
    assert code == 0
    assert log.count("tran simulation interrupted") >= 4
    code, whole, log = run_deck(tmp_path / "whole", keep_stops=False)
    assert code == 0
    assert "interrupted" not in log
    for name in ["comparator_trip", "comparator_release", "hysteresis_mv", "trip", "td_f",
                 "supply_ua", "latch_delay_ui", "latch_delay_mid_ui"]:
        assert stopped[name] == pytest.approx(whole[name], rel=1e-5), name


def test_comparator_that_never_releases_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, "on=0.4 hysteresis=1")
    assert code == 1
    assert "did not trip and release on the triangle" in log
    assert "hysteresis_mv" not in figures


def test_comparator_that_never_trips_fails(tmp_path):
    code, _, log = run_deck(tmp_path, "on=0.9 hysteresis=0.01")
    assert code == 1
    assert "did not trip and release on the triangle" in log


def test_latch_run_without_a_trip_crossing_leaves_only_the_latch_delay_unmeasured(tmp_path):
    # g_low rises but td_f - hold never reaches the level taken as the trip
    code, figures, log = run_deck(tmp_path, edit=("if diff_top ge $trip", "if diff_top ge 9"))
    assert code == 0
    assert "before td_f - hold reached the trip, so no latch delay" in log
    assert figures["trip"] == pytest.approx(0.399, abs=2e-3)
    assert "hysteresis_mv" in figures
    assert "latch_delay_ui" not in figures and "latch_delay_mid_ui" not in figures


def test_latch_run_without_g_low_fails(tmp_path):
    code, _, log = run_deck(tmp_path, edit=("meas tran t_set when v(g_low)=g_half rise=1",
                                            "meas tran t_set when v(g_low)=9 rise=1"))
    assert code == 1
    assert "g_low did not rise on the burst" in log
