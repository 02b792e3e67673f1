# level_det: the dark resting offset at hot and fast crossings

## What failed

At ff, 95 °C, 1.71 V with low R and C, the lane's quiet burst failed on the sheet of commit
3fcbf92. The project's own lane
bench there, `signoff sim signoff/ancor.toml lane_hot --corner ff` (row prbs_hot), took
os_code 51 from the logic's calibration on the model and then stopped in its eye-centre
run: the quiet burst's crossings at the LA output shared no phase (resultant 0.21), so the
eye there was closed. The offset bench's own closed-loop search at the same crossing
(`signoff sim signoff/ancor.toml offset --corner ff --at temp=95 --at vdd=1.71 --samples 0`)
found 55, four codes from the model's, and the lane bench at 1.89 V, the same crossing
otherwise, stopped in the same way (resultant 0.28).

## Cause

Calibration trims the LA input in the dark with the hold loop closed and at rest, where the
sink carries only the bleed's nanoamperes. In that state pull sits at the sink mirror's Vgs
for about a nanoampere, and the mirror's output M17 works at that drain voltage while M16 works
at its own Vgs. `signoff sim benches/crossings.toml level_det_rest --corner C` prints it
(`pull_dark_v`, `sat_margin_m17_dark_mv`, `mirror_ratio_dark`, M17's current over M16's):

| Sheet | Corner | pull (V) | M17 Vds − Vdsat (mV) | I(M17) / I(M16) | held − ta at rest (mV) |
|---|---|---|---|---|---|
| 3fcbf92 | tt | 0.287 | +86 | 0.941 | −36.6 |
| 3fcbf92 | ff_95_1v71_lo | 0.124 | −182 | 0.546 | −145.2 |
| 84b6910 | tt | 0.341 | +140 | 0.954 | −31.6 |
| 84b6910 | ff_95_1v71_lo | 0.195 | −93 | 0.777 | −86.3 |

Hot and fast, the lvt sink's subthreshold Vgs at a nanoampere falls to about 0.12 V, M17
goes into triode, the pair must tilt until its ta side carries only what M17 does, and held
rests 145 mV below ta. Within a burst the hold is pumped in each "1" and never reaches that
point, so the code trims an offset that the burst does not carry.

The second, simpler deck is the calibration residual bench (`signoff sim benches/crossings.toml
cal_residual --corner C`, row calibration_residual): the quiet burst alone on the front end at
os_code 0, with the quiet payload's eye middle at the LA input set against the closed-loop dark
value from an operating point. On the 3fcbf92 sheet it reads −39.6 mV at ff_95_1v71_lo (−53 %
of the swing) and −38.9 mV at ff_95_1v71_hi, against −5.9 mV at tt.

## Fix

