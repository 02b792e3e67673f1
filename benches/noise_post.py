#!/usr/bin/env python3
"""Noise budget and sensitivity estimate from the noise deck's results in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ancor import noise  # noqa: E402

F_STOP = 1.25e9
BER = 1e-12
JITTER_RMS = 10e-12
UI = 800e-12
SHOWN = 8

# instances of the noise deck and their cells
INSTANCES = {"xpad": "rx_pad", "xtia": "tia", "xlevel": "level_det", "xgain": "gain_det",
             "xlim": "lim_amp", "xdac": "os_dac", "xbias": "bias",
             "xslice_even": "slicer", "xslice_odd": "slicer"}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise noise.NoiseError("SIGNOFF_DIR is not set")
    folder = Path(folder)

    gain = noise.read_assignments(folder / "noise_gain.txt")
    for name in ("zt_lo_ohm", "bw_lo_hz"):
        if name not in gain:
            raise noise.NoiseError(f"noise_gain.txt has no {name}")
    zt = gain["zt_lo_ohm"]
    frequency, density = noise.read_spectrum(folder / "noise_spectrum.txt")
    totals = noise.read_assignments(folder / "noise_totals.txt")
    if "onoise_total" not in totals:
        raise noise.NoiseError("noise_totals.txt has no onoise_total")

    # input-referred total from the spectrum, checked against ngspice's own integral
    output_rms = noise.integrate_psd(frequency, density, F_STOP)
    if abs(output_rms / totals["onoise_total"] - 1) > 0.03:
        raise noise.NoiseError(f"spectrum integrates to {output_rms:.4g} V, "
                               f"ngspice gives {totals['onoise_total']:.4g} V")
    input_rms = output_rms / zt

    # contributors
    devices = noise.device_totals(totals)
    noise.check_sum(devices, totals["onoise_total"])
    blocks = noise.block_totals(devices, INSTANCES)
    power = totals["onoise_total"] ** 2
    print(f"Noise budget at the limiting-amplifier output to {F_STOP / 1e9:g} GHz, "
          f"referred to the input by the midband {zt / 1e3:.4g} kOhm")
    print("  block          nA rms   share of power")
    for block, rms in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"  {block:<14} {rms / zt * 1e9:7.1f}   {100 * rms ** 2 / power:5.1f} %")
    print(f"  devices, largest {SHOWN} of {len(devices)}")
    for device, rms in sorted(devices.items(), key=lambda item: -item[1])[:SHOWN]:
        print(f"  {device:<24} {rms / zt * 1e9:7.1f}   {100 * rms ** 2 / power:5.1f} %")
    print(f"  total          {input_rms * 1e9:7.1f}")

    # sensitivity estimate
    q = noise.q_for_ber(BER)
    slope = noise.eye_slope(gain["bw_lo_hz"], UI)
    sensitivity = noise.sensitivity_pp(input_rms, q, JITTER_RMS, slope, F_STOP)
    print(f"Sensitivity estimate at BER {BER:g}: Q {q:.3f}, full extinction (the 0 level is dark), "
          f"the circuit's noise on both levels, the threshold where their error rates meet and an "
          f"ideal slicer. "
          f"Jitter of {JITTER_RMS * 1e12:g} ps rms moves the sample along the slope of a lone edge "
          f"through one pole at the measured {gain['bw_lo_hz'] / 1e9:.3g} GHz, sampled half a UI "
          f"after its midpoint ({slope * JITTER_RMS * 100:.3g} % of the swing rms), added in "
          f"quadrature. The 1 level adds the signal's shot noise to {F_STOP / 1e9:g} GHz.")
    print(f"budget_in_rms_ua = {input_rms * 1e6:.5g}")
    print(f"q_ber = {q:.5g}")
    print(f"sens_uapp = {sensitivity * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except noise.NoiseError as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
