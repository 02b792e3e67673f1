import numpy as np
import pytest

from ancor import loopgain

FREQUENCY = np.logspace(6, np.log10(2e10), 801)


def probe(loop_gain, input_admittance=1e-3, output_impedance=50.0, load_admittance=2e-3):
    """The four probe vectors of Tian's method for an amplifier -A behind output_impedance.

    Node a (amplifier input) has input_admittance to ground and takes the injected current,
    node b (feedback side) has load_admittance, and the probe source sits from a to b. A is
    chosen so that the true return ratio equals loop_gain.
    """
    z_node = 1 / (input_admittance + load_admittance)
    gain = loop_gain * (output_impedance + z_node) / z_node
    vectors = []
    for v_source, i_source in ((1, 0), (0, 1)):
        columns = []
        for a in gain:
            # unknowns: va, vb, probe current from a to b
            matrix = np.array([[input_admittance, 0, 1],
                               [-a / output_impedance, -(1 / output_impedance + load_admittance), 1],
                               [1, -1, 0]], dtype=complex)
            columns.append(np.linalg.solve(matrix, np.array([i_source, 0, v_source], dtype=complex)))
        columns = np.array(columns)
        vectors += [columns[:, 0], columns[:, 2]]
    return vectors


def two_pole(dc, first, second):
    s = 2j * np.pi * FREQUENCY
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_tian_recovers_the_return_ratio():
    known = two_pole(100, 1e7, 2e9)
    found = loopgain.tian(*probe(known))
    assert np.allclose(found, known, rtol=1e-6)


def test_tian_sees_a_reversed_probe_as_positive_feedback():
    v_volt, i_volt, v_curr, i_curr = probe(two_pole(100, 1e7, 2e9))
    found = loopgain.tian(v_volt, -i_volt, v_curr, -i_curr)
    with pytest.raises(loopgain.LoopError, match="negative feedback"):
        loopgain.margins(FREQUENCY, found)


def test_two_pole_margin():
    # crossover at 1 GHz with the second pole at 1 GHz: 45 deg, less the first pole's residue
    dc, first, second = 100.0, 1e7, 1e9
    loop = two_pole(dc, first, second)
    result = loopgain.margins(FREQUENCY, loop)
    exact = np.interp(0, -np.log(np.abs(loop)), FREQUENCY)
    assert result.crossover_hz == pytest.approx(exact, rel=2e-3)
    phase = -np.degrees(np.arctan(exact / first) + np.arctan(exact / second))
    assert result.phase_margin_deg == pytest.approx(180 + phase, abs=0.2)
    assert 50 < result.phase_margin_deg < 54
    assert result.gain_margin_db is None
    assert result.loop_peak == 0


def test_three_pole_gain_margin():
    s = 2j * np.pi * FREQUENCY
    pole = 2 * np.pi * 2e9
    loop = 4 / (1 + s / pole) ** 3
    result = loopgain.margins(FREQUENCY, loop)
    # -180 deg where each pole gives 60 deg: f = 2 GHz * tan 60, |T| = 4 / 8 = 0.5
    assert result.phase_crossover_hz == pytest.approx(2e9 * np.sqrt(3), rel=5e-3)
    assert result.gain_margin_db == pytest.approx(20 * np.log10(2), abs=0.05)


def resonant(peak_frequencies, heights):
    loop = two_pole(50, 2e7, 3e9)
    s = 2j * np.pi * FREQUENCY
    for frequency, height in zip(peak_frequencies, heights):
        w = 2 * np.pi * frequency
        loop = loop + height * (s * w / 20) / (s ** 2 + s * w / 20 + w ** 2)
    return loop


def test_resonance_above_crossover_is_the_peak():
    loop = resonant([9e9], [0.6])
    result = loopgain.margins(FREQUENCY, loop)
    assert result.loop_peak == pytest.approx(np.abs(loop[FREQUENCY > 4e9]).max(), rel=1e-9)
    assert 0.5 < result.loop_peak < 0.6
    assert result.loop_peak_hz == pytest.approx(9e9, rel=0.01)
    assert result.crossover_hz < 2e9


