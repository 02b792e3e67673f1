# level_det: hold error that moves with the corner, and a slow loud attack

## Design now

The bottom hold is a current-mode super-diode at the ta level. A PMOS lvt pair (M14, M15)
compares the hold capacitor's node held with ta. A 1:1 NMOS mirror (M16, M17) subtracts the
held side from the ta side at pull, so the diode M18 carries only the excess of the ta side.
M19 mirrors M18 1:1 onto held, so the sink current is the pair's imbalance, set by the pair's
transconductance alone, and there is no sink current while ta is above held. The hold capacitor is
0.2 pF. The hold is read out through M7, which runs at the current density of the la_p and
td_f followers (M3, M5), so their Vsg cancels in la_p − la_n. While hold_rst is high, M9 and
M10 connect held to ta and M20 parks pull, as before.

The followers were widened to 800 µA (la_p) and 200 µA (td_f, hold) at the same density as
before, with nf = 2 to halve their junctions, and a small MIM across each follower's Cgs. The
la_p and td_f common mode is unchanged. The level detector now draws 1.33 mA at tt.

## What fails

The bench `level_det_tran` (benches/crossings.toml) feeds level_det from the photodiode, bond
wire, rx_pad and TIA at the corner, with the real bias cell and the limiting amplifier as load.
On the quiet preamble the threshold error still moves with the corner, and on the loud one
the hold takes about 7 UI to reach 95 % after hold_rst falls, against 3 UI.

| Corner | Threshold error (% of swing) | Hold − la_p bottom (mV) | la_p bottom below its "1" (mV) | Loud attack (UI) |
|---|---|---|---|---|
| tt | −1.6 | +10.7 | 15.3 | 7.3 |
| ss | +1.7 | +21.9 | 14.0 | 7.6 |
| ff | −4.8 | −2.2 | 6.3 | 6.7 |
| ff_95_1v71_lo | −12.0 | −20.1 | 0.2 | 7.3 |
| ss_m40_1v89_hi | +5.9 | +39.8 | 40.8 | 7.4 |

## Cause

Two effects pull the hold in opposite directions, and their balance depends on device speed.

The loop must move its control node (pull) by about 0.25 V, from the nanoampere level that
keeps the droop within budget to the microamperes that capture, inside the 0.2 to 0.4 ns that
ta spends near its bottom. With the pair's gm and the few femtofarads on pull, that sets a dead
zone of several millivolts, so at slow corners the hold stops above the bottom.

After hold_rst falls the first error is the whole swing. The sink then runs at full current,
and the loop's delay of 0.1 to 0.2 ns carries held past the bottom. A bottom hold cannot come
back up, so at fast corners (and at low R, where the bias current is 40 % higher) it stays
below.

The TIA adds its own ringing. la_p's bottom lies 6 to 15 mV below the eye-centre "1" at tt,
ss and ff and about 40 mV below it at ss and −40 °C. A perfect bottom hold would put the
threshold 3 to 20 % of the swing low there, because the error is counted against the settled
levels.

## Attempts

Every figure is from `signoff sim benches/crossings.toml level_det_tran --corner C` on the
schematic.

| # | Change | tt / ss / ff quiet error (%) | tt / ss / ff loud attack (UI) |
|---|---|---|---|
| 1 | Single-stage OTA (PMOS pair, NMOS mirror) driving an NMOS sink, 3 kΩ lead resistor between the sink and the capacitor | +5.0 at tt with a standard-threshold sink, −9.0 with a stronger one | 5.6 to 5.7 at tt |
| 2 | Two stages: resistor-loaded PMOS pair ahead of a PMOS pair with NMOS mirror, sink on its output | between −7.9 and +4.8 at tt as the load and mirror sizes changed, −0.4 at best | 5.7 to 6.0 at tt |
| 3 | Current-mode 1:1 rectifier (this design). Sink ratio 1 to 3, hold capacitor 0.1 to 0.2 pF, pair degeneration 0 to 4 kΩ | −1.6 / +1.7 / −4.8 (ratio 1, 0.2 pF, committed); −10.2 / −5.7 / −18.3 (ratio 3, 0.1 pF) | 7.3 / 7.6 / 6.7 (committed); 1.6 / 6.8 / 1.3 (ratio 3, 0.1 pF) |

A faster sink meets the attack but over-reaches on the quiet preamble, and a slower one
misses the attack. Meeting both needs a loop whose delay is well below 0.1 ns, or a coarse
sink that only acts for errors larger than the quiet swing, and a TIA that rings less.
