import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import crossings_table as ct  # noqa: E402

MET = ("loop ss_m40_1v89_hi: pm_high_deg=52.1 pm_low_deg=61.3\n"
       "row pm_high, met on the schematic: 52.1 deg (at least 50) at ss_m40_1v89_hi\n"
       "row pm_low, met on the schematic: 61.3 deg (at least 50) at ss_m40_1v89_hi\nexit 0\n")
MISSED = ("loop ss: pm_high_deg=43.1 pm_low_deg=61.3\n"
          "row pm_high, missed on the schematic: 43.1 deg (at least 50) at ss\n"
          "row pm_low, met on the schematic: 61.3 deg (at least 50) at ss\nexit 0\n")


def test_corner_words():
    assert ct.corner_words("ss_m40_1v89_hi") == "ss, −40 °C, 1.89 V, high R and C"
    assert ct.corner_words("ff_95_1v71_lo") == "ff, 95 °C, 1.71 V, low R and C"
    assert ct.corner_words("tt") == "tt (locked)"
    with pytest.raises(ct.TableError):
        ct.corner_words("ss-40")


def test_met_and_missed_rows(tmp_path):
    (tmp_path / "log").write_text(MET)
    assert ct.cell(*ct.read_log(tmp_path / "log", "loop", "ss_m40_1v89_hi"))[1] == "passed"
    (tmp_path / "log").write_text(MISSED)
    text, result = ct.cell(*ct.read_log(tmp_path / "log", "loop", "ss"))
    assert result == "missed"
    assert "pm_high missed on the schematic (43.1 deg (at least 50))" in text


def test_run_without_figures_or_with_an_error_fails(tmp_path):
    (tmp_path / "log").write_text("SIGNOFF ERROR: no such bench\nexit 2\n")
    text, result = ct.cell(*ct.read_log(tmp_path / "log", "loop", "ss"))
    assert result == "failed" and "no such bench" in text
    (tmp_path / "log").write_text("loop ss: the command of bench loop exited with 1: KeyError\nexit 1\n")
    text, result = ct.cell(*ct.read_log(tmp_path / "log", "loop", "ss"))
    assert result == "failed" and "KeyError" in text
    (tmp_path / "log").write_text(MISSED.replace("exit 0", "exit 2"))
    assert ct.cell(*ct.read_log(tmp_path / "log", "loop", "ss"))[1] == "failed"


def test_missed_row_exits_1_and_is_a_miss_not_a_failure(tmp_path):
    (tmp_path / "log").write_text(MISSED.replace("exit 0", "exit 1"))
    assert ct.cell(*ct.read_log(tmp_path / "log", "loop", "ss"))[1] == "missed"


def test_missing_or_cut_log_fails(tmp_path):
    with pytest.raises(ct.TableError, match="missing"):
        ct.read_log(tmp_path / "none.log", "loop", "ss")
    (tmp_path / "log").write_text(MISSED.replace("exit 0\n", ""))
    with pytest.raises(ct.TableError, match="exit"):
        ct.read_log(tmp_path / "log", "loop", "ss")


def test_table_counts_every_corner(tmp_path):
    for corner in ct.CORNERS:
        (tmp_path / f"loop.{corner}.log").write_text(MET.replace("ss_m40_1v89_hi", corner))
    (tmp_path / "loop.ss.log").write_text(MISSED)
    head, body = ct.table(tmp_path, ["loop"])
    assert head.startswith("11 runs passed every row they hold, 1 missed a row and 0 failed")
    assert body.count("\n| ") == 13


def test_run_note_is_written(tmp_path):
    for corner in ct.CORNERS:
        (tmp_path / f"loop.{corner}.log").write_text(MET.replace("ss_m40_1v89_hi", corner))
    output = tmp_path / "crossings.md"
    ct.main(["crossings_table.py", "--run", "Run on the design of commit abc1234.", str(tmp_path),
             str(output), "loop"])
    assert "Run on the design of commit abc1234." in output.read_text()


def test_bench_at_one_corner_reads_that_log_alone(tmp_path):
    (tmp_path / "supply_tia.tt.log").write_text(
        "supply_tia tt: supply_dark_ma=9.93\n"
        "row tia_supply, met on the schematic: 9.93 mA (at most 10) at tt\nexit 0\n")
    head, body = ct.table(tmp_path, ["supply_tia@tt"])
    assert head.startswith("1 runs passed every row they hold, 0 missed a row and 0 failed")
    assert "## supply_tia, at tt only" in body
    assert body.count("\n| ") == 2


def test_bench_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(ct.TableError, match="not one of the corners"):
        ct.table(tmp_path, ["supply_tia@typical"])
    with pytest.raises(ct.TableError, match="missing"):
        ct.table(tmp_path, ["supply_tia@ss"])
