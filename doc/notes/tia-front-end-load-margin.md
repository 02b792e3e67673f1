# tia: low-gain margin with the front end on ta

## What failed

The loop bench stood in 50 fF on ta and on td for the level detector. With ta and td loaded
by the front end as the afe instantiates it (commit 1bc0c2f: level detector, gain detector on
hold and td_f, limiting amplifier with the offset DAC at code 41, bias, the afe's wire loads
and both slicers), `signoff sim signoff/ancor.toml loop_cold --corner ss` on the TIA of
42a26ea gave:

| ss, −40 °C, 1.89 V, high R and C | high gain (°) | low gain (°) |
|---|---|---|
| 50 fF on ta and td (CI run of 42a26ea) | 57.35 | 52.99 |
| the front end | 54.20 | 49.45 |

against the specification's 50°. At tt, ss and ff the low gain fell to 59.35°, 62.22° and
61.30° (62.58°, 65.92° and 63.71° with 50 fF).

## Cause

The front end loads ta with more than a capacitance. A copy of that loop deck with a 0 V
source between the TIA's ta and the front end, driven at low gain, reads the load's
admittance as i/v at ta:

| Frequency (GHz) | 0.5 | 1.0 | 1.5 | 2.0 |
|---|---|---|---|---|
| capacitance (fF) | 74 | 77 | 80 | 85 |
| conductance (µS) | −14 | −71 | −155 | −251 |

The negative conductance near the crossover (1.33 GHz) is the la_p follower's: a follower
whose output lags its gate draws a current that leads less than a capacitor's, and C6 across
its gate and source adds to it. Copies of the same loop deck with one part moved off ta each
give the low-gain margin that part costs:

| Part taken off ta | low gain (°) |
|---|---|
| none | 49.45 |
| hold switch M9 and M10 | 49.55 |
| C6 | 50.53 |
| hold pair's M15 | 50.63 |
| follower M3 | 52.31 |
| M3 and C6 | 55.49 |

## Fix

The zero of the switched compensation is set by MSC2's on-resistance in series with CL2 (the
note "tia-layout: low-gain margin in the cold, extracted"). MSC2 and its dummy twin MDSC2 go from
5 µm to 3.5 µm, which moves the zero down towards the cold crossover, and CL2 and CDL2 from
13 to 12 µm a side (about 300 fF), which gives back the low-gain bandwidth that the narrower
switch takes when hot. The layout draws both; ancor_tia passes DRC, LVS and its row.

`signoff sim benches/crossings.toml loop|ac --corner C` on b860bb7, extracted TIA:

| Figure | before (42a26ea, front end on ta) | after (b860bb7) |
|---|---|---|
| low-gain margin, worst of twelve crossings | 49.45° (ss, −40 °C, 1.89 V) | 53.31° (same) |
| high-gain margin, worst | 54.20° (same) | 54.53° (same) |
| low-gain loop gain above the crossover, at ff | 0.294 | 0.383 (the largest of the twelve) |
| low-gain bandwidth at ta, ff, 95 °C, 1.71 V, high R and C | 0.850 GHz (crossings of 84b6910, same TIA) | 0.861 GHz |
| high-gain bandwidth at ta, ff, 95 °C, 1.71 V, low R and C | 0.833 GHz (crossings of 84b6910) | 0.831 GHz |

The gain detector's latch delay on b860bb7 is 1.265 UI at ss and 0.993 UI at tt
(`gain_det_trip`, 1.27 and 0.997 on 84b6910).

## Attempts

Each was first run on copies of the extracted loop deck at ss, −40 °C, 1.89 V and of the
`ac` deck at ff, 95 °C, 1.71 V with high R and C, with only the device's size edited.

| Change | low-gain margin, cold (°) | low-gain bandwidth at ta, hot (GHz) | Kept |
|---|---|---|---|
| MSC2 at 4 µm, drawn and extracted | 52.87 | 0.842 | no: row tia_bandwidth_low, met before, lost |
| MSC2 from 4.7 to 4.1 µm | 50.38 to 52.48 | 0.8504 and 0.8502 at 4.7 and 4.5 µm, 0.8495 to 0.8448 at 4.4 to 4.1 µm | no: 51.04° at most where the bandwidth holds |
| CSW from 9.3 to 10.5, 11.5 and 12.5 µm a side, MSC2 at 5, 4.5 or 4 µm | 50.55 to 54.39 | 0.69 to 0.80 | no |
| MSC2 at 3.5 µm, CL2 at 12 µm (the fix), drawn and extracted | 53.31 | 0.861 | yes |

The level detector's load was not changed: its own follower bandwidth is within 1.4 % of its
5 GHz row at two crossings (5.06 and 5.07 GHz, level_det_ac in the crossings' table of 84b6910), and a smaller
follower or a resistor at its gate was not tried.

## A row lost: offset_trimmed

The clean-clone CI run of 14af078 missed offset_trimmed: 7.535 mV at tt, sample 14, and
6.116 mV at sample 6, against 6 mV (5.9973 mV worst, sample 6, in the CI run of 84b6910).

| offset bench, tt | os_code | dark residual (mV) | held bottom (mV) | held − dark (mV) |
|---|---|---|---|---|
| sample 14, CI run of 84b6910 | 35 | 0.27 | 5.94 | 5.67 |
| sample 14, CI run of 14af078 | 34 | 1.87 | 7.54 | 5.67 |
| sample 6, CI run of 84b6910 | 37 | 1.41 | 6.00 | 4.59 |
| sample 6, CI run of 14af078 | 36 | 1.72 | 6.12 | 4.40 |

Each sample's held-minus-dark difference stayed, and only the trim's last step moved. The
untrimmed offsets moved by −2.8 to +2.3 mV from one run to the other, 0.11 mV on average and
1.27 mV rms over the 30 samples, with no shift common to all. Magic numbers the extracted
devices by place, and the redrawn MSC2 and CL2 changed that order (in the run folders'
netlists, X18 and X21 swap their models), so each seed's random draws fall on other TIA
devices. Checked with a second run of the offset bench on sample 14 alone: the extracted TIA of
14af078 with its device lines put back in 84b6910's order gives os_code 35, 0.27 mV dark and
5.90 mV held (5.94 mV on the old drawing), and the same netlist in its own order 7.54 mV.

The worst over 30 samples is thus the largest held-minus-dark difference (−4.8 to +5.7 mV,
standard deviation 2.5 mV in the run of 14af078) plus a dark residual of 0 to 3.1 mV that the
six-step search leaves, and 84b6910's 5.9973 mV held no margin against another draw. The row
stands in `signoff/pending`; no design attempt at it is recorded yet.
