# level_det: the dark resting offset at hot and fast crossings

## What failed

At ff, 95 °C, 1.71 V with low R and C, the lane's quiet burst failed on the sheet of commit
3fcbf92 (the issue on it counted 17 of 64 quiet payload bits wrong). The project's own lane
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
| now | tt | 0.354 | +154 | 0.957 | −30.4 |
| now | ff_95_1v71_lo | 0.206 | −80 | 0.802 | −80.7 |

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

The sink mirror M18 and M19 is standard-threshold nfet_01v8 at L 0.15 µm, W 1 µm, M18 two
fingers and M19 three, in place of lvt devices in a 2:1 ratio. At the bleed's current the
standard devices' Vgs is about 0.1 V higher at every corner, so pull rests higher and M17 is
much nearer saturation when hot (table above). The pair, the mirror M16/M17 and the bleed are
unchanged.

The sizes were chosen with the offset bench's 30 samples at tt (`signoff sim
signoff/ancor.toml offset --corner tt`), whose held 40 µApp bottom sits against the dark trim
with no margin to spare (worst 5.40 mV against 6 mV on 3fcbf92):

| Sink mirror, standard devices | offset_trimmed, worst of 30 (mV) | cal_residual at ff_95_1v71_lo (mV) |
|---|---|---|
| L 0.3 µm, W 2 µm, 2:1 | 9.04, 8 samples over | −12.9 |
| L 0.5 µm, W 3.35 µm, 2:1 | 15.29, all 30 over | |
| L 0.15 µm, W 1 µm, 2:1 | 6.75, 1 over | −15.9 |
| L 0.15 µm, W 1.5 µm, 2:1 | 6.00 | |
| L 0.15 µm, W 2 µm, 2:1 | 7.52, 2 over | |
| L 0.15 µm, W 1 µm, 3:1 | 14.39, 11 over | |
| L 0.15 µm, W 1 µm, 3:2 (committed) | 4.94 | −19.0 |

A stronger sink carries the held bottom further past the dark resting point within the
bench's 5 ns, and a longer device does the same, so the committed sizing keeps the weaker
3:2 ratio at the shortest length and gives up part of the improvement at the hot corner.

`signoff sim benches/crossings.toml cal_residual --corner C` on the two sheets (mV, share of
the quiet swing in brackets; the residual budget is 6 mV):

| Corner | 3fcbf92 | now |
|---|---|---|
| tt | −5.9 (−6 %) | −7.4 (−8 %) |
| ss | −11.1 (−10 %) | −8.8 (−8 %) |
| ff | +2.8 (+4 %) | −1.3 (−2 %) |
| ss, −40 °C, 1.89 V, high | −3.2 | −2.2 |
| ss, −40 °C, 1.71 V, high | −2.8 | −1.8 |
| ff, 95 °C, 1.71 V, high | −38.9 (−35 %) | −19.2 (−17 %) |
| ff, 95 °C, 1.71 V, low | −39.6 (−53 %) | −19.0 (−25 %) |
| sf, 95 °C, 1.71 V, high | −32.3 (−29 %) | −14.8 (−13 %) |
| fs, −40 °C, 1.89 V, low | −0.9 | −3.1 |
| fs, 95 °C, 1.71 V, high | −13.5 (−12 %) | −12.0 (−10 %) |
| tt, 27 °C, 1.8 V, high | −6.6 (−6 %) | −6.6 (−6 %) |
| tt, 27 °C, 1.8 V, low | −2.3 | −4.7 (−6 %) |

The lane bench at the failing crossing now passes: `signoff sim signoff/ancor.toml lane_hot
--corner ff` takes os_code 43 from the logic's calibration on the model (the offset bench's
closed-loop search there finds 45) and receives all 96 payload bits without error, with a
57.6 mV eye at the LA input on the quiet payload. The same bench at 1.89 V (`--at temp=95 --at
vdd=1.89`) also takes os_code 43 and receives all 96 bits without error, with a 62.4 mV eye.
The model's eye on the same stimulus lies within 9.0 % and 7.7 % of the transistors' there.
On the 3fcbf92 sheet the same two runs took os_code 51 and stopped in the eye-centre run (the
crossings at the LA output shared no phase: resultant 0.21 at 1.71 V, 0.28 at 1.89 V).

## What is still open

The residual still exceeds 6 mV at tt, ss, ff and the four hot crossings. The burst leaves the
hold above its dark resting point, by the input overdrive that lifts pull from ground within
each "1", while at rest the pair still tilts to balance M17 against M16 at different drain
voltages. Three attempts at a loop whose dark rest equals its place within a burst were run on
the level_det_rest and level_det_tran decks that signoff wrote at the corner, with the level
detector's subcircuit replaced, and on a quiet-burst deck made from level_det_tran's (the
dark value from an operating point, as in cal_residual, but without the gain detector, the
offset DAC and the wire loads of `afe`). None was kept.

| # | Change | Dark rest, held − ta (mV) | Quiet and loud hold error on level_det_tran at tt (mV) |
|---|---|---|---|
| 1 | A diode-connected lvt device between pull and the sink mirror's gate, with a pbias source (1/0.5 µm) into pull and an nbias sink (0.42/0.5 µm) at the gate, so pull rests near the mirror's Vgs | −16 to +41 over ten corners | +35 and +220 |
| 2 | PMOS cascodes on the pair, their gates one diode below the tail, the mirror 4 × wider and the sink on standard devices | −2.7 to −31 | +34 and +194 |
| 3 | The mirror 4 × wider (W 24 µm), the sink on standard devices | −6 to −37 | +33 and +176 |

The committed sheet gives +9 and +44 mV there (3fcbf92: −6 and +39). Each attempt brings the
dark rest towards ta, but raises pull's swing or the mirror's capacitance, so the hold no
longer reaches the bottom within each "1": the quiet hold stops 30 mV or more above the "1",
and in the loud burst held cannot follow ta down, since pull needs more headroom than the pair
has once ta is low. A source degeneration of 1 or 3 kΩ on each side of the pair made the dark
rest worse (−171 and −231 mV at ff_95_1v71_lo). The residual stays in the pending list.
