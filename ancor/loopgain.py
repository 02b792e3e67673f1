"""Loop gain by Tian's method, and the phase margin, gain margin and loop peak read from it."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class LoopError(ValueError):
    pass


# columns that the loop deck writes for one gain, frequency first
COLUMNS = ("frequency", "vv_re", "vv_im", "iv_re", "iv_im", "vc_re", "vc_im", "ic_re", "ic_im")


@dataclass
class Margins:
    crossover_hz: float
    phase_margin_deg: float
    gain_margin_db: float | None
    phase_crossover_hz: float | None
    loop_peak: float
    loop_peak_hz: float | None


def _complex(name, values):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise LoopError(f"{name}: not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise LoopError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise LoopError(f"{name}: contains NaN or infinity")
    return array


def tian(v_volt, i_volt, v_curr, i_curr):
    """Return ratio from the two injections at the probe.

    v_volt, i_volt: probe voltage (amplifier side) and probe source current under voltage
    injection; v_curr, i_curr: the same under current injection. The probe source's current
    is ngspice's, positive from the amplifier side into the feedback side. The result is
    positive real at low frequency for negative feedback.
    """
    vv = _complex("voltage injection, node voltage", v_volt)
    iv = _complex("voltage injection, probe current", i_volt)
    vc = _complex("current injection, node voltage", v_curr)
    ic = _complex("current injection, probe current", i_curr)
    if not vv.size == iv.size == vc.size == ic.size:
        raise LoopError("the four probe vectors differ in length")
    denominator = 2 * (iv * vc - vv * ic) + vv + ic
    if np.any(denominator == 0):
        raise LoopError("probe vectors give a zero denominator")
    inner = 1 - 1 / denominator
    if np.any(inner == 0):
        raise LoopError("probe vectors give an infinite loop gain")
    return -1 / inner


def _log_interpolate(f0, f1, y0, y1, target_y0, target_y1):
    """Frequency, in log scale, where a quantity going from target_y0 to target_y1 crosses zero."""
    weight = target_y0 / (target_y0 - target_y1)
    frequency = np.exp(np.log(f0) + weight * (np.log(f1) - np.log(f0)))
    return frequency, y0 + weight * (y1 - y0)


def margins(frequency, loop):
    """Phase margin (worst unity crossing), gain margin and largest loop-gain peak above the first."""
    frequency = np.asarray(frequency, dtype=float)
    loop = _complex("loop gain", loop)
    if frequency.ndim != 1 or frequency.size != loop.size:
        raise LoopError("frequency and loop gain differ in length")
    if frequency.size < 3 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise LoopError("frequency must hold three or more positive points")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must increase")

    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise LoopError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise LoopError(f"loop gain starts at {phase[0]:.0f} deg: not negative feedback, "
                        "or the probe is reversed")
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain starts at {magnitude[0]:.3g}, below unity")

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError("loop gain never falls to unity within the sweep")
    k = below[0]
    log_magnitude = np.log(magnitude)
    crossover, phase_at = _log_interpolate(frequency[k - 1], frequency[k], phase[k - 1], phase[k],
                                           log_magnitude[k - 1], log_magnitude[k])
    phase_margin = 180 + phase_at

    # A resonance that lifts the loop gain above unity again crosses it twice more, and
    # the margin is the worst over every crossing, wrapped into (-180, 180].
    for j in range(k + 1, frequency.size):
        if (magnitude[j] >= 1) != (magnitude[j - 1] >= 1):
            _, phase_again = _log_interpolate(frequency[j - 1], frequency[j], phase[j - 1], phase[j],
                                              log_magnitude[j - 1], log_magnitude[j])
            phase_margin = min(phase_margin, (phase_again + 360) % 360 - 180)

    # first -180 deg crossing above the unity crossing
    gain_margin = phase_crossover = None
    for j in range(k, frequency.size):
        if phase[j] <= -180 < phase[j - 1]:
            phase_crossover, log_at = _log_interpolate(
                frequency[j - 1], frequency[j], log_magnitude[j - 1], log_magnitude[j],
                phase[j - 1] + 180, phase[j] + 180)
            gain_margin = -20 * log_at / np.log(10)
            break

    # Just above the crossover the loop gain is still near unity, so a resonance counts
    # only beyond the first local minimum that follows the crossover.
    peak, peak_frequency = 0.0, None
    for j in range(k, frequency.size - 1):
        if magnitude[j] <= magnitude[j - 1] and magnitude[j] < magnitude[j + 1]:
            tail = magnitude[j + 1:]
            top = int(np.argmax(tail))
            peak, peak_frequency = float(tail[top]), float(frequency[j + 1 + top])
            break

    return Margins(float(crossover), float(phase_margin),
                   None if gain_margin is None else float(gain_margin),
                   None if phase_crossover is None else float(phase_crossover),
                   peak, peak_frequency)


def read_probe(path):
    """Frequency and the four probe vectors from a file the loop deck wrote with wrdata."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if number == 1:
                continue
            raise LoopError(f"{path.name} line {number}: not numbers: {line[:60]}") from None
    if not rows:
        raise LoopError(f"{path.name} holds no data")
    widths = {len(row) for row in rows}
    if widths != {len(COLUMNS)}:
        raise LoopError(f"{path.name}: expected {len(COLUMNS)} columns, found {sorted(widths)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path.name}: contains NaN or infinity")
    column = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    vectors = [column[f"{name}_re"] + 1j * column[f"{name}_im"] for name in ("vv", "iv", "vc", "ic")]
    return column["frequency"], vectors
