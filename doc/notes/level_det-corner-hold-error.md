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

## Where the overshoot comes from

ta itself rings on every edge of the preamble, and la_p copies it. The figures below are ta on
the quiet 1010 preamble at the end of the burst, from the `level_det_tran` deck with a `wrdata`
line added after each `tran`, run by ngspice on the tt, ss and ff headers of build/corners and on
the ss_m40_1v89_hi header that signoff wrote. The "1" is ta half a UI after its falling
mid-level crossing, which is the bench's eye centre.

| Corner | ta swing (mV) | ta bottom below its "1" | ta top above its "0" | Extreme after the mid crossing |
|---|---|---|---|---|
| tt | 110 | 21.6 mV (19.6 %) | 19.3 mV | 0.25 UI |
| ss | 146 | 19.0 mV (13.0 %) | 14.5 mV | 0.30 UI |
| ff | 95 | 9.1 mV (9.6 %) | 8.3 mV | 0.24 UI |
| ss_m40_1v89_hi | 94 | 56.5 mV (60 %) | 53.9 mV | 0.21 UI |

The overshoot is the same on rising and falling edges and is back within 2 mV of the settled
level half a UI after the crossing at tt, ss and ff, so it is ringing, not a slow tail, and the
eye-centre "1" is the settled level. At ss_m40_1v89_hi a second lobe (26 mV below the "1" at
0.9 UI) follows, so there even the "1" is uncertain. The ring period is about 0.7 UI
(1.8 GHz). With the 1 nH bond wire replaced by 0.1 Ω the tt overshoot is 18.4 % instead of
19.6 %, and with rx_pad removed as well it grows to 37.7 %, so the bond wire and pad do not
cause it. It is the TIA's own closed loop at high gain. A 20 % overshoot is a damping ratio of
about 0.45 (roughly 50° phase margin), and 60 % when cold is a damping ratio near 0.16.

A bottom hold that is exact still puts the threshold half the overshoot below the eye centre,
and td_f's own dark error adds to it (−4.6 mV against la_p's "0" at ss). For a static error
within 2 % of the swing with the hold within 1 %, the TIA's overshoot on a 1010 preamble must
stay below about 3 % of the swing at every crossing (a damping ratio of 0.75 or more, about
70° phase margin), and td must match ta's dark level within about 1 % of the quiet swing.

## Second round of attempts

These figures come from the same `wrdata` deck on the tt, ss and ff headers of build/corners
(the first-pass design gives +2.5 / +12.7 / −14.0 mV and 3.5 / 6.8 / 1.5 UI there, close to the
signoff figures). "Hold − bottom" is the hold against la_p's actual bottom on the quiet
preamble. The quiet swing at la_p is 97 / 121 / 85 mV.

| # | Change (from the committed design unless said) | tt / ss / ff hold − bottom (mV) | tt / ss / ff loud attack (UI) |
|---|---|---|---|
| 4a | M16, M17 W 2 u, L 0.5 u, one finger (faster sense node) | −15.5 / −12.8 / −22.0 | 4.9 / 7.0 / 2.8 |
| 4b | M16, M17 W 3 u, L 0.35 u | −8.3 / −3.2 / −17.0 | 4.8 / 6.9 / 2.8 |
| 4c | M16, M17 W 2 u, L 0.15 u | −33.0 / −25.3 / −46.2 | 5.2 / 7.3 / 4.8 |
| 5a | Tail 160 µA (M13 × 4) | −11.7 / −5.9 / −22.2 | 3.2 / 6.8 / 1.2 |
| 5b | 5a with 4b, M17 1.1 × M16 | −4.7 / −2.0 / −12.3 | 4.7 / 6.8 / 3.0 |
| 5c | Tail 240 µA, 4b, M17 1.17 × M16 | +1.4 / +3.4 / −5.8 | 4.7 / 6.8 / 2.8 |
| 5d | 5c with a 3:1 sink | −2.1 / −1.3 / −9.9 | 2.8 / 6.8 / 1.0 |
| 5e | 5d with M17 1.2 × M16 | +4.8 / +6.1 / −3.6 | 2.8 / 6.8 / 1.0 |
| 6a | 4:1 sink (M18 W 0.5 u) | −10.9 / −8.4 / −24.3 | 1.5 / 6.7 / 1.2 |
| 6b | 5d with M18, M19 W 2 u, M16 W 6 u, M17 W 7 u | +2.9 / +5.6 / −14.6 | 1.3 / 4.8 / 1.1 |
| 6c | 6b with M18, M19 W 3 u | −3.2 / −0.7 / −24.9 | 1.3 / 4.8 / 1.1 |
| 7a | Pair W 2 u (less gate charge on held) | +17.0 / +32.0 / −1.4 | 5.7 / 8.1 / 3.6 |
| 7b | Hold 0.2 pF (C1 10 × 10 um) | +8.1 / +18.1 / −4.1 | 5.9 / 7.7 / 4.4 |
| 7c | 5c with a 20 or 40 kΩ res_high_po between held and the M7 gate | +1.8 / +4.0 / −5.5 | 7.0 / 8.7 / 5.0, droop up to 1.6 % |
| 8a | 5e with a standard-threshold M19 | +17.2 / +17.2 / +11.3 | 4.8 / 6.8 / 4.7 |
| 8b | 5e with M18, M19 at L 0.25 u | +5.5 / +4.2 / −0.5 | 2.8 / 6.7 / 1.1 |
| 8c | 5e with M18, M19 at L 0.5 u | +2.1 / +0.2 / −5.0 | 2.8 / 6.8 / 1.1 |

