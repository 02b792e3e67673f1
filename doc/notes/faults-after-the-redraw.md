# Planted faults after the schematics were redrawn

The clean-clone CI run of commit 77ca3ce ended SIGNOFF FAIL on one item:
`threshold_cap_oversized` stopped with "1 out of 1 hunk FAILED" on `cells/level_det.sch`.

## Cause

A planted fault is a patch of the sources, and two of them edited sheets that a script had
written. When the leaves were redrawn in xschem, the TIA's fault (`lead_cap_on_input`) was
remade for the drawn TIA sheet and given a layout hunk, because with the TIA's layout named in
`signoff/ancor.toml` a sheet-only fault no longer changes what the benches simulate (pm_high
stayed 68.45° at tt on a copy). The level detector's fault was left pointing at the old sheet's
lines.

## Fix

`tests/faults/threshold_cap_oversized.patch` was remade on the drawn sheet (the same change: C9
from 5 µm to 16 µm square), commit aa8e6c1. `patch -p1 --dry-run` applies every patch in
`tests/faults/` to that commit, and on a patched copy `signoff sim signoff/ancor.toml model
--corner tt` gave acquire 46 UI against 32, with 21 payload errors. A fault that edits a drawn
block must change its layout script too, or the extraction hides it.
