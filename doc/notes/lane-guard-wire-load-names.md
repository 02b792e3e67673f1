# Lane guard refuses the wire loads of gain_det and level_det

## What failed

With the lane's guard turned into a list of allowed parts, the lane stops before its first simulation at every corner, and `test_built_cells_hold_only_allowed_parts` fails:

```
7 parts in the IP are neither kit devices, standard cells, project cells nor wire loads:
level_det: C2 la_p vss 10f m=1; level_det: C3 la_n vss 10f m=1; level_det: C4 hold vss 15f m=1;
level_det: C5 td_f vss 15f m=1; gain_det: C1 g_low vss 20f m=1; gain_det: C2 g_low_b vss 20f m=1;
gain_det: C3 hold_rst vss 10f m=1
```

## Cause

The guard accepts a plain capacitor only as an estimated wire load, which it recognises by name: Cw1 or CW1 in a leaf, CDW1 on the TIA's dummy half and Cw_net in a parent, from a net to ground and at most 500 fF. Every other leaf and both parents name their wire loads that way. The schematic scripts of gain_det and level_det place theirs with `sheet.wire_load("C1", ...)` and so on, which the guard cannot tell from a real capacitor drawn with the generic symbol.

## Fix

The wire loads must be renamed in tools/schematics/gain_det.py (C1 to C3 become Cw1 to Cw3) and tools/schematics/level_det.py (C2 to C5 become Cw1 to Cw4), followed by `make schematics` and `make all`. The circuit does not change. Until then the lane fails at the guard, which is the intended result for a capacitor that is not named as a wire load.

The ss lane was run once with the seven capacitors renamed in the built netlists only (build/netlist/gain_det.spice and level_det.spice, restored afterwards), so that the guard passed on an unchanged circuit. It gave payload_errors = 0 of payload_bits = 96, eye_tran_mv = 87.2, energy_pj = 19.17 and latency_ns = 11.07.

The schematic scripts have since gone: the leaves are drawn in xschem, and the drawn gain_det and level_det sheets carry the wire loads as Cw1 to Cw3 and Cw2 to Cw5.
