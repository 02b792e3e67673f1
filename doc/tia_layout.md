# TIA layout

The TIA core is drawn in Magic by `layout/tia.tcl`, and `make layout` writes `build/layout/tia.gds`. Every device is the kit's own cell, drawn by the sky130 device procedures behind Magic's device menu. The script paints every wire, via, tap, well and label itself, and it uses no router. The cell holds main and dummy in 7,947 µm² (135 µm by 59 µm).

![The TIA core: main on the left, the dummy mirrored on the right, and the dummy's copy of Rd and the pad beside it](img/tia_layout.png)

## Floorplan

One amplifier is drawn once as the cell `tia_half` and placed twice, the second time mirrored about the vertical axis between them. Main and dummy therefore see the same neighbours and the same wiring, device by device. Each half puts its input at the outer edge and its output stage next to the axis, where ta and td leave side by side and the gain controls cross from one half to the other. The dummy's Rd and its 22.2 µm MIM stand outside the dummy's outer edge, on the dummy's input track, as the pad stands beside the main input.

Within a half the transistors form one row above the vss rail, whose p+ taps are the only substrate ties. The three p-channel switches share one n-well, tied to vdd by an n+ strip along its bottom. The resistors stand on a row above, under the vdd rail, with the bleed RBH folded in four 25 µm segments joined in m1. CSW sits over RSW, which it bridges, and CL2 over the stage-2 degeneration resistors.

Between the two rows runs a channel with one m2 track a net. Transistor terminals rise to their tracks in m1, and resistor and MIM terminals fall to theirs in m3, so crossings never connect and the two rows never compete for a column. The input track lies low in the channel and ta at its top, ten tracks apart, and no stage has its input and output tracks side by side.

Within each transistor, the kit's m1 covers only the upper 40 % of a drain finger and the lower 40 % of a source finger, and the m2 straps cross no metal of the other terminal. Multi-finger devices take their drain on the inner fingers, as the schematic's junction areas assume.

## Checks and figures

`signoff/ancor_tia.toml` checks the cell alone: DRC in Magic's full rules and the kit's
KLayout deck, LVS in netgen and the extraction, and the loop at tt, ss and ff. `signoff/ancor.toml`
names the GDS, so every bench simulates the extracted netlist, with Magic's wiring
capacitances and no wiring resistance. The view above is written by `tools/layout_png.py`
from the GDS (`make layout-png`).

In the clean-clone CI run of commit 77ca3ce both configurations ran whole: DRC had no error
in either deck, LVS matched, the extraction holds 504 fF of wiring capacitance, and the
figures of the rows on the extracted TIA are in the README's results, beside the schematic's.
During the drawing, runs of `signoff sim` on the first extracted drawing (MSC2 still 8 µm)
gave these, against the schematic with its former estimated wire loads:

| Figure (ss unless stated) | Schematic with estimated wire loads | First drawing, extracted | Row |
|---|---|---|---|
| pm_high / pm_low at tt (°) | 69.0 / 62.3 | 68.5 / 58.4 | ≥ 50 |
| pm_high / pm_low (°) | 68.9 / 64.8 | 68.2 / 61.6 | ≥ 50 |
| pm_high / pm_low at ff (°) | | 72.5 / 59.9 | ≥ 50 |
| pm_high_cold / pm_low_cold, −40 °C, 1.89 V (°) | 57.4 / 51.9 | 57.0 / 47.0 | ≥ 50 |
| Bandwidth to the LA output (GHz) | 1.073 | 1.070 | ≥ 0.85 |
| Zt high (kΩ) / low (Ω) | 3.341 / 480 | 3.350 / 482 | |
| Input-referred noise (µA rms) | 0.331 | 0.331 | ≤ 0.4 |
| Settling to low / to high gain (UI) | 1.21 / 1.35 | 1.23 / 1.32 | ≤ 12 |

The cold low-gain margin was missed on that drawing; the note "tia-layout: low-gain margin in
the cold, extracted" gives the cause and the circuit change that mended it (MSC2 and MDSC2 at
5 µm, 53.0° at that crossing with 50 fF on ta). With the front end on ta the margin fell to
49.45°, and MSC2 and MDSC2 are now 3.5 µm and CL2 and CDL2 12 µm a side (the note "tia:
low-gain margin with the front end on ta").
