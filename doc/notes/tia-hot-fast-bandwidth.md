# tia: high-gain bandwidth at the hot fast crossings

## Symptom

`benches/blocks/tia_ac.sp`, run with the models, temperature and supply of each crossing, gives a high-gain bandwidth of 0.80 GHz at ff, 95 °C, 1.71 V with low R and C, 1.00 GHz at the same corner with high R and C, 1.20 GHz at sf and 1.19 GHz at fs (95 °C, 1.71 V, high R and C). The architecture's TIA budget is 1.15 GHz. At ss the same deck gives 1.24 GHz.

## Cause

No device leaves saturation at the dark operating point. An operating-point run at each of these corners gives at least 0.23 V of drain headroom above Vdsat for M2 and 0.54 V for M3, and the input sits at 0.70 to 0.76 V. The forward gain of the three stages is what falls. The product of the stage gains at 10 MHz, read from the same AC run as v(x1)/v(in), v(x2)/v(x1) and v(ta)/v(x2), is as follows.

| Corner | Forward gain | Loop crossover | High-gain margin | Bandwidth |
|---|---|---|---|---|
| ss, −40 °C, 1.89 V, high R and C | 41.8 | 1.15 GHz | 57.4° | 2.27 GHz |
| ss | 23.7 | 0.68 GHz | 68.9° | 1.24 GHz |
| ff, 95 °C, 1.71 V, high R and C | 21.5 | 0.60 GHz | 74.6° | 1.00 GHz |
| ff, 95 °C, 1.71 V, low R and C | 14.0 | 0.54 GHz | 81.1° | 0.80 GHz |

At ff the self-biased stages settle lower (x2 at 0.68 V against 0.81 V at ss), M2 and M3 run with less drain voltage, and the short lvt devices lose output resistance at 95 °C. Stage 3 falls from a gain of 3.7 at ss to 3.2. The low resistor corner takes another 17 % off each load and off RF. The loop is then overdamped, so the bandwidth follows the crossover instead of rising above it as it does at ss. The same resistor loads set the margin at the cold corner, where the forward gain is three times larger. A gain raised for the hot corners is therefore raised at −40 °C as well.

## Attempts

| Change | Bandwidth at ff, 95 °C, 1.71 V, low R | What else moved |
|---|---|---|
| M2's fixed degeneration 60 to 40 Ω, low-gain part 60 to 80 Ω | 0.84 GHz | low-gain bandwidth 0.82 GHz at the same corner with high R and C |
| R1 353 to 400 Ω | 0.83 GHz | noise at ss 0.344 µA, high-gain margin 55.9° at ss, −40 °C, 1.89 V |

Neither was kept. Closing the gap to 1.15 GHz needs a forward gain that tracks temperature and the resistor corner, for example stage currents biased from a reference that follows res_high_po, and the cell has no bias port. That was not tried.
