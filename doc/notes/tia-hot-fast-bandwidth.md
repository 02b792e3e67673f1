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
| Stage 3 current from a reference inside the cell that follows 1/(µ·R²), R3 683 to 780 Ω | 0.93 GHz | supply at tt 5.21 mA each, noise at ss 0.350 µA, high-gain margin 55.2° at ss, −40 °C, 1.89 V, low-gain loop peak 0.56 at ff |

None was kept. After the first two we expected that closing the gap needs a forward gain that tracks temperature and the resistor corner, for example stage currents biased from a reference that follows res_high_po. The cell has no bias port, so the third attempt builds that reference inside the cell.

### Third attempt: stage 3 current from an internal reference

A beta multiplier in the cell, shared by main and dummy, sets its current by a res_high_po and the mobility of a long NMOS, so the current goes as 1/(µ·R²). It rises at 95 °C and at the low resistor corner and falls at −40 °C. A copy of it feeds a PMOS diode with 0.5 V of overdrive, and a PMOS 20 times that size injects the current into ta, and one more into td. M3 then carries the injected current on top of the current through R3, so its gm follows the reference while the dark level stays where the loop sets it. R3 and RD3 go from 683 to 780 Ω (L 3.0 to 3.6 µm) to give some of the supply back. The patch is kept in the run folder (`build/signoff/tiabw_attempt.patch`) and the schematic was restored, because the drawn TIA must match it for LVS. The devices are as follows, every PMOS body on vdd and every NMOS body on vss.

| Device | Drain, gate, source | Size (µm) | Role |
|---|---|---|---|
| MRN1 | ref_gate_n, ref_gate_n, vss | nfet_01v8 W 2, L 1 | diode, gm set by mobility |
| MRN2 | ref_gate_p, ref_gate_n, ref_source | nfet_01v8 W 8, L 1, nf 4 | four times MRN1 |
| RREF | ref_source to vss | res_high_po W 1, L 15 (5.2 kΩ) | sets gm of MRN1 to 1/RREF |
| MRP1 | ref_gate_n, ref_gate_p, vdd | pfet_01v8 W 9.3, L 0.5 | 1:1 mirror |
| MRP2 | ref_gate_p, ref_gate_p, vdd | pfet_01v8 W 9.3, L 0.5 | 1:1 mirror, diode |
| MSU | ref_start, vss, vdd | pfet_01v8 W 1, L 8 | start-up pull-up, 2.7 µA |
| MSK | ref_gate_p, ref_start, ref_gate_n | nfet_01v8 W 1, L 4 | start-up kick |
| MSD | ref_start, ref_gate_n, vss | nfet_01v8 W 4, L 1 | ends the kick |
| MRN3 | inject_gate, ref_gate_n, vss | nfet_01v8 W 2, L 1 | copy of the reference |
| MRP3 | inject_gate, inject_gate, vdd | pfet_01v8 W 1.25, L 0.5 | diode for the injection |
| MI, MDI | ta (td), inject_gate, vdd | pfet_01v8 W 25, L 0.5, nf 5 | 20 times the reference into ta and td |

The reference gives 27 µA at tt, 17.8 µA at ss, −40 °C, 1.89 V and 42.7 µA at ff, 95 °C, 1.71 V with low R and C, so MI injects 0.42, 0.29 and 0.53 mA. The start-up was checked with a 10 µs supply ramp at every crossing, and the reference ends at its operating point at each. With MSK at L 1 µm and MSD at W 1 µm it stayed at 0.64 V on ref_gate_n (against 0.88 V) at ss, −40 °C, 1.71 V, because MSK held the two gates together.

We ran the former ac deck (`benches/blocks/tia_ac.sp` as of commit d20f84a) with the kit section, temperature, supply and passive corner of each crossing inlined, as `tools/corner_header.sh` does for the locked corners. The schematic was netlisted with the Makefile's xschem command into the run folder (`build/signoff/tiabw_run`), so the shared netlists stayed on the committed schematic while other blocks were being worked on. The margins come from the deck of `benches/loop.py` on the same netlist, and the noise from `benches/noise.sp` at ss with the committed netlists of the other blocks. Our runs of the committed schematic read 0.01 GHz below the figures under Symptom.

| Crossing | High-gain bandwidth, committed | Attempt | Low-gain bandwidth, committed | Attempt |
|---|---|---|---|---|
| tt | 1.58 GHz | 1.75 GHz | 1.49 GHz | 1.72 GHz |
| ss | 1.23 GHz | 1.41 GHz | 1.05 GHz | 1.27 GHz |
| ff | 1.70 GHz | 1.85 GHz | 1.93 GHz | 2.14 GHz |
| ss, −40 °C, 1.89 V, high R and C | 2.31 GHz | 2.40 GHz | 1.72 GHz | 1.87 GHz |
| ss, −40 °C, 1.71 V, high R and C | 2.06 GHz | 2.17 GHz | 1.39 GHz | 1.62 GHz |
| ff, 95 °C, 1.71 V, high R and C | 0.99 GHz | 1.14 GHz | 0.79 GHz | 1.03 GHz |
| ff, 95 °C, 1.71 V, low R and C | 0.79 GHz | 0.93 GHz | 0.89 GHz | 1.24 GHz |
| sf, 95 °C, 1.71 V, high R and C | 1.19 GHz | 1.37 GHz | 1.00 GHz | 1.23 GHz |
| fs, −40 °C, 1.89 V, low R and C | 1.94 GHz | 2.10 GHz | 2.03 GHz | 2.27 GHz |
| fs, 95 °C, 1.71 V, high R and C | 1.18 GHz | 1.35 GHz | 0.99 GHz | 1.23 GHz |
| tt, 27 °C, 1.8 V, high R and C | 1.71 GHz | 1.85 GHz | 1.35 GHz | 1.53 GHz |
| tt, 27 °C, 1.8 V, low R and C | 1.37 GHz | 1.55 GHz | 1.61 GHz | 1.88 GHz |

