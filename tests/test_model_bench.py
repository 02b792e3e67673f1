from pathlib import Path

import pytest

from ancor import model_run
from ancor.pattern import Pattern
from tests import verilate

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
WAIVERS = ["-Wno-BLKSEQ", "-Wno-INITIALDLY", "-Wno-ZERODLY", "-Wno-DECLFILENAME", "-Wno-PROCASSINIT"]
# eye centre of these parameters, from a sweep of the model bench
DELAY = 800.0


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    """The model testbench built from the repository's models and logic, as make builds it."""
    sources = ([ROOT / "model" / "params.sv"]
               + sorted(path for path in (ROOT / "model").glob("*.sv") if path.name != "params.sv")
               + sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "model_tb.sv"])
    return verilate.build(tmp_path_factory.mktemp("model"), "model_tb", sources, WAIVERS)


def bursts(binary, folder, amplitudes, delay=DELAY):
    path = folder / "bursts.txt"
    model_run.write_bursts(amplitudes, path)
    figures = model_run.run_bench(PARAMS, folder, "bursts",
                                  {"mode": "bursts", "bursts": path,
                                   "results": folder / "results.txt",
                                   "sample_delay_ps": delay, "lclk_lag": model_run.lclk_lag(delay)},
                                  binary=binary, required=("os_code", "cal_fail", "bursts_run"))
    return figures, model_run.read_results(folder / "results.txt")


def test_quiet_and_loud_bursts_are_received_and_burst_rst_lands_in_its_window(binary, tmp_path):
    figures, results = bursts(binary, tmp_path, [40e-6, 1.6e-3, 40e-6])
    assert figures["cal_fail"] == 0 and figures["bursts_run"] == 3
    assert [record.payload_errors for record in results] == [0, 0, 0]
    assert [record.g_low for record in results] == [0, 1, 0]
    assert all(record.valid_ui < 32 for record in results)
    assert model_run.rst_violations(results) == []
    # the checker sees the same payloads without error
    assert figures["prbs_checker_errors"] == 0 and figures["prbs_checker_bits"] == 3 * 48


def test_a_sample_delay_one_ui_late_maps_every_decision_to_the_wrong_bit(binary, tmp_path):
    _, results = bursts(binary, tmp_path, [40e-6], delay=DELAY + 800.0)
    assert results[0].payload_errors > 16
    assert results[0].valid_ui == 96


def test_calibration_beyond_the_dac_range_fails_in_both_directions(binary, tmp_path):
    assert model_run.calibrate(PARAMS, tmp_path, 0.0, binary=binary)[1] == 0
    assert model_run.calibrate(PARAMS, tmp_path, 0.2, binary=binary) == (63, 1)
    assert model_run.calibrate(PARAMS, tmp_path, -0.2, binary=binary) == (31, 1)


def test_model_eye_on_the_lane_pattern(binary, tmp_path):
    pattern = Pattern(lead=24, tail=24)
    bits, amplitudes, levels = model_run.pattern_inputs(pattern)
    quiet = pattern.bursts[-1]
    eye = model_run.model_eye(PARAMS, tmp_path, bits, amplitudes, levels, 33,
                              quiet.payload.start, quiet.payload.stop, quiet.first, binary=binary)
    # 40 uA through 3 kOhm and a 0.9 follower gives 108 mV less the threshold's error
    assert 0.07 < eye < 0.115


def test_a_garbled_burst_list_fails_the_run(binary, tmp_path):
    path = tmp_path / "bursts.txt"
    path.write_text("40e-6\nforty\n")
    with pytest.raises(model_run.ModelError):
        model_run.run_bench(PARAMS, tmp_path, "garbled",
                            {"mode": "bursts", "bursts": path, "results": tmp_path / "r.txt",
                             "sample_delay_ps": DELAY}, binary=binary)
