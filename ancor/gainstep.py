"""Settling after a gain switch and threshold error, from the TIA and level detector waves."""

import numpy as np

from ancor import measure

# A 1010 pattern a whole UI late looks like swapped levels, so the sample stays in the
# last three quarters of each bit. The chain ahead of ta delays by well under a UI.
PHASES = [step / 16 for step in range(4, 16)]


class GainstepError(ValueError):
    pass


def alternating(count, first=1):
    """A 1010 pattern of count bits."""
    return [first if index % 2 == 0 else 1 - first for index in range(count)]


def _levels(samples, bits):
    """Means of the samples under ones and zeros; a "1" pulls the signal low."""
    bits = np.asarray(bits)
    if not (bits == 1).any() or not (bits == 0).any():
        raise GainstepError("a level window needs both ones and zeros")
    return float(np.mean(samples[bits == 1])), float(np.mean(samples[bits == 0]))


def sample_phase(t, wave, first_time, bits, ui, window):
    """Fraction of a UI, from each bit's start, at which the last window bits open widest."""
    bits = np.asarray(bits)
    if not 0 < window <= bits.size:
        raise GainstepError(f"window of {window} bits for {bits.size} bits")
    indices = np.arange(bits.size - window, bits.size)
    best, best_swing = None, None
    for phase in PHASES:
        samples = measure.sample(t, wave, first_time + (indices + phase) * ui)
        one, zero = _levels(samples, bits[indices])
        if best_swing is None or zero - one > best_swing:
            best, best_swing = phase, zero - one
    if best_swing <= 0:
        raise GainstepError("ones sit above zeros in the settled window: levels swapped")
    return best


def switch_time(t, wave, level, edge, after):
    """First crossing of level in the direction of edge after a time; none raises."""
    times = measure.crossings(t, wave, level, edge)
    times = times[times > after]
    if not times.size:
        raise GainstepError(f"no {edge} through {level:g} after {after:.4g} s")
    return float(times[0])


def pulse_width(t, wave, level, after):
    """Width of the first high pulse that starts after a time."""
    rise = switch_time(t, wave, level, "rise", after)
    return switch_time(t, wave, level, "fall", rise) - rise


def settling(t, wave, first_time, bits, ui, switched, window=8, min_swing=0.0, tolerance=0.1):
    """UI from the switch until both levels stay within tolerance of the final swing.

    Bits are sampled at the phase where the last window bits open widest. The final
    levels are the means over that window, and every sample in it must already lie
    within tolerance and the levels of its two halves may differ by no more than a
    quarter of it, so a wave that is still moving at the end fails. Returns
    (settle_ui, swing, phase).
    """
    bits = np.asarray(bits)
    if window < 2 or bits.size < window + 2:
        raise GainstepError(f"{bits.size} bits leave no room for a window of {window}")
    phase = sample_phase(t, wave, first_time, bits, ui, window)
    times = first_time + (np.arange(bits.size) + phase) * ui
    samples = measure.sample(t, wave, times)

    tail = slice(bits.size - window, bits.size)
    one, zero = _levels(samples[tail], bits[tail])
    swing = zero - one
    if swing < min_swing:
        raise GainstepError(f"final swing {swing * 1e3:.1f} mV is below {min_swing * 1e3:.1f} mV")
    target = np.where(bits == 1, one, zero)
    error = np.abs(samples - target)
    half = window // 2
    first = _levels(samples[tail][:half], bits[tail][:half])
    second = _levels(samples[tail][half:], bits[tail][half:])
    drift = max(abs(a - b) for a, b in zip(first, second))
    if (error[tail] > tolerance * swing).any() or drift > 0.25 * tolerance * swing:
        raise GainstepError("the levels still move in the final window: not settled")

    after = np.flatnonzero(times > switched)
    if not after.size or after[0] >= bits.size - window:
        raise GainstepError("the switch lies in or after the final window")
    bad = after[error[after] > tolerance * swing]
    settled = after[0] if not bad.size else bad[-1] + 1
    return (times[settled] - switched) / ui, swing, phase


def threshold_error(t, signal, threshold, first_time, bits, ui, window=16):
    """Threshold minus the midpoint of the settled levels, in % of the swing, over the last bits.

    Returns (error_pct, swing).
    """
    bits = np.asarray(bits)
    phase = sample_phase(t, signal, first_time, bits, ui, window)
    indices = np.arange(bits.size - window, bits.size)
    times = first_time + (indices + phase) * ui
    one, zero = _levels(measure.sample(t, signal, times), bits[indices])
    swing = zero - one
    level = float(np.mean(measure.sample(t, threshold, times)))
    return 100 * (level - 0.5 * (one + zero)) / swing, swing
