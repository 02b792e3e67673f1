# tia-layout: low-gain margin in the cold, extracted

The project's own row pm_low_cold (loop bench at ss, −40 °C, 1.89 V) is met on the schematic and missed on the drawn TIA.

| Run, `signoff sim signoff/ancor.toml loop_cold --corner ss` | pm_high (°) | pm_low (°) |
|---|---|---|
| schematic with its estimated wire loads | 57.4 | 51.9 |
| schematic without them | 58.7 | 53.1 |
| first drawing, extracted | 54.6 | 46.0 |
| final drawing, extracted | 57.0 | 47.0 |

## Where the margin goes

We ran `benches/loop.py` directly on copies of the extracted netlist of that run, each with one change. With every wiring capacitance taken out, the extracted transistors and resistors alone give 50.9°, so the wiring costs about 4° and the devices about 2°. Swapping the extracted devices one at a time into the schematic pins the 2° on MSC2, the switch in series with CL2. The schematic gives it nrd = nrs = 0.29/W, which puts about 33 Ω of diffusion resistance in series with CL2. Magic writes no nrd or nrs, so the kit's default of 0.14/W leaves about 16 Ω. That resistance sets the zero of the switched compensation, and at the cold crossing 17 Ω of it is worth 2.2° (schematic with MSC2's nrd and nrs removed, 50.3°). Of the wiring, the capacitance on x1, x2 and ta matters most. Halving all of it would give back about 2°.

## What the layout changed

The first drawing put 44 fF of wiring capacitance on x1, 31 fF of it to vss, where M1's drain and source strips ran side by side in m1 over the whole finger. The kit's procedure now covers only the upper 40 % of a drain finger and the lower 40 % of a source finger with m1, so the straps never cross the other terminal's metal. The drain takes the inner fingers of every multi-finger device, as the schematic's junction areas assume, and the x2 and ta tracks are no longer neighbours. x1 fell to 28 fF and pm_low at the cold crossing rose from 46.0° to 47.0°. A layout with no wiring at all would reach 50.9°, so the row cannot be met by the layout alone.

## Circuit change proposed, not made

The schematic belongs to the TIA's sheet, which we did not change. Narrowing MSC2 and MDSC2 from 8 µm to 5 µm raises their on-resistance by more than the lost diffusion resistance. On the extracted netlist of the final drawing (loop bench run directly, MSC2's width edited) this gives:

| Corner | pm_low, 8 µm (°) | pm_low, 5 µm (°) | largest low-gain loop gain above crossover, 5 µm |
|---|---|---|---|
| ss, −40 °C, 1.89 V | 47.1 | 53.0 | 0.29 |
| tt | 58.4 | 62.6 | 0.24 |
| ss | 61.6 | 65.9 | 0.12 |
| ff | 60.0 | 64.0 | 0.37 |

pm_high moves by less than 0.2°. The change still needs the gain step, the low-gain DC transfer and the crossings run on the schematic and the layout together.
