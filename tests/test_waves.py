from pathlib import Path

import numpy as np
import pytest

from ancor.waves import WaveError, read_wrdata

RC_STEP = Path(__file__).parent / "cases" / "rc_step.txt"


def test_rc_step_known_answer():
    waves = read_wrdata(RC_STEP, ["v(out)", "i(v1)"])
    assert set(waves) == {"time", "v(out)", "i(v1)"}
    assert len(waves["time"]) == 101
    assert waves["time"][-1] == pytest.approx(5e-9)

    # 1 V step at 1.005 ns into 1 kOhm and 1 pF
    elapsed = 1e-9
    expected = 1 - np.exp(-elapsed / 1e-9)
    index = np.argmin(abs(waves["time"] - (1.005e-9 + elapsed)))
    assert waves["v(out)"][index] == pytest.approx(expected, rel=0.02)
    assert waves["i(v1)"][index] == pytest.approx(-(1 - expected) * 1e-3, rel=0.02)


def test_names_match_without_case():
    waves = read_wrdata(RC_STEP, ["V(OUT)"])
    assert waves["V(OUT)"].max() == pytest.approx(1 - np.exp(-3.995), rel=0.02)


def garbled(tmp_path, edit):
    lines = RC_STEP.read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveError, match="no such"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_missing_vector_raises():
    with pytest.raises(WaveError, match="v\\(ta\\)"):
        read_wrdata(RC_STEP, ["v(out)", "v(ta)"])


def test_names_as_one_string_raise():
    with pytest.raises(TypeError):
        read_wrdata(RC_STEP, "v(out)")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "empty"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: [lines[0].replace("time", "index")] + lines[1:], "header"),
    (lambda lines: [lines[0].replace("i(v1)", "v(out)")] + lines[1:], "repeated"),
    (lambda lines: lines[:1], "fewer than two"),
    (lambda lines: lines[:20] + [lines[20] + " 1.0"] + lines[21:], "columns"),
    (lambda lines: lines[:20] + [lines[20].rsplit(None, 1)[0]] + lines[21:], "columns"),
    (lambda lines: lines[:20] + [lines[20].replace("e-", "x-", 1)] + lines[21:], "not a number"),
    (lambda lines: lines[:20] + [lines[20].rsplit(None, 1)[0] + " nan"] + lines[21:], "nan"),
    (lambda lines: lines[:20] + [lines[21], lines[20]] + lines[22:], "does not increase"),
    (lambda lines: lines[:20] + [lines[20], lines[20]] + lines[21:], "does not increase"),
    (lambda lines: lines + lines[:1], "not a number"),
])
def test_garbled_file_raises(tmp_path, edit, message):
    with pytest.raises(WaveError, match=message):
        read_wrdata(garbled(tmp_path, edit), ["v(out)"])


def test_frequency_scale(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency onoise_spectrum\n 1e6 2e-9\n 1e7 3e-9\n")
    waves = read_wrdata(path, ["onoise_spectrum"], scale="frequency")
    assert list(waves["frequency"]) == [1e6, 1e7]
    assert list(waves["onoise_spectrum"]) == [2e-9, 3e-9]
    with pytest.raises(WaveError, match="header"):
        read_wrdata(path, ["onoise_spectrum"])
