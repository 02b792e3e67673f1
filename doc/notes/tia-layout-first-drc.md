# tia-layout: rule errors of the first drawing

The first drawing matched the schematic in LVS at once, but `signoff run signoff/ancor_tia.toml --only drc,lvs,pex` found five kinds of rule errors in Magic and the kit's KLayout deck.

| Rule | Where | Cause |
|---|---|---|
| poly.2, psdm.1 | RSW against RU1, R2 against RS2 | Resistors were spaced by their bodies. The kit's cell is 0.2 µm wider than the body on each side, and its p+ implant needs 0.38 µm to the next one. |
| capm.2b, capm.11 | RP2 beside CL2, and the top-plate vias of both MIMs | Unrelated m3 must keep 1.2 µm from a MIM's bottom plate and 1.34 µm from its capm. The top plate was brought out only 0.8 µm below the plate. |
| met1.6 | every single-finger transistor | The kit's procedure draws a gate pad top and bottom. We use the top one, and the unused bottom pad (0.067 µm²) is under the minimum m1 area of 0.083 µm². |
| met3.6 | the via stack from Rd onto the dummy's MIM | An m3 landing of 0.4 µm by 0.4 µm alone is under 0.24 µm². |

We spread the resistor row (the half grew from 48.5 to 51.5 µm), placed every resistor cell with 0.8 µm between cell edges, moved the MIMs' top-plate vias 1.6 µm below the bottom plate and kept other m3 columns 2 µm from the plates. The unused gate pads are grown to 0.29 µm by 0.45 µm, and the via3 landings are 0.5 µm square. The same run then passed DRC in both decks and LVS, with tia.area_um2 = 7958.
