# level_det: current sources at the cold slow crossing

## Design

The followers M3, M5 and M7 (lvt, L 0.35 µm, bulk on source) sit on ta, td and held, and
their current sources M4, M6 and M8 hang from vdd on pbias, at 20, 5 and 5 times the density of
the diode M2. The hold pair's tail M13 is a fourth source on pbias. Every source on pbias has
the same overdrive, so the same Vdsat. The sheet is unchanged by this note: the attempts below
were measured and then taken out again, for the reasons given at the end.

## Measuring saturation

`level_det_rest` takes the dark operating point with the hold loop closed and prints
`sat_margin_<device>_mv`, which is Vds − Vdsat from the BSIM4 operating point of each source
(M1, M4, M6, M8, M13 and the bleed's stacks MB1 and MB3, each stack by its drain-end device),
and their least value as `sat_margin_min_mv`. The dark is the worst case, because ta and with
it the followers' sources sit highest there. The row `level_sources_saturated` in the block
budgets asks for at least 0 mV, and we aimed at 50 mV. The deck prints no figure when the
operating point is missing, when M3 and M4 disagree on la_p's current by more than 0.1 %, or
when held lies more than 0.3 V from ta. The last two catch a fallback transient operating
point that stopped before the hold capacitor settled.

On the sheet as it stands, `signoff sim benches/crossings.toml level_det_rest --corner C`
gives:

| Corner | M4 (mV) | M6 (mV) | M8 (mV) | M13 (mV) | Least (mV) |
|---|---|---|---|---|---|
| tt | 142.2 | 142.9 | 173.4 | 181.7 | 142.2 |
| ss | 49.5 | 50.2 | 88.9 | 105.5 | 49.5 |
| ff | 239.9 | 240.5 | 265.6 | 263.1 | 239.9 |
| ss, −40 °C, 1.89 V, high | 128.1 | 128.4 | 142.4 | 144.2 | 128.1 |
| ss, −40 °C, 1.71 V, high | −9.9 | −9.7 | 1.9 | 15.9 | −9.9 |
| ff, 95 °C, 1.71 V, high | 214.8 | 217.0 | 322.2 | 295.1 | 214.8 |
| ff, 95 °C, 1.71 V, low | 101.4 | 104.0 | 223.1 | 207.3 | 101.4 |
| sf, 95 °C, 1.71 V, high | 92.0 | 93.7 | 177.8 | 167.3 | 92.0 |
| fs, −40 °C, 1.89 V, low | 195.2 | 195.6 | 216.2 | 219.6 | 195.2 |
| fs, 95 °C, 1.71 V, high | 168.1 | 169.2 | 219.8 | 225.9 | 168.1 |
| tt, 27 °C, 1.8 V, high | 183.5 | 184.1 | 213.6 | 215.6 | 183.5 |
| tt, 27 °C, 1.8 V, low | 88.4 | 89.1 | 121.0 | 137.3 | 88.4 |

M1, MB1 and MB3 have more than 400 mV everywhere. The row fails only at ss, −40 °C, 1.71 V,
and the 50 mV aim is missed at ss as well.

## Cause

At ss, −40 °C, 1.71 V, ta's dark level is 0.889 V, so 0.82 V between ta and vdd must hold the
follower's Vsg and its source's Vds. The dark operating point puts M3's Vsg at 0.664 V, which
leaves 0.155 V for M4, against a Vdsat of 0.165 V.

The pending list says that M4 carries 409 µA of its 649 µA there. We checked on a simpler deck
how much of that is triode: M4 alone at ss, −40 °C, with its gate held at the dark operating
point's pbias and its drain swept.

| M4's Vds (V) | 0.10 | 0.155 | 0.20 | 0.25 | 0.40 | 0.60 | 0.824 (M2's) |
|---|---|---|---|---|---|---|---|
| M4's current (µA) | 321 | 412 | 459 | 494 | 556 | 612 | 666 |

