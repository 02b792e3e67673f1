# level_det: a bottom hold with no resting point

## What failed

With ta steady at its "1", the closed bottom hold kept discharging held for as long as it was
left alone. The DC balance deck `benches/blocks/level_det_rest.sp` shows it on the sheet of
commit 224e3b7: with the hold released, the operating point puts held 570 mV below ta in the
dark at tt (802 mV at ss, 392 mV at ff; ngspice on the build/corners headers with the TIA
schematic), because nothing but junction leakage balances the
sink. The offset bench's new search, which trims in calibration's own state with the loop
closed, found nothing to trim there and stopped at os_code 63 without a change of sign.

## Cause

The sink current M19 is 2:1 of the pair's excess on pull, and it is only zero when the pair is
balanced. Near balance M18 and M19 run in subthreshold, so the sink decays instead of
stopping, and every decade it falls moves held by a few millivolts more. The same deck with
25 nA fed into held from a bench source (`Iextra`) rests at −28 mV at tt on that sheet, and
at −19 mV with 250 nA, so the loop has a resting point as soon as something supplies current
for the sink to balance.

## Fix

A bleed of about 2.5 nA now pulls held up (MB1 to MB7: two stacked 0.42/8 devices on nbias
feed a 20 × 1/8 diode, and five 1/8 devices in series mirror it at 1/100). It is within the
droop budget (1.0 % of the quiet swing over 64 UI at tt in `level_det_tran`). With it the
loop rests where its sink equals the bleed. `signoff sim benches/crossings.toml level_det_rest
--corner C` on the committed sheet (TIA extracted) gives:

| Corner | Rest, dark (mV) | Rest, 40 µA "1" (mV) | Shift over the quiet swing (mV) | Shift, 25 to 250 nA of extra sink (mV) |
|---|---|---|---|---|
| tt | −36.6 | −38.6 | −2.0 | 8.5 |
| ss | −48.1 | −50.9 | −2.8 | 11.1 |
| ff | −29.4 | −30.9 | −1.5 | 6.1 |

The rest lies 30 to 50 mV below ta, because the pair's drains sit at different voltages
(sense at the mirror's Vgs, pull at M18's subthreshold Vgs) and the short pair has little
output resistance. It barely moves with the level, so calibration in the dark with the loop
closed absorbs it: the offset bench's search now runs in that state.

## What is still open

The threshold still moves after the preamble (`threshold_drift`, 2 % of the quiet swing), for
two reasons that the two decks separate.

1. The preamble leaves the hold where the loop can just act within one "1" bit. During each
   "0" the pair drives pull to ground, and during the next "1" the pair's error current must
   lift pull back to M18's threshold before the sink conducts. For a few femtofarads on pull,
   0.3 V of lift and 0.3 mS of pair gm, that takes an error of tens of millivolts in 0.4 ns.
   `level_det_tran` at tt shows the hold 5.8 mV below la_p's "1" at the preamble's end, where
   `level_det_rest` puts the resting point 38.6 mV below ta.
2. Once the preamble is over, a steady "1" lets the loop go on to its resting point, and the
   resting point itself moves by the shift per decade in the table as the sink current falls
   to the bleed.

`threshold_drift` (32-bit 1010 preamble, then a steady "1" to 13.1 µs, `signoff sim
signoff/ancor.toml threshold_drift --corner C` on the extracted TIA) reads 5.4 % at tt, 10.1 %
at ss and 7.2 % at ff. The hold moves by −6.1, −24.2 and +2.5 mV between 32 UI and 13.1 µs;
la_n ends 3.1 mV low at tt, 12.4 mV low at ss and 1.2 mV high at ff, and on the way it dips
5.6 mV at tt and 6.3 mV at ff just after the preamble.

## Attempts on threshold_drift

Each row is `threshold_drift` at tt / ss / ff and `offset_trimmed` over its 30 samples at tt,
from `signoff sim signoff/ancor.toml BENCH --corner C` on a copy of the tree with that sheet.

| # | Sheet | threshold_drift (%) | offset_trimmed, worst of 30 (mV) |
|---|---|---|---|
| 1 | bleed alone, 8 µm pair, 0.5 µm mirror | 8.8 / 14.6 / 7.6 | 5.88 |
| 2 | bleed, 24 µm pair and 1 µm mirror, so the pair charges pull faster | 5.3 / 7.6 / 7.2 | 6.52, one sample over |
| 3 | bleed, 16 µm pair and 1 µm mirror (committed) | 5.4 / 10.1 / 7.2 | 5.40 |

A faster pair helps the drift and costs the trimmed offset its margin, so the committed sheet
keeps the binding row. Two other subtractions were tried on scratch decks outside the project
and not kept. A folded subtraction, where a PMOS common-gate with a standing current holds the
pair's drain at the mirror's voltage, rested within 1.5 mV of ta at DC at tt, ss and ff and
moved less than 0.1 mV with the level, but on the quiet preamble the folded node averaged the
1010 pattern and the hold stopped 33 mV above the "1". Cascodes on both sides of the
subtraction lowered the shift per decade to about 1.4 mV but left either the quiet or the loud
preamble unacquired. Meeting the row needs a loop that settles within one preamble bit, for
example a gain stage ahead of the rectifying node, together with a subtraction whose output
resistance is high.

## Block budgets at the crossings

`signoff sim benches/crossings.toml level_det_tran --corner C` on the committed sheet (TIA
extracted, attack counted until the hold stays within 5 % of the swing of la_p's settled "1";
8.47 UI means not acquired within the preamble):

| Corner | Quiet threshold error (%) | Loud attack (UI) | Droop (%) |
|---|---|---|---|
| tt | −4.4 | 8.47 | 0.96 |
| ss | −1.1 | 8.47 | 0.62 |
| ff | −14.4 | 7.67 | 1.51 |
| ss, −40 °C, 1.89 V, high | +6.0 | 8.47 | 0.76 |
| ss, −40 °C, 1.71 V, high | −4.3 | 8.47 | 0.91 |
| ff, 95 °C, 1.71 V, high | −5.8 | 4.91 | 0.54 |
| ff, 95 °C, 1.71 V, low | −22.5 | 8.47 | 0.18 |
| sf, 95 °C, 1.71 V, high | −1.5 | 8.47 | 0.52 |
| fs, −40 °C, 1.89 V, low | −12.1 | 1.50 | 1.27 |
| fs, 95 °C, 1.71 V, high | −4.0 | 7.00 | 0.58 |
| tt, 27 °C, 1.8 V, high | +0.5 | 8.47 | 0.75 |
| tt, 27 °C, 1.8 V, low | −12.2 | 1.58 | 1.39 |

The threshold error here is taken without calibration, so it carries the loop's resting offset,
which the trim removes in use. Droop is met at every corner. The static error and attack stay
in the pending list.


The sink mirror M18, M19 was later changed from lvt devices to standard-threshold devices
of W 1.5 µm, which moves the resting points above; see the level detector's note on the dark resting
offset at hot crossings. Its sizes now are in the note on the sink ratio's mismatch.