Attempt 5e was run through signoff at all twelve crossings (`signoff sim benches/crossings.toml
level_det_tran --corner C`). It holds −1.0 to +9.5 mV of la_p's bottom at tt, ss and ff, with
loud attacks of 2.9 / 6.8 / 1.1 UI, and the loud burst trips inside the gain window at tt. But
at ff_95_1v71_lo the droop is 8.1 % and the hold sits 49 mV below the bottom, and at
ff_95_1v71_hi it sits 30 mV below. Hot and fast, the 240 µA pair no longer steers all of its
tail away from pull when ta is 120 mV above held, so pull rests near 0.2 V and M19 conducts
through the dark. On the ff_95_1v71_lo header that signoff wrote, the same deck gives a droop
of 7.4 % for 5e, 1.6 % for 8a, 3.5 % for 8b and 4.1 % for 8c (0.8 % for the first-pass design).
A longer sink does not help, so this is the loop's resting state rather than the sink's
leakage, and the standard-threshold sink that fixes it loses the accuracy. The first-pass
design stays in place because of that droop.

What the runs show about the hold itself:

- The held level is a balance of currents in the 1:1 mirror. M17 works at the low drain
  voltage of pull while M16 sits at its own Vgs, so near balance M17 carries less than M16 and
  the sink stays on. A 10 % change in M17's width moves the hold by about 19 mV, so a 1 %
  mismatch in the mirror or the pair is worth about 2 mV, which is as large as the whole
  target.
- pull rests at 50 to 75 mV between bottoms and must rise by about 0.35 V in each bit. It peaks
  0.5 to 0.7 UI after ta's bottom, because the sense node lags, so the sink still runs after ta
  has turned back up. At ff that carries the first capture 14 mV past the bottom.
- In the loud burst at ss, held follows ta down to 0.14 V. pull at 0.5 to 0.7 V then leaves
  M15 with only tens of millivolts of Vsd, the sink is weak, and held still falls by about
  10 mV every 2 UI at the end of the burst. The attack stays at 6.8 UI in every variant with a
  1 u rectifier and improves to 4.8 UI only with a wider one (6b, 6c), which overshoots at ff.
- An ideal buffer between held and M14's gate (a diagnostic, not a design) moves the hold by
  only 2 mV, so charge from the pair's gate is not the main error.

A keep-alive current in M18 with a matched bleed on held was not simulated. The droop budget
allows about 4 nA on 0.1 pF, so a keep-alive large enough to hold pull near M19's threshold
(a few microamperes) would have to match its bleed within 0.1 %, which silicon mismatch will
not give. A useful next step is a sink whose gate node cannot collapse: a folded or cascoded
subtraction that keeps M17 at M16's drain voltage, so the mirror error and the 0.35 V
excursion of pull both go away.

## Correction

The ringing figures above were taken on the TIA's schematic before it was drawn. On the
extracted TIA, `signoff sim benches/crossings.toml level_det_tran --corner C` prints
`overshoot_mv_quiet`, la_p's bottom below its eye-centre "1" on the quiet preamble, as 2.4 mV
at tt, 0.9 mV at ss and 0.5 mV at ff (2 to 3 % of the swing), and 15 mV only at ss, −40 °C,
1.89 V. Ringing therefore does not explain the hold's error at the locked corners. The error
comes from the hold loop itself: it had no resting point, and its attack was timed to its own
drifting value (`doc/notes/level_det-hold-resting-point.md`).

The 2:1 lvt sink described under "Design now" was later replaced by a 2:1 sink mirror on
standard-threshold devices of W 1.5 µm; see the level detector's note on the dark resting offset at hot
crossings. Its sizes now are in the note on the sink ratio's mismatch.
