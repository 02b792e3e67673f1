import math
import sys
import types

import pytest

from ancor import characterise
from ancor.characterise import CharacterisationError


def test_merge_keeps_every_block_parameter():
    params = characterise.merge([("a", {"tia_zt_high": 2900.0}), ("b", {"la_gain": 52})])
    assert params == {"tia_zt_high": 2900.0, "la_gain": 52.0}


@pytest.mark.parametrize("results", [
    [("a", {"x": 1.0}), ("b", {"x": 2.0})],
    [("a", {"x": math.nan})],
    [("a", {"x": math.inf})],
    [("a", {"x": "1.0"})],
    [("a", {})],
])
def test_merge_refuses_twice_given_missing_or_unreal_values(results):
    with pytest.raises(CharacterisationError):
        characterise.merge(results)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_params({"la_gain": 52.262, "dac_lsb": 2.1062e-3}, path, "test corner")
    assert path.read_text().startswith("# test corner\n")
    assert characterise.read_params(path) == {"la_gain": 52.262, "dac_lsb": 2.1062e-3}


@pytest.mark.parametrize("text", ["la_gain\n", "la_gain 52 V\n", "la_gain fifty\n", "# only a comment\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(CharacterisationError):
        characterise.read_params(path)


def fake_block(name, function):
    module = types.ModuleType(name)
    module.characterise = function
    sys.modules[name] = module
    return name


def test_block_failure_becomes_a_characterisation_error():
    def broken(setup):
        raise ValueError("no crossing in the wave")
    good = fake_block("ancor_test_good_block", lambda setup: {"x_gain": 2.0})
    bad = fake_block("ancor_test_bad_block", broken)
    assert characterise.characterise(None, [good]) == {"x_gain": 2.0}
    with pytest.raises(CharacterisationError, match="ancor_test_bad_block: no crossing"):
        characterise.characterise(None, [good, bad])


def test_block_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.block_main("tia", lambda setup: {"x": 1.0}) == 1
    assert "tia characterisation failed" in capsys.readouterr().err
