# Front end: bandwidth lost on the threshold node at low resistor corners

## What failed

The ac bench measures the -3 dB point at the limiting-amplifier output with the photodiode, bond wire, pad, TIA, level detector and slicer load in place and the hold fixed at its dark value. At high gain it met the specification's 0.85 GHz at ss (1.42 GHz) but came close at ff (0.864 GHz), and at the crossings with the low resistor corner it fell to 0.764 GHz (tt, 27 °C, 1.8 V) and 0.502 GHz (ff, 95 °C, 1.71 V). ta itself stays above 1.3 GHz at those corners (2.45 and 1.35 GHz).

| Corner | ta (GHz) | la_p − la_n (GHz) | lo_p − lo_n (GHz) |
|---|---|---|---|
| tt | 2.68 | 1.82 | 1.36 |
| ss | 2.10 | 1.63 | 1.42 |
| ff | 2.98 | 1.14 | 0.864 |
| tt, 27 °C, 1.8 V, low R and C | 2.45 | 0.975 | 0.764 |
| ff, 95 °C, 1.71 V, low R and C | 1.35 | 0.530 | 0.502 |
| fs, −40 °C, 1.89 V, low R and C | 3.27 | 2.24 | 1.28 |

## Cause

The threshold la_n is taken from the midpoint of two res_high_po resistors (L = 30) between td_f and the hold, so it is a high-impedance node. It also drives the limiting amplifier's negative input. When la_p moves, the first stage's tail and the cross-coupled Miller capacitors carry part of the signal back into la_n. At ff, 95 °C, 1.71 V with low R and C, la_n carried 257 Ω of transimpedance at 100 MHz and 458 Ω at 500 MHz, against 2.1 kΩ on la_p, nearly in phase, so the difference at the amplifier input fell by 2 dB by 300 MHz. With the amplifier's la_n pin held at AC ground in a diagnostic copy of that run, la_n carried only 0.3 Ω, so the signal on la_n comes from the amplifier's input and not from td_f or the hold. The amplifier loses some more bandwidth of its own at the low resistor corners (0.975 to 0.764 GHz at tt with low R and C).

## Fix

With the mended TIA, whose bandwidth at ta fell to 1.36 GHz at ss, the same feedthrough took the chain to 0.81 GHz at ss, below the specification's 0.85 GHz. A MIM of 5 × 5 µm (about 50 fF) from la_n to ground was added in the level detector. With the divider's 15.5 kΩ it keeps the threshold time constant near 1.5 UI, inside the 2 UI budget, and it shunts the amplifier's feedthrough. In trial copies of the ac deck at ss, 50, 100 and 200 fF gave 0.92, 0.96 and 0.99 GHz; 50 fF is the largest that keeps the time constant in budget. In the level detector's cell the ac bench then gives 1.16, 1.07 and 1.00 GHz at tt, ss and ff. A follower on the midpoint would remove the feedthrough fully, at 200 µA more.

## Runs

`signoff sim signoff/ancor.toml ac --corner tt,ss,ff -j 1 --out build/signoff/ac_all` and `signoff sim benches/crossings.toml ac noise --corner ss_m40_1v89_hi,ss_m40_1v71_hi,ff_95_1v71_hi,ff_95_1v71_lo,sf_95_1v71_hi,fs_m40_1v89_lo,fs_95_1v71_hi,tt_27_1v8_hi,tt_27_1v8_lo -j 1 --out build/signoff/cross_acnoise`, on the block schematics, with the ac deck of commit 54a0a60.

The figures after the fix come from `signoff sim signoff/ancor.toml ac --corner ss,tt,ff -j 3`, and the trial capacitors from copies of the ac deck with one extra capacitor on la_n, at ss.
