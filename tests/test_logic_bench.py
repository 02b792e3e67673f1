import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parent.parent / "benches" / "logic.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)

PASSING = """os_code = 40
case power_up_calibration passed
scan_errors = 0
case prbs_checker passed
failures = 0
cases = 2
"""

FAILING = """FAIL prbs_checker: PRBS_ERR 12, 15 expected
case power_up_calibration passed
case prbs_checker failed
failed case: prbs_checker
failures = 1
cases = 2
"""


def test_figures_reads_named_integers():
    assert BENCH.figures("x_outputs = 3\nreset_failures = 0\nother = 7\n",
                        ("x_outputs", "reset_failures")) == {"x_outputs": 3, "reset_failures": 0}


@pytest.mark.parametrize("text", [
    "x_outputs = 3\n",                      # one missing
    "x_outputs = 3\nreset_failures = 1.5\n",  # not an integer
    "x_outputs = 3\nreset_failures = \n",    # no value
    "x_outputs = 3\nx_outputs = 0\nreset_failures = 0\n",  # twice
    "x_outputs = -1\nreset_failures = 0\n",  # negative
    "",
])
def test_figures_refuse_garbled_output(text):
    with pytest.raises(BENCH.LogicBenchError):
        BENCH.figures(text, ("x_outputs", "reset_failures"))


def test_bench_result_passing_and_failing():
    assert BENCH.bench_result(PASSING) == (0, 2, [])
    assert BENCH.bench_result(FAILING) == (1, 2, ["prbs_checker"])


@pytest.mark.parametrize("text", [
    PASSING.replace("cases = 2", "cases = 3"),                       # a case missing
    FAILING.replace("failed case: prbs_checker\n", ""),              # failed case not listed
    FAILING.replace("failures = 1", "failures = 0"),                 # count disagrees
    PASSING.replace("failures = 0", "failures = 2"),                 # failures with no failed case
    PASSING + "case prbs_checker passed\n",                          # reported twice
    PASSING.replace("failures = 0\n", ""),                           # run cut short
])
def test_bench_result_refuses_inconsistent_output(text):
    with pytest.raises(BENCH.LogicBenchError):
        BENCH.bench_result(text)


def test_eye_centre_middle_of_clean_run():
    scan = {delay: 0 if 200 <= delay <= 500 else 9 for delay in range(0, 800, 100)}
    assert BENCH.eye_centre(scan) == 350


def test_eye_centre_wraps_around_the_ui():
    scan = {delay: 0 if delay >= 600 or delay <= 100 else 4 for delay in range(0, 800, 100)}
    assert BENCH.eye_centre(scan) == 750


def test_eye_centre_takes_the_longer_run_in_either_order():
    first_long = {0: 0, 100: 0, 200: 0, 300: 5, 400: 0, 500: 5, 600: 5, 700: 5}
    second_long = {0: 5, 100: 0, 200: 5, 300: 5, 400: 0, 500: 0, 600: 0, 700: 5}
    assert BENCH.eye_centre(first_long) == 100
    assert BENCH.eye_centre(second_long) == 500


def test_eye_centre_all_clean_takes_first():
    assert BENCH.eye_centre({delay: 0 for delay in range(0, 800, 100)}) == 0


def test_eye_centre_without_clean_delay_takes_fewest_errors():
    assert BENCH.eye_centre({0: 9, 100: 4, 200: 2, 300: 7}) == 200
    assert BENCH.eye_centre({0: 2, 100: 4, 200: 9, 300: 7}) == 0


@pytest.mark.parametrize("scan", [
    {},
    {0: 0, 100: 5, 300: 0, 400: 5},
])
def test_eye_centre_refuses(scan):
    with pytest.raises(BENCH.LogicBenchError):
        BENCH.eye_centre(scan)
