# level_det: hold error that moves with the corner, and a slow loud attack

## Design now

The bottom hold is a current-mode super-diode at the ta level. A PMOS lvt pair (M14, M15)
compares the hold capacitor's node held with ta. A 1:1 NMOS mirror (M16, M17) subtracts the
held side from the ta side at pull, so the diode M18 carries only the excess of the ta side.
M19 mirrors M18 2:1 onto held, so the sink current is set by the pair's imbalance alone and
is zero while ta is above held. The hold capacitor is 0.1 pF. The hold is read out through
M7, which runs at the current density of the la_p and td_f followers (M3, M5), so their Vsg
cancels in la_p − la_n. While hold_rst is high, M9 and M10 connect held to ta and M20 parks
pull, as before.

The followers were widened to 800 µA (la_p) and 200 µA (td_f, hold) at the same density as
before, with nf = 2 to halve their junctions, and a small MIM across each follower's Cgs. The
la_p and td_f common mode is unchanged. The level detector draws 1.33 mA at tt.

## What fails

The bench `level_det_tran` (benches/crossings.toml) feeds level_det from the photodiode, bond
wire, rx_pad and TIA at the corner, with the real bias cell and the limiting amplifier as load.
On the quiet preamble the hold still goes past the bottom at fast corners, and on the loud one
it takes up to 7 UI to reach 95 % after hold_rst falls, against 3 UI.

| Corner | Threshold error (% of swing) | Hold − la_p bottom (mV) | la_p bottom below its "1" (mV) | Loud attack (UI) |
|---|---|---|---|---|
| tt | −5.8 | +2.7 | 15.2 | 4.0 |
| ss | −2.4 | +12.4 | 13.9 | 6.8 |
| ff | −11.7 | −13.6 | 6.2 | 1.5 |

## Cause

Two effects pull the hold in opposite directions, and their balance depends on device speed.

The loop must move pull by about 0.25 V, from the nanoampere level that keeps the droop
within budget to the microamperes that capture, inside the 0.2 to 0.4 ns that ta spends near
its bottom. With the pair's gm and the few femtofarads on pull, that leaves a dead zone of
several millivolts, so at slow corners the hold stops above the bottom.

After hold_rst falls the first error is the whole swing. The sink then runs at full current,
and the loop's delay of 0.1 to 0.2 ns carries held past the bottom. A bottom hold cannot come
back up, so at fast corners (and at low R, where the bias current is 40 % higher) it stays
below. The sink has to be this strong, because a loud burst must bring hold 0.4 V below td_f
inside the gain detector's 6-UI window.

The TIA adds its own ringing. la_p's bottom lies 6 to 15 mV below the eye-centre "1" at tt,
ss and ff, and about 40 mV below it at ss and −40 °C. A perfect bottom hold would put the
threshold 3 to 20 % of the swing low there, because the error is counted against the settled
levels.

## Attempts

Threshold errors and attack times are from
`signoff sim benches/crossings.toml level_det_tran --corner C` on the schematic. The window
check is `benches/gain_det_window.sp` (tests/test_gain_det_window.py) at tt, and the same deck
with the ss corner header in place of tt's.

| # | Change | tt / ss / ff quiet error (%) | tt / ss / ff loud attack (UI) |
|---|---|---|---|
| 1 | Single-stage OTA (PMOS pair, NMOS mirror) driving an NMOS sink, 3 kΩ lead resistor between the sink and the capacitor | +5.0 at tt with a standard-threshold sink, −9.0 with a stronger one | 5.6 to 5.7 at tt |
| 2 | Two stages: resistor-loaded PMOS pair ahead of a PMOS pair with NMOS mirror, sink on its output | between −7.9 and +4.8 at tt as the load and mirror sizes changed, −0.4 at best | 5.7 to 6.0 at tt |
| 3a | Current-mode rectifier, 1:1 sink, 0.2 pF | −1.6 / +1.7 / −4.8 | 7.3 / 7.6 / 6.7, and the loud burst misses the gain window at tt |
| 3b | Same, 1:1 sink, 0.1 pF | −3.3 / −0.4 / −6.1 | 6.7 / 6.9 / 4.7, misses the gain window at ss |
| 3c | Same, 2:1 sink, 0.1 pF, with a 1 kΩ lead resistor between held and the node the pair and sink see | −4.6 / −1.8 / −7.3 | 5.5 / 6.9 / 3.5, misses the gain window at ss |
| 3d | Same, 2:1 sink, 0.1 pF (committed) | −5.8 / −2.4 / −11.7 | 4.0 / 6.8 / 1.5, trips inside the window at tt and ss |

A faster sink meets the attack but goes past the bottom on the quiet preamble, and a slower
one misses the attack and the gain window. Meeting both needs a loop whose delay is well below
0.1 ns, or a coarse sink that acts only on errors larger than the quiet swing, and a TIA that
rings less.
