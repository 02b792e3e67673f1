# tia-layout: the lane guard refused the extracted TIA

The first run of the loop bench on the extracted TIA, `signoff sim signoff/ancor_tia.toml loop --corner tt`, stopped before ngspice with "157 parts in the IP are neither kit devices, standard cells, project cells nor wire loads". The guard in `ancor/lane.py` accepted a plain capacitor only as an estimated wire load from a net to ground. Magic's extraction also writes coupling capacitances between two signal nets (Cw0 c2 d2 0.14 fF, for example), and 157 of the TIA's 189 were of that kind.

signoff marks an extracted cell with the comment "* tia, extracted by Magic" ahead of its `.subckt`. The guard now accepts, inside such a cell only, a capacitor named Cw between any two nets, within the same 500 fF bound. A schematic leaf still may not hold a coupling capacitor, and a capacitor of another name or over the bound is refused in the extracted cell too (tests in `tests/test_lane.py`). The same command then gave pm_high 68.07° and pm_low 56.55° at tt on the first drawing.
