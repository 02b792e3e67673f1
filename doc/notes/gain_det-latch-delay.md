# gain_det: latch delay

## What failed

In gain_det_timing.sp at tt, the held bottom fell past the trip at 1.25 V/ns. g_low rose 2.3 UI after the 0.40 V crossing, against a 1 UI budget. Of that delay, 0.77 ns was the comparator output (20 uA tails, a 50 kOhm degeneration). Another 0.52 ns ran from the latch set to g_low, through the second NOR gate and a buf_4 driving 120 fF.

## Cause

A 0.4 V offset made by twin degenerated pairs leaves only part of the tail current for overdrive beyond the trip, so the output node slews slowly. The output was also taken from the NOR gate that switches second.

## First fix

The tails were doubled to 40 uA and the degeneration halved to 25 kOhm, which kept the 1.0 V linear range. g_low is driven from latch_b, which moves first on a set. The latch delay was 1.5 UI at tt.

## Plain pair on the td_f ladder

The comparator is now a plain NMOS lvt pair on hold and vref (see gain_det-trip-common-mode.md). The latch delay is measured in gain_det_trip, from the moment td_f − hold crosses the trip on a 1.6 mApp preamble through the TIA and level detector, to g_low at half the supply. Three steps were taken:

| Change | Latch delay (UI) | Run |
|---|---|---|
| 40 uA tail, and2 set gate, 200 fF across RT, set taken from calm through one nor2 | 1.01 at tt | `signoff sim benches/crossings.toml gain_det_trip --corner tt` |
| 60 uA tail, 30 uA second stage, nor2_2 and inv_8 for g_low | 0.95 at tt | the same deck, latch runs alone |
| 100 uA tail, 50 uA second stage | 0.93 at tt, 1.22 at ss, 1.15 at ff/95/1.71 | `signoff sim benches/crossings.toml gain_det_trip --corner tt,ss,...` |

The budget of 1 UI is met at tt and at the 1.89 V crossings, and missed by up to 0.22 UI at 1.71 V. Most of what is left is the first stage. Before a burst, hold sits far above vref, so the mirror output rests at vdd and must fall about 0.6 V before the second stage turns. A clamp on that node (a diode-connected PMOS on each side of the mirror, so the pair stays balanced) would cut the swing. It has not been tried yet.