@pytest.mark.parametrize("heights", [[0.3, 0.7], [0.7, 0.3]])
def test_larger_of_two_resonances_in_either_order(heights):
    loop = resonant([6e9, 12e9], heights)
    result = loopgain.margins(FREQUENCY, loop)
    assert result.loop_peak == pytest.approx(np.abs(loop[FREQUENCY > 4e9]).max(), rel=1e-9)
    assert 0.6 < result.loop_peak < 0.75
    assert result.loop_peak_hz == pytest.approx(6e9 if heights[0] > heights[1] else 12e9, rel=0.02)


def test_loop_that_never_crosses_fails():
    with pytest.raises(loopgain.LoopError, match="never falls"):
        loopgain.margins(FREQUENCY, two_pole(1e6, 1e9, 1e10))


def test_loop_below_unity_from_the_start_fails():
    with pytest.raises(loopgain.LoopError, match="below unity"):
        loopgain.margins(FREQUENCY, two_pole(0.5, 1e8, 1e9))


@pytest.mark.parametrize("bad", [
    lambda v: v[:-1],
    lambda v: np.where(np.arange(v.size) == 10, np.nan, v),
    lambda v: [],
])
def test_garbled_probe_vector_fails(bad):
    vectors = probe(two_pole(100, 1e7, 2e9))
    vectors[2] = bad(vectors[2])
    with pytest.raises(loopgain.LoopError):
        loopgain.tian(*vectors)


def write_probe(path, rows):
    path.write_text("frequency vv_re vv_im iv_re iv_im vc_re vc_im ic_re ic_im\n"
                    + "".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))


def test_probe_file_round_trip(tmp_path):
    vectors = probe(two_pole(100, 1e7, 2e9))
    rows = np.column_stack([FREQUENCY] + [part for v in vectors for part in (v.real, v.imag)])
    write_probe(tmp_path / "loop.txt", rows)
    frequency, read = loopgain.read_probe(tmp_path / "loop.txt")
    assert np.allclose(frequency, FREQUENCY)
    result = loopgain.margins(frequency, loopgain.tian(*read))
    assert 60 < result.phase_margin_deg < 80


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(loopgain.LoopError, match="missing"):
        loopgain.read_probe(tmp_path / "loop_high.txt")


def test_probe_file_with_a_missing_column_fails(tmp_path):
    write_probe(tmp_path / "loop.txt", [[1e6, 1, 0, 1, 0, 1, 0, 1]])
    with pytest.raises(loopgain.LoopError, match="columns"):
        loopgain.read_probe(tmp_path / "loop.txt")


def test_probe_file_with_text_in_the_data_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_probe(path, [[1e6, 1, 0, 1, 0, 1, 0, 1, 0]])
    path.write_text(path.read_text() + "1e7 nan? 0 1 0 1 0 1 0\n")
    with pytest.raises(loopgain.LoopError, match="not numbers"):
        loopgain.read_probe(path)


def test_empty_probe_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("")
    with pytest.raises(loopgain.LoopError, match="no data"):
        loopgain.read_probe(path)


def test_resonance_above_unity_sets_the_margin():
    # a peak of 3 near 9 GHz crosses unity twice more, where the phase is far from -180 + 50
    loop = resonant([9e9], [3.0])
    result = loopgain.margins(FREQUENCY, loop)
    assert result.crossover_hz < 2e9
    assert result.loop_peak > 2
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    above = np.nonzero((FREQUENCY > 4e9) & (magnitude >= 1))[0]
    worst = min((phase[i] + 360) % 360 - 180 for i in (above[0], above[-1]))
    assert result.phase_margin_deg == pytest.approx(worst, abs=3)
    first = loopgain.margins(FREQUENCY, resonant([9e9], [0.3])).phase_margin_deg
    assert result.phase_margin_deg < first - 20