| Figure | Committed | Attempt | Budget |
|---|---|---|---|
| High-gain margin at ss, −40 °C, 1.89 V | 58.0° | 55.2° | ≥ 55° |
| High-gain gain margin there | 17.6 dB | 15.9 dB | ≥ 6 dB |
| High-gain peaking there | 0.83 dB | 1.27 dB | |
| Low-gain loop peak at ff | 0.495 | 0.557 | ≤ 0.5 |
| Low-gain loop peak at fs, −40 °C, 1.89 V, low R and C | 0.480 | 0.545 | ≤ 0.5 |
| Input noise at ss | 0.330 µA | 0.350 µA | 0.34 µA on the schematic |
| Supply at tt, main and dummy | 9.83 mA | 10.42 mA | 10 mA |
| Low-gain Zt at tt | 412 Ω | 427 Ω | |
| Low-gain Zt at ff, 95 °C, 1.71 V, low R and C | 278 Ω | 335 Ω | |

The attempt meets the high-gain bandwidth at ten of the twelve crossings but not at the two ff crossings at 95 °C (1.14 and 0.93 GHz), and it costs 0.21 mA of supply in each amplifier and 0.02 µA of noise. The noise density at 100 MHz is the same (5.86 pA/√Hz against 5.87), and the rise comes from above 500 MHz (0.314 µA against 0.293 µA there) because the response to the amplifier output now reaches 1.25 GHz at ss instead of 1.08 GHz. Note that the committed schematic misses the 0.85 GHz low-gain bandwidth at ff, 95 °C, 1.71 V with high R and C (0.79 GHz). The attempt gives 1.03 GHz there.

The forward gain of the same ac run rises from 14.0 to 15.8 at the hot low-R crossing, but also from 41.8 to 44.4 at the cold one. With the injection alone and R3 unchanged, an earlier run of the same deck gave 15.6 and 43.2, so the tracking itself is worth only about 8 % between the two. A dark operating point of the stage currents (op only, the TIA with its pad) shows why it is small:

| Crossing | M3 current | gm of M3 | gds of M3 | Injected |
|---|---|---|---|---|
| ss, −40 °C, 1.89 V, committed | 1.27 mA | 11.7 mS | 0.64 mS | |
| ss, −40 °C, 1.89 V, attempt | 1.40 mA | 12.1 mS | 0.66 mS | 0.29 mA |
| ff, 95 °C, 1.71 V, low R, committed | 1.44 mA | 10.3 mS | 1.17 mS | |
| ff, 95 °C, 1.71 V, low R, attempt | 1.78 mA | 10.9 mS | 1.27 mS | 0.53 mA |

A quarter more current in M3 buys 6.5 % of gm at the hot crossing, and the output conductance of the short lvt device rises with it, against an R3 of 698 Ω at that corner. M1 and M2 hardly move (M1 1.79 to 1.81 mA cold, 1.80 to 1.89 mA hot). Injecting into x1 instead, with M2's degeneration raised to hold the cold forward gain at 41.8, gave 0.88 GHz and 54.5° of margin in the same decks, because the PMOS drain sits on the stage 1 load.

### Why the budget is out of reach this way

The ac deck with ideal current sources in place of the mirror (no capacitance) bounds what injection can do at ff, 95 °C, 1.71 V with low R and C. 1.5 mA into ta alone, or into x1 alone, gives 1.03 GHz, and 1.5 mA into each (3 mA more per amplifier) gives 1.33 GHz. Reaching 1.15 GHz therefore needs about 2 mA more per amplifier at that crossing. A reference that follows 1/(µ·R²) spreads only 2.4:1 between that crossing and ss, −40 °C, 1.89 V (42.7 against 17.8 µA) and 1.6:1 against tt, so tt would carry about 1.3 mA more per amplifier, against the 5 mA budget, and the cold crossing about 0.8 mA more. The attempt shows that 0.29 mA there, with the longer R3, already costs 2.8° of margin. The resistor corner alone moves the reference 1.7:1 at tt (21.2 against 36.7 µA), while a stage's gm grows at most with the square root of its current. In all three attempts, what lifts the hot crossings also lifts the cold one or the supply, and the margin at −40 °C or the 5 mA runs out first. Within the cell's ports and 5 mA, we would need either loads that do not scale with res_high_po (current-source loads biased from the bias block, which needs a port) or a change to the budget at the hot fast crossings, which is a decision for the architecture.
