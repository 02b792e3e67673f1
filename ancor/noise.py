"""Noise budget and sensitivity estimate from ngspice .noise results."""

import math
import re
from pathlib import Path

import numpy as np

from ancor.waves import WaveError, read_wrdata


class NoiseError(ValueError):
    pass


ASSIGNMENT = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_assignments(path):
    """{name: value} from lines of the form "name = number"; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = ASSIGNMENT.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: not 'name = number': {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}:{number}: {name} is {text}")
        if name in values:
            raise NoiseError(f"{path}:{number}: {name} given twice")
        values[name] = value
    if not values:
        raise NoiseError(f"{path}: no values")
    return values


def read_spectrum(path, name="onoise_spectrum"):
    """Frequency and noise density (per root hertz) from a wrdata file of the noise1 plot."""
    try:
        waves = read_wrdata(path, [name], scale="frequency")
    except WaveError as error:
        raise NoiseError(str(error)) from None
    density = waves[name]
    if (density < 0).any():
        raise NoiseError(f"{path}: negative noise density in {name}")
    return waves["frequency"], density


def integrate_psd(frequency, density, f_stop):
    """rms of a density (per root hertz) from the first frequency to f_stop.

    Each segment is integrated as a power law between its end points, as ngspice
    does, so white and 1/f spectra come out exact on a logarithmic grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2:
        raise NoiseError("fewer than two noise points")
    if frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise NoiseError("noise frequencies must be positive and rising")
    if f_stop > frequency[-1] * (1 + 1e-6):
        raise NoiseError(f"spectrum ends at {frequency[-1]:.4g} Hz, short of {f_stop:.4g} Hz")
    if f_stop <= frequency[0]:
        raise NoiseError(f"integration limit {f_stop:.4g} Hz lies below the spectrum")

    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], psd[:-1], psd[1:]):
        if f1 >= f_stop:
            break
        if s1 <= 0 or s2 <= 0:
            slope = 0.0
            s1 = s2 = 0.5 * (s1 + s2)
        else:
            slope = math.log(s2 / s1) / math.log(f2 / f1)
        end = min(f2, f_stop)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(end / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((end / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


# noise2 names: onoise_total.m.<path>.<model>[.<source>] for MOS devices,
# onoise_total_r.<path>.<element>[_<source>] for resistors and _d for diodes
ELEMENT = re.compile(r"^onoise_total[._]([a-z])\.(.+)$", re.IGNORECASE)


def device_totals(totals):
    """rms output noise of each device, {path: rms}, from the integrated noise2 values.

    A name that extends another name by a noise source is a part of that element and
    is left out. The elements of one kit subcircuit (a resistor's body and heads) add
    as powers into the device that holds them.
    """
    names = [name for name in totals if ELEMENT.match(name)]
    if not names:
        raise NoiseError("no device noise among the integrated totals")
    known = set(names)
    devices = {}
    for name in names:
        parts = [name[:index] for index, char in enumerate(name) if char in "._"]
        if any(part in known for part in parts):
            continue
        path = ELEMENT.match(name).group(2)
        device = path.rsplit(".", 1)[0] if "." in path else path
        devices[device] = devices.get(device, 0.0) + totals[name] ** 2
    return {device: math.sqrt(power) for device, power in devices.items()}


def block_totals(devices, instances):
    """rms of each block, {block: rms}; instances maps a path's first instance to its block."""
    lowered = {instance.lower(): block for instance, block in instances.items()}
    blocks = {}
    for device, rms in devices.items():
        instance = device.split(".", 1)[0].lower()
        if instance not in lowered:
            raise NoiseError(f"device {device} lies in no known block")
        block = lowered[instance]
        blocks[block] = blocks.get(block, 0.0) + rms ** 2
    return {block: math.sqrt(power) for block, power in blocks.items()}


def check_sum(devices, total, tolerance=0.03):
    """The devices' powers must add up to the total that ngspice integrated."""
    summed = math.sqrt(sum(rms ** 2 for rms in devices.values()))
    if total <= 0 or abs(summed / total - 1) > tolerance:
        raise NoiseError(f"device noise adds up to {summed:.4g}, the total is {total:.4g}")
    return summed


def q_for_ber(ber):
    """Q at which a Gaussian tail, 0.5 erfc(Q / sqrt 2), equals ber."""
    if not 0 < ber < 0.5:
        raise NoiseError(f"bit error ratio {ber} out of range")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def eye_slope(bandwidth, ui):
    """Slope at the eye centre, in swings per second, of a lone edge through one pole.

    The edge crosses the midpoint at tau ln 2 and is sampled half a UI later, where
    the response 1 - exp(-t / tau) still rises at 0.5 exp(-UI / 2 tau) / tau.
    """
    if bandwidth <= 0 or ui <= 0:
        raise NoiseError("bandwidth and UI must be positive")
    tau = 1 / (2 * math.pi * bandwidth)
    return 0.5 * math.exp(-ui / (2 * tau)) / tau


ELECTRON = 1.602176634e-19


def sensitivity_pp(noise_rms, q, jitter_rms, slope, shot_bandwidth=0.0):
    """Smallest peak-to-peak signal whose levels lie Q sigmas from the best threshold.

    Full extinction: the 0 level is dark. Both levels carry the circuit's noise and a
    jitter term, the sample moving along the slope (swings per second), and the 1 level
    adds the signal's own shot noise over shot_bandwidth:
    pp = Q (sigma_0 + sigma_1), solved by iteration.
    """
    if noise_rms <= 0:
        raise NoiseError(f"noise {noise_rms} must be positive")
    if (2 * q * slope * jitter_rms) ** 2 >= 1:
        raise NoiseError("jitter alone closes the eye at this Q")
    signal = 2 * q * noise_rms
    for _ in range(200):
        jitter = (signal * slope * jitter_rms) ** 2
        zero = math.sqrt(noise_rms ** 2 + jitter)
        one = math.sqrt(noise_rms ** 2 + jitter + 2 * ELECTRON * signal * shot_bandwidth)
        updated = q * (zero + one)
        if abs(updated - signal) <= 1e-12 * updated:
            return updated
        signal = updated
    raise NoiseError("sensitivity did not converge")
