# Offset: residual with a held bottom

## What failed

The offset bench at tt with its 30 mismatch samples (`signoff sim signoff/ancor.toml offset --corner tt -j 2`) gave a trimmed offset of up to 17.8 mV against the specification's 6 mV, and 9 of the 30 samples were over the limit. The dark state is not the problem there. After the search its residual is at most 2.19 mV in every sample. Every miss comes from the held 40 µApp bottom.

## Cause

In the failing samples the hold settles well below the "1" level. The bench prints the difference between the hold and la_p at the end of the acquisition (hold_error_mv). Both are followers of ta-level nodes, so they would agree in a perfect hold. The figure goes from +2.7 mV down to −31.3 mV over the samples. The held offset follows roughly minus half of it, because the hold enters the threshold through a divider of two equal resistors, and the hold goes on drifting down during the ramps. Sample 15, for example, reads a hold error of −31.3 mV and a held offset of 16.7 mV. The same bench without mismatch reads at most 5.4 mV over the nine crossings, where ss at −40 °C and 1.71 V shows a hold error of −11 mV. The bottom-hold loop of level_det has no correction for the offset of its PMOS pair and its mirror, and it goes on sinking current once it has reached the bottom (see the level_det note on the hold overshoot). Mismatch therefore turns straight into a threshold error that the dark calibration cannot see.

## Fix

The fix belongs in level_det, where the hold is being redesigned as a closed loop. The offset bench measures through the front end's ports and the level detector's hold port, so it runs unchanged on the new cell. The row offset_trimmed stays open until the held figure meets the limit in all 30 samples.

## Correction

The held residual does not need mismatch, and the mirror is not its cause. The hold loop had
no resting point: with ta steady its sink decayed in subthreshold instead of stopping, so held
kept falling below the "1" for as long as the bench ran. `benches/blocks/level_det_rest.sp` on
the sheet of commit 224e3b7 shows it at DC, where the released hold sits 570 mV below ta at tt
(`doc/notes/level_det-hold-resting-point.md`). The bench also released the hold with ta
already at its "1", so a loop offset of the positive sign could not show.

The level detector now has a bleed that gives the loop a resting point, and calibration runs in
the dark with the loop closed, so the code absorbs the loop's own offset. The offset bench
trims in that state and releases the hold in the dark before the 40 µA "1" arrives.
