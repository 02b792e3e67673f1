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

## Circuit change

MSC2 and MDSC2 narrowed from 8 µm to 5 µm, in the sheet and in the layout script, so that the
switch's own on-resistance replaces the diffusion resistance that the extraction does not
carry. A first estimate, the loop bench run directly on copies of the extracted netlist with
MSC2's width edited, gave 53.0° at the cold crossing. After the change was drawn and
extracted (DRC, LVS and extraction passed in `signoff run signoff/ancor_tia.toml`), `signoff
sim signoff/ancor.toml loop --corner tt|ss|ff` and `loop_cold --corner ss` gave:

| Corner | pm_high (°) | pm_low (°) | largest low-gain loop gain above crossover |
|---|---|---|---|
| ss, −40 °C, 1.89 V | 57.35 | 52.99 | 0.29 |
| tt | 68.70 | 62.58 | 0.24 |
| ss | 68.50 | 65.92 | 0.12 |
| ff | 72.72 | 63.71 | 0.36 |

The extracted TIA at ss then gave a bandwidth of 1.063 GHz (ac), 0.330 µA rms of noise
(noise) and 0 rising steps of the low-gain transfer at ss, −40 °C, 1.71 V (tia_dc_cold).