Above Vdsat the current still rises by 45 % up to the diode's Vds, so most of the shortfall is
the output conductance of a 0.5 µm lvt source, and saturation gives little of it back. The
circuit agrees: in the first attempt below, M4 is saturated by 50.6 mV and still carries 405 µA.

Two ways remain to open the gap: a lower Vdsat (sources at a lower density) or a lower Vsg
(followers at a lower density). M4 is the largest load on la_p. With only its drain junction
taken out (ad and pd of M4 set to zero in the `level_det_ac` deck that signoff wrote), la_p's
bandwidth at ss, −40 °C, 1.89 V rises from 5.06 to 6.22 GHz, and at sf, 95 °C, 1.71 V from 5.07
to 7.19 GHz. A wider source therefore costs bandwidth almost in proportion. A wider follower
does not, because its source junction is shorted by its bulk and its larger Cgs feeds ta
forward to la_p much as C6 does. On a deck with one follower stack alone at ss, −40 °C (gate at
0.889 V, the dark current forced into its source), Vsg falls from 0.665 V at W 10 µm to 0.594 V
at W 25 µm at 409 µA, and from 0.710 to 0.626 V at the full 649 µA.

## Attempts

Figures are from `signoff sim benches/crossings.toml BENCH --corner C` with the benches
`level_det_rest`, `level_det_ac` and `level_det_tran`, at the twelve crossings. The least
margin is `sat_margin_min_mv`.

| # | Change | Least margin (mV) | la_p bandwidth (GHz) | td_f bandwidth (GHz) | Outcome |
|---|---|---|---|---|---|
| 1 | M2, M4, M6, M8 and M13 at W 25 µm, 2.5 times wider at the same currents | 50.6 (M4) at ss, −40 °C, 1.71 V | 2.56 to 4.01 | 2.55 to 4.48 | bandwidth lost at every crossing |
| 2 | M3, M5 and M7 at W 25 µm, C6 removed, the hold pair's wells on tail | 43.8 (M13) at ss, −40 °C, 1.71 V | 5.78 to 19.4 | 8.3, or flat to 40 | M13 short of 50 mV, and the hold moves at 95 °C |
| 3 | M3, M5 and M7 at W 25 µm, C6 removed, M13 on its own bias pair at two fifths of M2's density | 51.6 (M4) at ss, −40 °C, 1.71 V | 5.77 to 19.4 | 8.3, or flat to 40 | every block budget kept, offset_trimmed lost |

In attempt 1, 1.5 times wider sources (not run through signoff) already give 3.9 GHz at ss,
−40 °C, 1.89 V. In attempt 2 the pair's wells on tail lower the pair's Vsg, which gives M13 its
headroom, but they move the hold loop's resting point at 95 °C (−141.8 against −124.8 mV at ff,
95 °C, 1.71 V, high), and the static threshold error at sf, 95 °C, 1.71 V goes from −1.5 % to
−2.9 %. In attempt 3, M1B (half of M1) feeds a 12.5 µm diode M2B, and M13 (50 µm) copies it
four times, so M13 keeps its 80 µA with a Vdsat about 60 mV lower, and the pair is left as it
was. Attempt 3 at every crossing:

| Corner | M4 (mV) | M8 (mV) | M13 (mV) | la_p (GHz) | td_f (GHz) | Gain | Rest, dark (mV) | Threshold error (%) | Loud attack (UI) | Droop (%) | Supply (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 251.1 | 283.1 | 276.4 | 8.48 | 40.0 | 0.908 | −35.8 | −3.1 | 8.47 | 0.88 | 1.42 |
| ss | 165.4 | 207.0 | 209.2 | 6.89 | 40.0 | 0.896 | −46.9 | −0.2 | 8.47 | 0.51 | 1.36 |
| ff | 336.1 | 362.1 | 348.2 | 19.32 | 40.0 | 0.918 | −28.7 | −13.5 | 7.85 | 1.47 | 1.49 |
| ss, −40 °C, 1.89 V, high | 202.0 | 216.2 | 215.5 | 5.86 | 10.3 | 0.921 | −15.7 | 9.2 | 8.47 | 0.63 | 0.96 |
| ss, −40 °C, 1.71 V, high | 51.6 | 64.6 | 84.3 | 5.77 | 8.3 | 0.870 | −15.0 | −1.9 | 8.47 | 0.75 | 0.80 |
| ff, 95 °C, 1.71 V, high | 346.2 | 457.9 | 400.3 | 16.70 | 40.0 | 0.899 | −125.9 | −5.9 | 7.91 | 0.49 | 1.48 |
| ff, 95 °C, 1.71 V, low | 247.6 | 376.7 | 328.2 | 19.26 | 40.0 | 0.892 | −146.7 | −22.0 | 8.47 | 0.13 | 2.00 |
| sf, 95 °C, 1.71 V, high | 203.0 | 292.7 | 258.6 | 6.18 | 40.0 | 0.901 | −100.7 | −1.3 | 8.47 | 0.46 | 1.28 |
| fs, −40 °C, 1.89 V, low | 299.7 | 320.7 | 317.6 | 19.40 | 40.0 | 0.916 | −23.4 | −11.0 | 1.50 | 1.23 | 1.58 |
| fs, 95 °C, 1.71 V, high | 308.4 | 361.6 | 344.5 | 16.60 | 40.0 | 0.899 | −60.1 | −3.7 | 6.99 | 0.49 | 1.56 |
| tt, 27 °C, 1.8 V, high | 287.2 | 317.8 | 304.3 | 6.98 | 40.0 | 0.911 | −34.1 | 1.5 | 8.47 | 0.67 | 1.23 |
| tt, 27 °C, 1.8 V, low | 203.7 | 237.9 | 239.8 | 18.32 | 40.0 | 0.902 | −38.4 | −10.9 | 1.57 | 1.29 | 1.70 |

Against the sheet as it stands, with each cell giving the sheet first and attempt 3 second:

| Corner | Threshold error (%) | Loud attack (UI) | Droop (%) | Supply (mA) | la_p ringing, quiet (mV) | Follower gain |
|---|---|---|---|---|---|---|
| tt | −4.4 / −3.1 | 8.47 / 8.47 | 0.96 / 0.88 | 1.34 / 1.42 | 2.3 / 3.9 | 0.868 / 0.908 |
| ss | −1.1 / −0.2 | 8.47 / 8.47 | 0.62 / 0.51 | 1.26 / 1.36 | 0.9 / 1.8 | 0.826 / 0.896 |
| ff | −14.4 / −13.5 | 7.67 / 7.85 | 1.51 / 1.47 | 1.42 / 1.49 | 0.4 / 0.9 | 0.890 / 0.918 |
| ss, −40 °C, 1.89 V, high | 6.0 / 9.2 | 8.47 / 8.47 | 0.76 / 0.63 | 0.91 / 0.96 | 14.7 / 18.5 | 0.882 / 0.921 |
| ss, −40 °C, 1.71 V, high | −4.3 / −1.9 | 8.47 / 8.47 | 0.91 / 0.75 | 0.71 / 0.80 | 10.5 / 13.6 | 0.757 / 0.870 |
| ff, 95 °C, 1.71 V, high | −5.8 / −5.9 | 4.91 / 7.91 | 0.54 / 0.49 | 1.40 / 1.48 | 0.3 / 0.0 | 0.873 / 0.899 |
| ff, 95 °C, 1.71 V, low | −22.5 / −22.0 | 8.47 / 8.47 | 0.18 / 0.13 | 1.88 / 2.00 | 1.6 / 1.4 | 0.841 / 0.892 |
| sf, 95 °C, 1.71 V, high | −1.5 / −1.3 | 8.47 / 8.47 | 0.52 / 0.46 | 1.20 / 1.28 | 0.4 / 1.2 | 0.849 / 0.901 |
| fs, −40 °C, 1.89 V, low | −12.1 / −11.0 | 1.50 / 1.50 | 1.27 / 1.23 | 1.51 / 1.58 | 3.2 / 4.7 | 0.883 / 0.916 |
| fs, 95 °C, 1.71 V, high | −4.0 / −3.7 | 7.00 / 6.99 | 0.58 / 0.49 | 1.48 / 1.56 | 0.4 / 1.1 | 0.866 / 0.899 |
| tt, 27 °C, 1.8 V, high | 0.5 / 1.5 | 8.47 / 8.47 | 0.75 / 0.67 | 1.17 / 1.23 | 4.9 / 7.1 | 0.880 / 0.911 |
| tt, 27 °C, 1.8 V, low | −12.2 / −10.9 | 1.58 / 1.57 | 1.39 / 1.29 | 1.59 / 1.70 | 0.2 / 0.8 | 0.845 / 0.902 |

- The supply at tt rises from 1.34 to 1.42 mA, within the 1.5 mA budget. Most of it is M4, M6
  and M8 carrying more current at their larger Vds, and about 20 µA is M1B's. At ff,
  95 °C, 1.71 V, low, the block draws 2.00 mA (1.88 mA before).
- The static threshold error improves at nine crossings and is within 2 % at ss, at ss,
  −40 °C, 1.71 V, at sf, 95 °C, 1.71 V and at tt, 27 °C, 1.8 V, high. At ss, −40 °C, 1.89 V it
  grows from +6.0 % to +9.2 %, where la_p's ringing on the quiet preamble grows from 14.7 to
  18.5 mV. Part of that is ta itself, which rings more under the wider followers: in
  `level_det_ac`'s response from the photodiode to ta, the peaking at ss, −40 °C, 1.89 V rises
  from 1.14 to 1.53 dB, and ta's bandwidth at tt from 1.69 to 1.78 GHz.
- The loud attack is unchanged within 0.2 UI except at ff, 95 °C, 1.71 V, high (7.9 against
  4.9 UI), and above 3 UI there either way. Droop falls at every crossing.
- `threshold_drift` at tt (`signoff sim signoff/ancor.toml threshold_drift --corner tt`) reads
  5.38 %, against 5.4 % on the sheet.

## Why attempt 3 was taken out

`signoff sim signoff/ancor.toml offset --corner tt`, run on two copies of the tree that
differ only in the level detector's sheet, gives a worst trimmed offset of 4.99 mV over the 30
samples on the sheet as it stands and 9.20 mV (sample 27, from the held offset) with attempt
3, against 6 mV. The samples are not the same draws in the two runs: M1B and M2B enter the
netlist ahead of M3, so every device from there on, the limiting amplifier's pair included,
draws other mismatch values. To separate the draws from the design, we ran a third copy: the
sheet as it stands with M1B and M2B added but M13 left on pbias, so that its draws are attempt
3's. It gives 4.50 mV at worst, and sample 27 reads 1.99 mV there against 9.20 mV in attempt 3.
The held offset's spread grows from 2.12 to 3.34 mV (σ over the 30 samples) with attempt 3's
sizes, so the loss is the design's and not the draws'.

## What is left

A fourth copy separates the two halves of attempt 3. With only the followers widened and C6
removed (no new devices, so the same draws as the sheet as it stands), the worst trimmed
offset is 7.29 mV at sample 29, which reads 2.20 mV on the sheet, and the held offset's spread
is 2.82 mV against 2.64 mV. The offset loss therefore comes with the wider followers and the
missing C6, not with M13's bias, and we have not yet found its mechanism. A next step is to
widen the followers with C6 kept, and to look at how the hold captures the preamble in the
offset bench's worst samples.

Within these limits the saturation aim and the offset row have not been met together. The
headroom at ss, −40 °C, 1.71 V is 0.82 V between ta and vdd, and only a lower follower Vsg fits
a source's Vdsat and 50 mV into it without losing la_p's bandwidth.

`level_det_ac` now gives a bandwidth of 40 GHz, the end of its sweep, where the gain stays
within 3 dB of its 10 MHz value to the end. C7 and M5's Cgs form a capacitive divider whose
floor lies above that line for td_f at four crossings on the sheet as it stands (ten with
attempt 3), where the deck used to print no `bw_td_f_ghz` at all.
