# Offset DAC range at the cold crossings

The offset DAC still takes its unit current from the bias line, and its range stays short at the three cold crossings. We made three attempts at a DAC whose unit current follows the first-stage gm instead. Each holds ±62 mV and stays monotonic at all twelve crossings, but none does so while keeping the residual offset after trim and the 0.5 mA budget, so the cell is left as it was.

## The gm reference

Attempt 3, the last, works as follows. A pair M31 and M32 copies the first-stage pair of the limiting amplifier at a 40th of its W/L, and its tail is one 2/0.5 tail unit on nbias, a 40th of the first-stage tail, so both pairs run at the same current density. Their gates sit dV apart on a resistor string from vdd, with dV = vdd / 39 (46 mV at 1.8 V) and the midpoint at 0.67 vdd, near the LA's 1.2 V input. The difference of the two drain currents, gm dV, is the current of a half unit. Both drains have diode loads (M34, M35), and the mirrors M36 to M39 pass I(M31) − I(M32) into the half-unit diode M40, which drives every unit source through nunit. The switch array, its logic and the code format are unchanged.

A set bit moves a half unit from one first-stage load to the other, so the LSB at the input is 2 gm dV / gm1, where gm1 is the first-stage gm. With gm = gm1 / 40 that is dV / 20, which moves with vdd and not with the bias current. The measured LSB is 2.26 mV at tt.

The replica is drawn long (13.3/2) rather than as a true copy at L = 0.15. A short replica tracks gm1 just as well, but its mismatch is of the order of dV and its drain-induced barrier lowering turns the drain difference into an error in dV (see attempt 1). The long pair barely notices the 110 mV by which its two drains differ at tt.

## Why the range fell short

The figures of the DAC as it stands are in "Offset DAC range short at the cold crossings", section "What failed". The LSB is the half-unit current over gm1, and the half unit is a fixed fraction of the bias reference. We checked this with an operating-point deck (bias, lim_amp and os_dac at code 0, both LA inputs at 1.2 V) at two corners.

| Corner | gm1 (mS) | gm1 / I (1/V) | Half unit (µA) | 2 × half unit / gm1 (mV) | os_dac_transfer LSB (mV) |
|---|---|---|---|---|---|
| tt | 6.32 | 16.5 | 6.32 | 2.00 | 2.15 |
| ss_m40_1v71_hi | 5.55 | 20.7 | 3.90 | 1.41 | 1.49 |

Going cold and slow, the half unit falls by 38 % with the reference current while gm1 falls by 12 %, because gm1 / I rises as the pair moves towards weak inversion. That ratio of the two LSB figures (0.70) matches the os_dac_transfer figures (0.69). The transfer reads 6 to 8 % above the operating-point figure at these two corners.

## Attempts

Each table comes from `signoff sim benches/crossings.toml os_dac_transfer --corner NAME` on the attempt's netlist (attempt 1 on a copy of the cell under another name, run through the same deck), and the DAC current is `i_dac_ma` of lim_amp_ac at the same corner.

### Attempt 1: short replica, diode loads

The replica was a short copy at the first stage's length, nfet_01v8_lvt W 1, L 0.15, with dV = vdd / 75 (24 mV at 1.8 V). To keep dV small against the pair's curvature, the half-unit diode was two 0.67/0.5 in series, so a half unit carried 2 gm dV.

We first tried a mirror load (a copy of I(M32) into the drain of M31, with a diode taking the difference). That left the two replica drains 15 mV below to 60 mV above each other depending on the corner, and the operating-point LSB ran from 1.89 to 2.43 mV. A device deck (two lvt devices W 1, L 0.15 on 9.6 µA current sources, drains 45 mV apart) shows why. The source of the device with the higher drain sits 2.4 mV higher, which is a tenth of dV. Diode loads on both drains hold the difference at −39 to −52 mV over the twelve corners, and the operating-point LSB then stayed within 1.84 to 2.11 mV, most of it the ±5 % of vdd.

| Crossing | LSB (mV) | Range + / − (mV) | Monotonic | Least step (mV) | DAC current (mA) |
|---|---|---|---|---|---|
| tt | 2.27 | +70.7 / −70.1 | yes | 1.85 | 0.446 |
| ss | 2.12 | +66.0 / −65.5 | yes | 1.73 | 0.364 |
| ff | 2.45 | +76.3 / −75.6 | yes | 1.98 | 0.541 |
| ss_m40_1v89_hi | 2.64 | +82.6 / −81.3 | yes | 2.19 | 0.427 |
| ss_m40_1v71_hi | 2.21 | +68.9 / −68.1 | yes | 1.87 | 0.363 |
| fs_m40_1v89_lo | 2.43 | +75.7 / −74.8 | yes | 2.07 | 0.538 |
| ff_95_1v71_hi | 2.14 | +66.4 / −66.1 | yes | 1.72 | 0.366 |
| ff_95_1v71_lo | 2.06 | +63.8 / −63.6 | yes | 1.58 | 0.470 |
| sf_95_1v71_hi | 2.13 | +66.4 / −66.0 | yes | 1.66 | 0.367 |
| fs_95_1v71_hi | 2.11 | +65.7 / −65.1 | yes | 1.78 | 0.361 |
| tt_27_1v8_hi | 2.33 | +72.5 / −71.8 | yes | 1.92 | 0.398 |
| tt_27_1v8_lo | 2.21 | +68.7 / −68.2 | yes | 1.76 | 0.512 |

