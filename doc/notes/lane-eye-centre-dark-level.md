# Lane: eye-centre delay two UI late when the dark level sits on the "1" side

## What failed

With calibration moved into the closed-loop state, the lane at tt
(`signoff sim signoff/ancor.toml lane --corner tt` on the tree that became commit f357914)
compared 96 payload bits and found 46 wrong, 12 in the loud burst
and 34 in the quiet one. The quiet burst's eye at the LA input was 85.6 mV open, and lo
followed la with the right sign through both bursts, so the analog path was not at fault.

## Cause

The code from the model's calibration (40 at tt) trims the hold loop's resting offset, which
is present only while the hold is released. In the dark ahead of a burst the hold tracks ta,
so the same code leaves lo at −0.63 V, on the "1" side. The prerun's `sampling_phase` took
the whole UIs of the pad-to-eye-centre delay from the first falling zero crossing after the
burst starts. With the dark level already below zero the burst's first "1" makes no crossing,
so the search locked onto the third bit's edge and returned a delay two UI late
(`eye_centre_delay_ns` 2.339). Every captured bit was then mapped to the bit two places
earlier. The same rule on a synthetic wave whose dark level sits at −0.6 (the case added to
`tests/test_lane.py`) returns 2.45 UI where 0.45 UI is right.

## Fix

`sampling_phase` keeps the fraction of a UI from the burst's zero crossings and takes the whole
UIs as the shift at which the signal's signs at the eye centres match the bits sent, from
16 bits into the burst on. The best shift must match at least 95 % of them and the next best at
most 90 %, or the bench fails. The model's eye on the lane pattern uses the same rule.
