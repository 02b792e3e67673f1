import pytest

from ancor import ngspice

CLEAN = """Circuit: * ok
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
v(a) = 1.000000e+00
"""


def test_clean_log_shows_no_failure():
    assert ngspice.failures(CLEAN) == []


@pytest.mark.parametrize("line, name", [
    ("Warning: Dynamic gmin stepping failed", "failed gmin stepping"),
    ("Warning: source stepping failed", "failed source stepping"),
    ("Note: Transient op started", "transient operating point"),
    ("Transient op finished successfully", "transient operating point"),
    ("Error: LU Decomposition Failed - SINGULAR", "singular matrix"),
    ("1 simulation(s) aborted", "aborted analysis"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", "time step too small"),
    ("Error: no such vector v(x)", "error"),
    ("Could not find a valid modelname for nfet", "missing model bin"),
])
def test_each_failure_is_named(line, name):
    assert name in ngspice.failures(CLEAN + line + "\n")


GMIN_RESCUED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed

Initial Transient Solution
"""


def test_stepping_completed_after_a_failed_one_passes():
    assert ngspice.failures(CLEAN + GMIN_RESCUED) == []
    source = GMIN_RESCUED.replace("Note: True gmin stepping completed",
                                  "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                                  "Note: Source stepping completed")
    assert ngspice.failures(CLEAN + source) == []


@pytest.mark.parametrize("ending, name", [
    ("Warning: True gmin stepping failed\nInitial Transient Solution", "failed gmin stepping"),
    ("Warning: True gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started",
     "failed source stepping"),
])
def test_stepping_that_ends_in_failure_fails(ending, name):
    log = CLEAN + GMIN_RESCUED.replace("Note: True gmin stepping completed\n\nInitial Transient Solution",
                                       ending)
    assert name in ngspice.failures(log)


def test_failure_in_an_earlier_operating_point_is_kept():
    failed = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    assert "failed gmin stepping" in ngspice.failures(CLEAN + failed + GMIN_RESCUED)


def test_gmin_failure_recovered_by_true_gmin_passes():
    log = CLEAN + ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                   "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert ngspice.failures(log) == []


def test_gmin_failure_recovered_by_source_stepping_passes():
    log = CLEAN + ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                   "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert ngspice.failures(log) == []


def test_unrecovered_gmin_failure_before_a_later_analysis_fails():
    log = (CLEAN + "Warning: Dynamic gmin stepping failed\n" + CLEAN
           + "Note: Dynamic gmin stepping completed\n")
    assert ngspice.failures(log) == ["failed gmin stepping"]


def test_value_after_transient_op_fails_the_run(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\n"
                    "printf 'Note: Transient op started\\nTransient op finished successfully\\n"
                    "v(a) = 1.0\\n' > \"$3\"\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:" + __import__("os").environ["PATH"])
    with pytest.raises(ngspice.NgspiceError, match="transient operating point"):
        ngspice.run("* deck\n.end\n", "fallback", tmp_path)


def test_real_run_returns_its_log(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = ngspice.run(deck, "divider", tmp_path)
    assert "v(b) = 7.500000e-01" in log


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises((ngspice.NgspiceError, FileNotFoundError)):
        ngspice.run("* deck\n.end\n", "none", tmp_path)