The range holds at every crossing, but the attempt fails with mismatch. The operating-point deck with mismatch on (seeds 1 to 8 at tt) gave a difference current of −2.0 to +5.6 µA against 3.1 µA nominal, so three of eight samples had no DAC at all. The device deck with mismatch gives a spread of −14 to +15 mV between the two W 1, L 0.15 devices, against a dV of 24 mV.

### Attempt 2: long replica

The replica became nfet_01v8_lvt 13.3/2, the same W/L with 177 times the area, and dV was doubled to vdd / 38 (48 mV) so that a single 0.67/0.5 diode carries gm dV as a half unit. Tracking of gm1 held: the operating-point LSB was 2.19 mV at tt, 2.04 at ss_m40_1v71_hi, 2.07 at ff_95_1v71_lo and 2.32 at ss_m40_1v89_hi. In the device deck the long pair's mismatch spread is −1.6 to +3.1 mV, and it moves by 0.35 mV for the 45 mV drain step.

| Crossing | LSB (mV) | Range + / − (mV) | Monotonic | Least step (mV) | DAC current (mA) |
|---|---|---|---|---|---|
| tt | 2.38 | +74.2 / −73.5 | yes | 1.92 | 0.464 |
| ss | 2.20 | +68.5 / −67.9 | yes | 1.78 | 0.376 |
| ff | 2.74 | +85.5 / −84.6 | yes | 2.15 | 0.585 |
| ss_m40_1v89_hi | 2.77 | +86.5 / −85.0 | yes | 2.26 | 0.440 |
| ss_m40_1v71_hi | 2.32 | +72.3 / −71.4 | yes | 1.94 | 0.376 |
| fs_m40_1v89_lo | 2.66 | +83.1 / −82.0 | yes | 2.22 | 0.575 |
| ff_95_1v71_hi | 2.25 | +69.9 / −69.5 | yes | 1.79 | 0.381 |
| ff_95_1v71_lo | 2.16 | +67.0 / −66.8 | yes | 1.64 | 0.489 |
| sf_95_1v71_hi | 2.25 | +69.8 / −69.4 | yes | 1.72 | 0.382 |
| fs_95_1v71_hi | 2.19 | +68.1 / −67.6 | yes | 1.83 | 0.373 |
| tt_27_1v8_hi | 2.42 | +75.5 / −74.7 | yes | 1.98 | 0.411 |
| tt_27_1v8_lo | 2.34 | +72.9 / −72.3 | yes | 1.83 | 0.537 |

The range has 8 % of margin at the worst crossing, so the LSB at tt (2.38 mV) was higher than it needs to be.

### Attempt 3: attempt 2 trimmed

dV was cut by 5 % to vdd / 39, and the string was made twice as long, which halves its current to 2.5 µA.

| Crossing | LSB (mV) | Range + / − (mV) | Monotonic | Least step (mV) | DAC current (mA) |
|---|---|---|---|---|---|
| tt | 2.26 | +70.5 / −69.9 | yes | 1.84 | 0.444 |
| ss | 2.10 | +65.4 / −64.8 | yes | 1.72 | 0.360 |
| ff | 2.59 | +80.7 / −79.9 | yes | 2.06 | 0.560 |
| ss_m40_1v89_hi | 2.61 | +81.4 / −80.2 | yes | 2.17 | 0.421 |
| ss_m40_1v71_hi | 2.20 | +68.5 / −67.7 | yes | 1.86 | 0.360 |
| fs_m40_1v89_lo | 2.52 | +78.5 / −77.5 | yes | 2.13 | 0.550 |
| ff_95_1v71_hi | 2.14 | +66.6 / −66.3 | yes | 1.72 | 0.365 |
| ff_95_1v71_lo | 2.06 | +64.0 / −63.7 | yes | 1.59 | 0.469 |
| sf_95_1v71_hi | 2.14 | +66.6 / −66.2 | yes | 1.66 | 0.367 |
| fs_95_1v71_hi | 2.09 | +65.0 / −64.5 | yes | 1.77 | 0.358 |
| tt_27_1v8_hi | 2.30 | +71.7 / −71.0 | yes | 1.90 | 0.394 |
| tt_27_1v8_lo | 2.23 | +69.3 / −68.8 | yes | 1.77 | 0.513 |

