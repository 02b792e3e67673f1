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

M18 is now W 1.5 µm at L 0.2 µm, and M19 W 2.7 µm at L 0.2 µm (9:5). σ(Vt) falls to 10.8 and
7.0 mV. The mismatch-off deck of run 1 gives −1.40 and +1.11 mV per σ, 1.79 mV together, and a
nominal held − dark of −0.15 mV.

The sink's gate capacitance on pull shapes the loop's dynamics as much as its area sets its
matching. So each sizing was run on every figure the sink moves. The offset bench's 30 samples
at tt ran on the sample netlists of the run on 4823c19, with M18 and M19 resized and the same
seeds. threshold_drift at tt and ss, and level_det_tran at the crossings where its rows held
before, ran on the decks of signoff runs with M18 and M19 resized. The quiet threshold error
(level_threshold_error, within ±2 %) held at tt, ss, ff_95_1v71_hi and fs_95_1v71_hi. The loud
attack (level_attack, at most 3 UI) held at ff, fs_m40_1v89_lo and tt_27_1v8_lo. "n.a." means
the loud preamble is not acquired. The committed row, and the L 0.3 µm sizing of commit
fc96b76, are also the figures of `signoff run signoff/ancor.toml` and `make crossings`.

| M18, M19 W / L (µm) | offset_trimmed, worst of 30 (mV) | held − dark mean, sd (mV) | threshold_drift tt / ss (%) | quiet threshold error tt / ss / ff_95_hi / fs_95_hi (%) | loud attack ff / fs_m40 / tt_27_lo (UI) |
|---|---|---|---|---|---|
| 1.5 / 0.15, 2 × 1.5 / 0.15 (before) | 7.54, 2 over | −0.44, 2.47 | 5.46 / 7.48 | +0.16 / +0.79 / −0.33 / −1.61 | 1.55 / 1.58 / 1.66 |
| 1.5 / 0.15, 2.7 / 0.15 | 7.59, 2 over | −0.45, 2.45 | 5.35 / 7.51 | −0.45 / −0.08 / −0.68 / −3.60 | 1.55 / 1.53 / 1.64 |
| 1.5 / 0.2, 2.7 / 0.2 (committed) | 5.17 | −0.11, 1.97 | 5.46 / 6.79 | +1.93 / +1.61 / +1.58 / −1.30 | 1.58 / 1.55 / 1.65 |
| 2 / 0.2, 3.2 / 0.2 | 4.28 | −0.65, 1.62 | 5.53 / 9.61 | +2.58 / +2.86 / +1.81 / −0.55 | 1.62 / 1.59 / 1.71 |
| 2 / 0.2, 3.6 / 0.2 | 7.12, 2 over | +1.29, 2.04 | 5.30 / 6.15 | +1.89 / +0.91 / +1.63 / −2.43 | n.a. / n.a. / 1.63 |
| 1.5 / 0.3, 2.25 / 0.3 | 2.87 | −1.63, 1.13 | 5.64 / 11.93 | +3.39 / +4.40 / +3.03 / +1.12 | 1.66 / 1.64 / 2.79 |
| 1.5 / 0.3, 2.7 / 0.3 (fc96b76) | 4.89 | +0.82, 1.53 | 5.38 / 6.88 | +3.09 / +2.87 / +2.87 / −0.27 | n.a. / n.a. / 1.69 |
| 4 / 0.3, 4 / 0.3 | 2.57 | −1.70, 0.70 | 11.26 / not run | not run | not run |
| 4 / 0.3, 4.8 / 0.3 | 4.83 | +0.71, 0.99 | 5.60 / 15.24 | not run | not run |
| 3 / 0.5, 3 / 0.5 | 2.89 | −1.00, 0.67 | 11.48 / not run | not run | not run; the loud burst does not switch at fs_95_1v71_hi |
| 4 / 0.3, 6 / 0.3 | 9.26, 10 over | +4.61, 1.19 | 5.10 / 7.64 | not run | not run |

A sink with less ratio leaves the hold above its resting point after the preamble at ss, so
the threshold drifts more. A sink with more ratio, or more capacitance on pull, carries the held
bottom past the dark rest within the offset bench's 5 ns at tt. Longer devices also move the
quiet threshold error at tt and ss by 2 to 4 % of the swing. The sizing of fc96b76 met the
offset with 1.1 mV to spare, but `make crossings` on it lost the quiet threshold error at tt,
ss and ff_95_1v71_hi and the loud attack at ff and fs_m40_1v89_lo. At tt that threshold error went from
+0.16 % to +3.09 % of the quiet swing (about 103 mV), about 3.0 mV. The DC deck `level_det_rest` in the
same sweep moved the dark rest by only 1.8 mV (−29.8 against −31.6 mV on b860bb7), which is
0.9 mV at the threshold, so most of the shift arises within the preamble's transient, not at
the DC resting point. The committed sizing keeps
every one of those. threshold_drift is 5.46, 6.79 and 7.44 % at tt, ss and ff (5.46, 7.48 and
7.41 % before), and that row stays pending. One figure moved the other way. On gainstep's 150 µApp burst after a
guard, the threshold error is +2.2 % at tt and +2.0 % at ss, up from +1.9 % and +1.8 %, against
the architecture's 2 % (`signoff sim signoff/ancor.toml gainstep --corner tt` on cd0788f, and the
CI run at ss). That error stands with the level detector's other static errors in the pending
list.

The margin is smaller than the spread. Take the dark residual as spread evenly over one LSB
(2.1 mV) and held − dark as normal, with the committed row's mean and sd. Then about 0.7 % of
samples would lie beyond 6 mV (2.2 % before), and a 30-sample run on other seeds would miss
the row about one time in five (one time in two before). The sizings that cut the sd below
1.6 mV each lost a threshold error, a loud attack or the drift at ss. A smaller spread still
needs a sink whose matching does not cost capacitance on pull.

`signoff run signoff/ancor.toml` on the committed sheet: offset_trimmed 5.17 mV at sample 14.
Every other row passes except the pending threshold_drift.
