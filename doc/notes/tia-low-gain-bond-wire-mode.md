# tia: bond-wire mode at low gain

The first sizings had weak switched shunt resistors (about 1.3 kΩ) across stages 2 and 3 and an input device of 60 to 120 µm. At high gain they were stable, but at low gain the ac response peaked by up to 4.9, and with the 60 µm device the loop gain at tt crossed -180° near 10.5 GHz at +2.1 dB. The photodiode, the 1 nH bond wire and the pad resonate near 9 GHz. There the input node sees only the TIA's own gate capacitance through Rd, so at low gain, with RF in parallel with the switched branch, the feedback factor rises to about 0.25. The open-loop gain at low gain was still about 15, and the local shunt feedback lowers the stage gains only where its own loop gain is large, so at 9 GHz the amplifier still had a gain of about 6.

Three changes fixed it. The switched shunts became 360 Ω, which brings the low-gain open-loop gain down to about 5. The input device grew to 160 µm at L = 0.2 µm, whose gate and Miller capacitance sit behind Rd and damp the resonance. A 75 fF MIM capacitor is switched onto x2 at low gain through an nfet on its ground side, which rolls the amplifier off above about 3 GHz in that setting only. The largest loop gain above the first crossover is now 0.13 to 0.39 at high gain and 0.16 to 0.37 at low gain over ss, tt and ff (the hand-run loop deck, since replaced by the `loop` bench).

The switched 360 Ω shunts were later replaced by degeneration of stage 2 and a pull-up on x1, because they left no operating point for a loud burst (`tia-low-gain-stuck-state.md`). The 160 µm input device and the switched 75 fF capacitor stayed. With the new low-gain parts, the largest loop gain above the first crossover is 0.13 to 0.38 at high gain and 0.11 to 0.28 at low gain over ss, tt and ff.