The range is at least 63.7 mV at every crossing, the DAC is monotonic everywhere and its least step is 1.59 mV. The LSB at tt is 2.26 mV, against 2.15 mV before.

## What else moved in attempt 3

The limiting amplifier is unchanged at code 0. lim_amp_ac gives the following, before and after attempt 3.

| Corner | Gain before / after (dB) | Bandwidth before / after (GHz) |
|---|---|---|
| tt | 34.49 / 34.49 | 2.658 / 2.657 |
| ss | 34.93 / 34.93 | 2.423 / 2.424 |
| ff | 33.27 / 33.28 | 3.029 / 3.026 |

The first-stage common mode at tt falls from 1.328 V to 1.320 V with the larger unit current. Note that lim_amp_ac's `i_la_ma` subtracts the whole DAC current from the LA's supply, which was right while every DAC ampere came through the first-stage loads. The reference now draws about 41 µA from the DAC's own supply, so `i_la_ma` reads that much low (3.326 mA at tt in attempt 1 against 3.370 mA before).

The DAC current rose at the fast and low-resistor crossings and is over 0.5 mA at three of them (ff, fs_m40_1v89_lo and tt_27_1v8_lo, up to 0.560 mA), where before it was over at one (ff_95_1v71_lo, 0.549 mA). A set bit steers both of its halves, so at full code the unit current is the whole differential current that holds the range. At ff that is 6.4 µA per mV of range, so ±62 mV at ff alone needs 0.40 mA of units besides the reference's 41 µA. Staying under 0.5 mA there allows the LSB at ff to be at most 1.15 times the LSB at the worst crossing (2.06 mV at ff_95_1v71_lo), and it is 1.26 times. Of that, 1.05 is the supply (1.8 V against 1.71 V). The rest is the ratio of the transfer's LSB to the operating-point LSB, which in attempt 1 ran from 1.04 at ff_95_1v71_lo to 1.12 at ff and 1.17 at ss_m40_1v89_hi. The gm reference follows the small-signal gm1 and can't follow that ratio. We have not isolated its cause.

With mismatch on, the operating-point deck at tt (seeds 1 to 8) gives a total unit current of 286 to 461 µA in attempt 2, against 340 to 414 µA before the change. Most of the extra spread comes from M40, the single 0.67/0.5 diode that sets every unit. A device deck puts its twin at 0.76 to 1.11 times its current over the same seeds. Before the change, the units took their gate from the bias block's 2/0.5 diode, which has three times the area.

The offset bench at tt (30 mismatch samples, `signoff sim signoff/ancor.toml offset --corner tt -j 2`) was run on the same checkout before and after attempt 3.

| | Before | Attempt 3 |
|---|---|---|
| Trimmed offset, worst of 30 (mV) | 6.90 (sample 27) | 9.20 (sample 27) |
| Samples over 6 mV | 2 | 1 |
| Trimmed offset, σ (mV) | 1.62 | 1.72 |
| Dark residual after the search, worst (mV) | 2.27 | 2.68 |

In sample 27 the search stops at code 43 with a dark residual of 2.68 mV, where before it stopped at code 44 with 0.46 mV. The search keeps the last code on one side of the null, so its residual can reach a whole LSB, and it adds to the held figure. The level detector was being changed in the same checkout during both runs, which is why the figure before differs from the 5.40 mV of the project's last full run.

## Why the budget is out of reach

The range needs an LSB of at least 2.0 mV at every crossing, because the code has 31 steps each way. The gm reference holds the small-signal LSB to the supply's ±5 % and a few per cent more, but the LSB that the transfer measures spreads further. In attempt 3 it runs from 2.06 mV (ff_95_1v71_lo) to 2.61 mV (ss_m40_1v89_hi), a ratio of 1.27. Of that, the supply takes 1.105 between the 1.71 V and 1.89 V crossings, and the ratio of the transfer's LSB to the operating-point LSB takes up to 1.13 more.

That spread costs twice. With 2.06 mV at the lowest crossing, the LSB at tt is 2.26 mV, and the search's residual of up to one LSB grows with it, together with the wider mismatch spread of M40. At the fast crossings the full-code current follows the LSB, and 0.5 mA at fs_m40_1v89_lo would need its LSB within 1.14 times the lowest one, of which the supply alone takes 1.105. The old DAC, whose LSB follows the bias current, fails the other way, short at the cold crossings.

A DAC that meets ±62 mV, the trimmed offset and 0.5 mA at every crossing would need an LSB that spreads by less than about 1.1 over the crossings. That needs a dV that does not follow vdd and a reference that also follows the ratio of the transfer's LSB to the small-signal one, or else a larger current budget for the DAC.
