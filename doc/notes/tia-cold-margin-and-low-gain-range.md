# tia: phase margin in the cold and a low gain set by resistors

## What failed

The loop bench at ss, −40 °C, 1.89 V with high R and C gave 44.5° at high gain and 45.7° at low gain, against the specification's 50°. Cold raises gm, and the crossover moved to 1.70 GHz, onto the poles at x2 and ta that the high passive corner keeps low. At low gain the landed design also depended on device state. At ff, 95 °C, 1.71 V the 195 Ω degeneration put M2 in triode, Zt_low fell to 285 Ω and the low-gain bandwidth to 0.77 GHz. At ss, −40 °C, 1.71 V the 10 µm feedback switch reached about 850 Ω with its source near 0.8 V. The smallest low-gain swing at the trip level was 32 mV at ff, 95 °C with high R and C. The TIA alone gave 0.374 µA rms at ss in `benches/blocks/tia_noise.sp` (output noise over the midband Zt, integrated to 1.25 GHz). M1 carried 72 % of the noise power, M2, RF and Rd most of the rest.

## A first fix that failed on overload

Switched shunts across stages 2 and 3 (2.5 kΩ x1 to x2, 1.8 kΩ ta to x2), a 1.9 kΩ stage-3 shunt at both gains and a low-gain feed of 2.5 kΩ from vdd onto ta met every margin (59.8° and 55.7° worst, loop peaks up to 0.41) with 0.299 µA at ss. The low-gain DC sweep at ss then turned back at 1.29 mA, and `benches/blocks/tia_gainstep.sp` at ss never settled after the switch to low gain (258 mV of swing). This is the stuck state of `tia-low-gain-stuck-state.md` again. Each shunt pulls x2 towards a node that falls under overload, so x2 cannot rise far enough for M3 to sink the photocurrent. The switched degeneration and the x1 pull-up came back.

## Fix

- M2 keeps 60 Ω of source degeneration at both gains and gets 60 Ω more at low gain (195 Ω before). The fixed part makes stage 2's gain depend less on gm, which holds the cold crossover at 1.16 GHz, and the smaller low-gain part keeps M2 saturated at ff, 95 °C.
- RP3 is 4.5 kΩ (5.6 kΩ before), which lowers the open-loop gain and the noise peaking. The bandwidth at ss is 1.23 GHz.
- The x1 pull-up is 200 Ω (390 Ω before). It sets most of the low-gain reduction now that the degeneration is smaller.
- The feedback switch is a 40 µm lvt device (47 Ω at tt, at most 16 % of the branch under a 1.6 mA burst), and RSW is 520 Ω. Zt_low is 0.14 of Zt_high, so the smallest swing at the trip level stays above 40 mV where the low-gain open-loop gain is least (ff, 95 °C, low R and C).
- A 180 fF MIM across RSW adds phase lead at the low-gain crossover only, because the switch is in series with it. The low-gain MIM at x2 grew to 350 fF to hold the loop gain near the bond-wire mode below 0.5.
- The low-gain input bleed is 1.6 kΩ, which lifts the low-gain dark level to 0.92 to 1.10 V.

The TIA draws 9.83 mA for main and dummy at tt. The loop bench and `tia_dc` give, over tt, ss, ff and the nine crossings, at least 57.7° at high gain and 52.0° at low gain (both at ss, −40 °C, 1.89 V), loop peaks of at most 0.26 and 0.38, and a smallest low-gain swing at the trip level of 41.4 mV. The TIA alone gives 0.329 µA rms at ss in the same noise deck. The gain step settles in 2.6 UI at tt, ss, ss at −40 °C and 1.71 V, and ff at 95 °C and 1.71 V.

## Still missed

The turn-back below was mended later with a compression device switched in at low gain, described in the note on the low-gain transfer turning back above 1.6 mA.

At six corners the low-gain DC transfer turns back between 1.65 and 1.87 mA instead of staying monotonic to 2 mA: ss, ss at −40 °C and 1.71 V, tt with high R and C, and the 95 °C corners with high R and C. At five of them M3 leaves saturation at the "1" of a 1.6 mA burst, with ta between 0.16 and 0.22 V. The trip level needs Zt_low of at least 0.118 of Zt_high at the weakest corner, so a high-R corner swings 760 to 850 mV at 1.6 mA from a dark level near 1.0 V. Three attempts, each run with the loop and DC decks at all twelve corners and with the gain step at four:

| Change | Turn-back at ss | What else moved |
|---|---|---|
| M3 widened from 28 to 36 and 48 µm, with the switched shunts | 1.56 and 1.63 mA | high-gain margin at ss, −40 °C, 1.89 V fell to 51.9 and 53.3° |
| low-gain bleed 1.35 kΩ, or R3 raised to 850 Ω, with the switched shunts | not reached | M3 cut off in the low-gain dark at ss, −40 °C, 1.71 V |
| 200 Ω x1 pull-up with degeneration (the fix above) | 1.65 mA | the gain step settles at every corner tried |
