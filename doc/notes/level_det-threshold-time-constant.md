# level_det: threshold time constant above its budget

## Design

The threshold la_n is the midpoint of td_f and hold, taken through two res_high_po resistors (XR1, XR2, 0.35 µm by 30 µm each). A 5 × 5 µm MIM (XC9) from la_n to ground shunts the limiting amplifier's feedthrough, and la_n also carries the amplifier's input device (XM2 of lim_amp) and the wire loads. The budget for the threshold's time constant is 2 UI (1.6 ns). The MIM was sized so that the time constant stayed near 1.5 UI (see the note on the limiting amplifier's threshold feedthrough).

## What was measured

The level characterisation (`python3 -m ancor.char_level`, run by `signoff sim` as a command bench at each corner) times the threshold when burst_rst pulls the hold back to ta after a quiet burst. la_p is flat then, so no data feeds through. The time constant is the area between the midpoint of td_f and hold and la_n, divided by la_n's change, which is exact for a first-order node whatever the hold does meanwhile. The same run gives the time constant with which the hold returns to ta through its switch (M9, M10).

| Corner | Threshold time constant | In UI | Hold tracking time constant |
|---|---|---|---|
| tt | 1.74 ns | 2.17 | 0.86 ns |
| ss | 2.11 ns | 2.63 | 1.62 ns |
| ff | 1.42 ns | 1.77 | 0.46 ns |

The budget is missed at tt and ss.

## Cause

With about 15.5 kΩ for the two resistors in parallel at tt, 1.74 ns means about 112 fF on la_n. The estimate behind the MIM's size allowed about 77 fF. Most of the rest is probably the limiting amplifier's input (a 40 µm lvt device and its 4 µm² neutralising MIM), which the estimate left out. At ss the high resistor corner adds its own 17 %.

## Status

No change has been made to the level detector. Shorter resistors would cut the time constant in proportion and draw a few microamperes more from the hold and td_f followers. A smaller MIM would cut it as well, but the feedthrough note shows that less capacitance on la_n lowers the chain's bandwidth at ss (0.92 GHz with 50 fF, against the 0.85 GHz required), so it trades against the bandwidth row. The model takes the measured value at each corner, so its threshold is as slow as the circuit's.
