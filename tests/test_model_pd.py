import subprocess
from pathlib import Path

import pytest

from tests import verilate

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "params.sv", ROOT / "model" / "pd.sv", ROOT / "tests" / "model" / "pd_tb.sv"]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    # alone with the photodiode, the parameter package's step count goes unused
    return verilate.build(tmp_path_factory.mktemp("pd"), "pd_tb", SOURCES,
                          ["-Wno-BLKSEQ", "-Wno-DECLFILENAME", "-Wno-UNUSEDPARAM"])


def run(binary, amplitude_ua):
    result = subprocess.run([str(binary), f"+amplitude_ua={amplitude_ua}"],
                            capture_output=True, text=True)
    samples = {"rise": [], "fall": []}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in samples:
            samples[fields[0]].append(float(fields[1]))
    return result.returncode, samples


def test_edges_are_linear_over_0p2_ns(binary):
    code, samples = run(binary, 40.0)
    assert code == 0
    rise, fall = samples["rise"], samples["fall"]
    # 16 ps steps: 40 uA * 16 / 200 = 3.2 uA a step for 12 steps, then the full 40 uA
    assert rise[0] == pytest.approx(3.2, abs=1e-3)
    assert rise[5] == pytest.approx(19.2, abs=1e-3)
    assert rise[11] == pytest.approx(38.4, abs=1e-3)
    assert rise[12:] == pytest.approx([40.0] * 38, abs=1e-6)
    # the fall mirrors the rise
    assert fall[0] == pytest.approx(36.8, abs=1e-3)
    assert fall[12:] == pytest.approx([0.0] * 38, abs=1e-6)


def test_an_amplitude_beyond_the_range_fails_the_run(binary):
    code, _ = run(binary, 3000.0)
    assert code != 0