The sink mirror M18 and M19 became standard-threshold nfet_01v8 at L 0.15 µm, W 1.5 µm, 2:1, in
place of lvt devices at W 1 µm (its sizes now are in the level detector's note on the sink
ratio's mismatch). At the bleed's current the standard devices' Vgs is about
0.1 V higher at every corner, so pull rests higher and M17 is much nearer saturation when hot
(table above). The pair, the mirror M16/M17 and the bleed are unchanged.

The sizes were chosen with the offset bench's 30 samples at tt (`signoff sim
signoff/ancor.toml offset --corner tt`), whose held 40 µApp bottom sits against the dark trim
with no margin to spare (worst 5.40 mV against 6 mV on 3fcbf92), and with the loud burst's
gain switch at fs, 95 °C, 1.71 V, high R and C (`signoff sim benches/crossings.toml level_char
--corner fs_95_1v71_hi`, which stops when g_low does not rise within the arming window):

| Sink mirror, standard devices | offset_trimmed, worst of 30 (mV) | cal_residual at ff_95_1v71_lo (mV) | Loud burst switches at fs_95_1v71_hi |
|---|---|---|---|
| L 0.3 µm, W 2 µm, 2:1 | 9.04, 8 samples over | −12.9 | not run |
| L 0.5 µm, W 3.35 µm, 2:1 | 15.29, all 30 over | | not run |
| L 0.15 µm, W 1 µm, 2:1 | 6.75, 1 over | −15.9 | no |
| L 0.15 µm, W 1.5 µm, 2:1 (commit 84b6910) | 6.00 | −20.0 | yes |
| L 0.15 µm, W 2 µm, 2:1 | 7.52, 2 over | | not run |
| L 0.15 µm, W 1 µm, 3:1 | 14.39, 11 over | | not run |
| L 0.15 µm, W 1 µm, 5:3 | 6.75, 2 over | | yes |
| L 0.15 µm, W 1 µm, 3:2 (commit cd7aa11) | 4.94 | −19.0 | no |

A stronger or longer sink carries the held bottom further past the dark resting point within
the offset bench's 5 ns, and a weaker one lets the gain detector's window close before the
latch sets on the loud burst at fs_95_1v71_hi (with the 3:2 sink `gain_det_trip` also gave no
trip at ff_95_1v71_hi, and the gain latch delay at tt grew from 0.975 to 1.028 UI). The
committed sizing meets both with no margin left on the offset, and gives up part of the
improvement at the hot corner.

The sizing has costs at the crossings (`make crossings` on 84b6910 against edd8cfb): the gain
latch delay after the trip grew by 0.02 to 0.05 UI (0.997 UI at tt, 1.27 at ss), and at fs,
95 °C, 1.71 V, high R and C the gain detector's deck no longer sets g_low on the burst at 1.5
times its ramp's trip current (200 µApp), where on edd8cfb it did; the 1.6 mApp burst of the
level characterisation still switches there. The quiet threshold error of level_det_tran lies
between −13.6 % and +9.3 % of the swing over the twelve corners (−22.5 % to +6.0 % before),
and threshold_drift between 3.6 % and 31.5 % (3.7 % to 58.7 % before).

`signoff sim benches/crossings.toml cal_residual --corner C` on the two sheets (mV, share of
the quiet swing in brackets; the residual budget is 6 mV; the 84b6910 column is the crossings
run of `make crossings` on that commit):

| Corner | 3fcbf92 | 84b6910 |
|---|---|---|
| tt | −5.9 (−6 %) | −6.5 (−7 %) |
| ss | −11.1 (−10 %) | −9.1 (−8 %) |
| ff | +2.8 (+4 %) | +2.8 (+4 %) |
| ss, −40 °C, 1.89 V, high | −3.2 | −2.4 |
| ss, −40 °C, 1.71 V, high | −2.8 | −2.1 |
| ff, 95 °C, 1.71 V, high | −38.9 (−35 %) | −20.2 (−18 %) |
| ff, 95 °C, 1.71 V, low | −39.6 (−53 %) | −20.0 (−27 %) |
| sf, 95 °C, 1.71 V, high | −32.3 (−29 %) | −15.6 (−14 %) |
| fs, −40 °C, 1.89 V, low | −0.9 | −0.9 |
| fs, 95 °C, 1.71 V, high | −13.5 (−12 %) | −12.1 (−10 %) |
| tt, 27 °C, 1.8 V, high | −6.6 (−6 %) | −6.3 (−5 %) |
| tt, 27 °C, 1.8 V, low | −2.3 | −2.4 |

The lane bench at the failing crossing now passes: `signoff sim signoff/ancor.toml lane_hot
--corner ff` takes os_code 44 from the logic's calibration on the model (the offset bench's
closed-loop search there finds 46) and receives all 96 payload bits without error, with a
59.1 mV eye at the LA input on the quiet payload (CI run of 84b6910). The same bench at 1.89 V
(`--at temp=95 --at vdd=1.89`, commit 84b6910) also takes os_code 44 and receives all 96 bits
without error, with a 64.4 mV eye. The model's eye on the same stimulus lies within 6.1 % and
4.3 % of the transistors' there. On the 3fcbf92 sheet the same two runs took os_code 51 and stopped in the eye-centre run (the
crossings at the LA output shared no phase: resultant 0.21 at 1.71 V, 0.28 at 1.89 V).

## What is still open

The residual still exceeds 6 mV at tt (−6.5 mV), ss (−9.1 mV), tt_27_1v8_hi (−6.3 mV) and the
four 95 °C crossings (−12.1 to −20.2 mV). Within a burst the hold ends near the bottom
(`level_det_tran` at tt on 84b6910: 3.3 mV above la_p's "1" at the quiet preamble's end),
while at rest in the dark it sits 31.6 mV below ta (`level_det_rest`), where the pair still
tilts to balance M17 against M16 at different drain voltages (M17 carries 0.954 of M16's
current there, 0.777 at ff_95_1v71_lo). Three attempts at a loop whose dark rest equals its place within a burst were run on
the level_det_rest and level_det_tran decks that signoff wrote at the corner, with the level
detector's subcircuit replaced, and on a quiet-burst deck made from level_det_tran's (the
dark value from an operating point, as in cal_residual, but without the gain detector, the
offset DAC and the wire loads of `afe`). None was kept.

| # | Change | Dark rest, held − ta (mV) | Quiet and loud hold error on level_det_tran at tt (mV) |
|---|---|---|---|
| 1 | A diode-connected lvt device between pull and the sink mirror's gate, with a pbias source (1/0.5 µm) into pull and an nbias sink (0.42/0.5 µm) at the gate, so pull rests near the mirror's Vgs | −16 to +41 over ten corners | +35 and +220 |
| 2 | PMOS cascodes on the pair, their gates one diode below the tail, the mirror 4 × wider and the sink on standard devices | −2.7 to −31 | +34 and +194 |
| 3 | The mirror 4 × wider (W 24 µm), the sink on standard devices | −6 to −37 | +33 and +176 |

The committed sheet gives +3.3 and +52.8 mV there (3fcbf92: −6 and +39). Each attempt brings the
dark rest towards ta, but raises pull's swing or the mirror's capacitance, so the hold no
longer reaches the bottom within each "1": the quiet hold stops 30 mV or more above the "1",
and in the loud burst held cannot follow ta down, since pull needs more headroom than the pair
has once ta is low. A source degeneration of 1 or 3 kΩ on each side of the pair made the dark
rest worse (−171 and −231 mV at ff_95_1v71_lo). The residual stays in the pending list.
