# tia: low-gain transfer turning back above 1.6 mA

## Symptom

`signoff sim benches/crossings.toml tia_dc --corner ss` counted 71 rising steps in the low-gain DC transfer, and the sweep at ss, −40 °C, 1.71 V, tt with high R and C and the three 95 °C corners with high R and C turned back between 1.65 and 1.87 mA.

## Cause

A scratch sweep of the same circuit at ss (0 to 2 mA in 50 µA steps, node voltages printed) shows the order of events. Up to 1.5 mA the loop holds in near 0.86 V, x1 falls and x2 rises. At 1.6 mA ta is at 0.19 V and M3 is in triode. It must sink the R3 current at that low ta (1.9 mA), the feedback current (about 1.1 mA after the low-gain bleed) and the RP3 current. By 1.65 mA x1 has fallen to 0.47 V, M2 turns off and x2 stops at 1.46 V, which is vdd less the drop across R2 from the RP3 and RP2 shunts. With x2 at its ceiling the loop has no gain left. M3 then works as a fixed resistor, and every further microampere of photocurrent has to lift ta to pass through it, so the transfer turns back. Neither feedback switch nor the bleed switch changes region first. The trip-level requirement sets the low-gain Zt, and at a high-R corner that asks for an 800 mV swing, which is what drives ta into M3's triode region.

## Fix

A diode-connected lvt device (MC, 160 µm) from in to ta, in series with a 40 µm lvt switch (MCS) on g_low, compresses a strong "1". It is off while in sits less than about 0.45 V above ta, which covers the dark level and the trip level (the low-gain swing at the trip level did not move). Above that it takes over part of the feedback current, so ta stays higher and M3 keeps enough drain voltage to sink the burst to 2 mA. The switch sits on the in side so that at high gain the diode hangs on ta alone and does not appear across RF.

Over the twelve corners, `tia_dc` counts no rising step, and ta under a 1.6 mA "1" lies between 0.25 and 0.51 V. The loop bench gives at least 51.3° at high gain and 50.85° at low gain (both at ss, −40 °C, 1.89 V) with loop peaks of at most 0.19 and 0.31. In `benches/blocks/tia_ac.sp` at ss the bandwidth is 1.25 GHz at high gain and 1.05 GHz at low gain. The gain step in `benches/blocks/tia_gainstep.sp` at ss settles in 2.6 UI to low gain and 1.6 UI back.

## Attempts

| Change | Low-gain transfer | What else moved |
|---|---|---|
| 80 µm diode from in to ta, not switched | monotonic at all twelve corners | high-gain crossover fell to 0.67 GHz at ss, loop peak 0.63 at ff |
| 80 and 200 µm diode across RSW only (fs to ta) | 53 and 35 rising steps at ss | the diode sees only the RSW drop, about 0.5 V at 1.6 mA |
| 80 µm diode with the switch on the in side | 13 rising steps at ss | high-gain margin 54.2° at ss, −40 °C, 1.89 V |
| 160 µm diode with the switch on the in side (kept) | monotonic at all twelve corners | noise at ss 0.351 µA |
| 160 and 100 µm diode on in, switch on the ta side | monotonic at ss and ss, −40 °C, 1.71 V | low-gain margin 47.1° and 46.9° at ss, −40 °C, 1.89 V, noise 0.341 µA |

## Still missed

The TIA alone gives 0.351 µA rms at ss in `benches/blocks/tia_noise.sp` (out over Zt_mid), against 0.329 µA before the diode. With the switch alone and no diode the figure is 0.331 µA, so the diode's capacitance at high gain causes the rise. With the diode on the ta side it loads the output node, and on the in side it adds to the input capacitance and to the low-gain feedback. The high-gain bandwidth at the hot fast crossings and the stage 2 and 3 switched loads of the architecture were not reached in this pass.
