# level_det: the sink ratio's mismatch under the held bottom

## What failed

The row offset_trimmed missed in the CI run of 14af078: 7.54 mV at tt, sample 14, against the
specification's 6 mV. `signoff sim signoff/ancor.toml offset --corner tt` on 4823c19 gives the
same figure. At sample 14 the search ends at os_code 34 with a dark residual of 1.87 mV, and the
held 40 µApp bottom adds 5.67 mV to it. Over the 30 samples, held − dark runs from −4.79 to
+5.67 mV (sd 2.47 mV). The dark residual runs from 0 to 3.10 mV.

## Cause

The spread of held − dark comes from the sink mirror M18 and M19 (L 0.15 µm, W 1.5 µm, 2:1).
Three runs show it.

1. Mismatch off, one gate at a time. This is the offset deck of sample 14 with the sample's
   header at MC_MM_SWITCH=0, and a DC source in series with the gate of one level-detector
   device. Without mismatch, held − dark is −0.68 mV. A source on M18's gate moves it by
   −0.129 mV per mV, and one on M19's gate by +0.156 mV per mV. The kit's mismatch for
   nfet_01v8 carries a size factor of 2.0 at 0.15 × 1.5 µm, so σ(Vt) is 14.1 mV for M18 and
   10.0 mV for M19. One σ on each then moves held − dark by 1.82 mV and 1.56 mV, 2.40 mV
   together, against the 2.47 mV sd over the samples. Thirteen other transistors of the
   level detector (followers, their sources, pair, mirror, tail, bias) each give at most
   0.07 mV per σ. The switches, M20 and the bleed were not tried.
2. The drawn offsets. ngspice's `show ... : delvto` on each sample's operating point reads
   the Vt offsets that the seeds give. Over the 30 samples their sd is 15.9 mV on M18 and
   9.8 mV on M19. Sample 14 draws +19.2 mV on M18 and −13.6 mV on M19. The two sensitivities
   of run 1 times these offsets follow the samples' held − dark with a correlation of 0.94,
   and leave 1.0 mV sd unexplained.
3. The hold at the measurement. A copy of run 1's deck, with probes in the level detector,
   shows why only the burst sees M18. At the dark rest, M19 carries the bleed (2.54 nA), so
   pull sits at M19's Vgs for that current whatever M18 does: held − ta is −31.62 mV with and
   without 7.09 mV on M18's gate. Within the burst the hold comes down from the "1"'s edge, and
   5.5 ns later it is still on the slow tail of that approach. There the ratio of M19 to M18
   sets how far it has come. With M18 stronger, the sink at 48 ns is 9.6 nA instead of 5.1 nA,
   and held − ta is −28.8 mV instead of −31.1 mV.

The bench's other part, the search's truncation, leaves up to one LSB. It stays. Sample 23's
3.10 mV is the search stopping at code 39, below the DAC's step from magnitude 7 to 8.

## Fix

M18 is now W 1.5 µm at L 0.3 µm, and M19 W 2.7 µm at L 0.3 µm (9:5). σ(Vt) falls to 7.6 and
5.1 mV. The same mismatch-off deck gives −1.05 and +0.71 mV per σ, 1.27 mV together. The
nominal held − dark is +0.91 mV.

Each row below is the offset bench's 30 samples at tt, on the sample netlists of the run on
4823c19 with M18 and M19 resized and the same seeds. Beside it are threshold_drift at tt and ss
on the decks of those rows' own run with M18 and M19 resized, and the gain latch on the loud
burst of `level_char` at fs, 95 °C, 1.71 V, high R and C. Two rows come from `signoff run
signoff/ancor.toml` on a tree with that sheet: the third row (4 / 0.3, 4.8 / 0.3) and the
committed one.

| M18 W / L, M19 W / L (µm) | offset_trimmed, worst of 30 (mV) | held − dark mean, sd (mV) | threshold_drift tt / ss (%) | fs_95_1v71_hi latch (ns) |
|---|---|---|---|---|
| 1.5 / 0.15, 2 × 1.5 / 0.15 (before) | 7.54, 2 over | −0.44, 2.47 | 5.46 / 7.48 | 1.256 |
| 4 / 0.3, 4 / 0.3 (1:1) | 2.57 | −1.70, 0.70 | 11.26 / | 1.220 |
| 4 / 0.3, 4.8 / 0.3 | 4.83 | +0.71, 0.99 | 5.60 / 15.24 | 1.174 |
| 3 / 0.5, 3 / 0.5 (1:1) | 2.89 | −1.00, 0.67 | 11.48 / | no rise, the loud burst does not switch |
| 1.5 / 0.3, 2.5 / 0.3 | 3.47 | −0.31, 1.37 | 5.51 / 9.05 | 1.250 |
| 1.5 / 0.3, 2.7 / 0.3 (committed) | 4.89 | +0.82, 1.53 | 5.38 / 6.88 | 1.234 |
| 1.5 / 0.3, 3 / 0.3 | 6.98, 3 over | +2.56, 1.72 | 5.20 / 4.01 | 1.210 |
| 1.5 / 0.15, 2 × 3 / 0.15 | 8.75, 5 over | +2.77, 2.28 | | |
| 4 / 0.3, 6 / 0.3 | 9.26, 10 over | +4.61, 1.19 | 5.10 / 7.64 | 1.121 |

Area matches the ratio, but the sink's gate capacitance on pull slows the loop in two ways. A
sink with less ratio leaves the hold above its resting point after the preamble at ss, so the
threshold drifts more. A sink with more ratio carries the held bottom past the dark rest within
the offset bench's 5 ns at tt. The committed sizing keeps the trimmed offset within 6 mV with
1.1 mV to spare, and threshold_drift at tt, ss and ff is 5.38, 6.88 and 7.28 %, below the
5.46, 7.48 and 7.41 % before. That row stays pending.

`signoff run signoff/ancor.toml` on the committed sheet: offset_trimmed 4.89 mV at sample 14;
every other row passes except the pending threshold_drift; faults 3 of 3.
