# tia: low-gain transfer turning back above 1.6 mA

## Symptom

`signoff sim benches/crossings.toml tia_dc --corner ss` counted 71 rising steps in the low-gain DC transfer. The sweeps at ss, −40 °C, 1.71 V, at tt with high R and C and at the three 95 °C corners with high R and C also turned back, between 1.65 and 1.87 mA.

## Cause

A scratch sweep of the same circuit at ss (0 to 2 mA in 50 µA steps, node voltages and device currents printed) shows the order of events. Up to 1.5 mA the loop holds in near 0.86 V while x1 falls and x2 rises. At 1.6 mA ta is at 0.19 V and M3 is in triode. It must sink the R3 current at that low ta (1.9 mA), the feedback current (about 1.1 mA after the low-gain bleed) and the RP3 current. By 1.65 mA x1 has fallen to 0.47 V, M2 turns off and x2 stops at 1.46 V, which is vdd less the drop across R2 from the RP3 and RP2 shunt currents. With x2 at its ceiling the loop has no gain left. M3 then acts as a fixed resistor, and every further microampere of photocurrent has to lift ta to pass through it, so the transfer turns back. Neither feedback switch nor the bleed switch changes region first. The trip-level requirement sets the low-gain Zt, and at a high-R corner that asks for about 800 mV of swing, which is what drives ta into M3's triode region.

## Fix

A 4 µm lvt device (MC) from in to ta compresses a strong "1" at low gain. At low gain a small lvt PMOS (MCP) passes x2 to its gate. At high gain MCP is off and an NMOS (MCD) holds the gate at ground, so MC is off and puts no Miller capacitance across stage 3. MC stays off while x2 is below in and ta, which covers the dark level and the trip level (the low-gain swing at the trip level did not move at any corner). As a strong "1" drives x2 up towards its ceiling, MC turns on and carries part of the feedback current from in to ta. Then ta stays higher for the same photocurrent, and M3 keeps enough drain voltage to sink the burst to 2 mA. Because x2 swings by more than 0.6 V there, a 4 µm device is enough.

| Corner | ta at 1.6 mA, before | after |
|---|---|---|
| ss | 0.19 V | 0.27 V |
| ss, −40 °C, 1.71 V | 0.23 V | 0.26 V |
| sf, 95 °C, 1.71 V, high R and C | 0.16 V | 0.25 V |

Over the twelve corners `tia_dc` counts no rising step. The loop bench gives at least 57.4° at high gain and 51.9° at low gain (both at ss, −40 °C, 1.89 V) with loop peaks of at most 0.25 and 0.37. In `benches/blocks/tia_ac.sp` at ss the bandwidth is 1.24 GHz at high gain and 1.14 GHz at low gain, and the low-gain bandwidth is at least 0.87 GHz at every corner. The gain step in `benches/blocks/tia_gainstep.sp` settles within 2.6 UI in both directions at tt, ss, ff, ss at −40 °C and 1.71 V, and ff at 95 °C and 1.71 V with high R and C. The TIA alone gives 0.331 µA rms at ss in `benches/blocks/tia_noise.sp`.

## Attempts

Each line was run with `tia_dc` at the corners named and, where it got that far, with the loop bench at all twelve, the noise deck at ss and the AC deck at every corner.

| Change | Low-gain transfer | What else moved |
|---|---|---|
| 80 µm diode from in to ta, not switched | monotonic at all twelve | high-gain crossover fell to 0.67 GHz at ss, loop peak 0.63 at ff |
| 80 and 200 µm diode across RSW only (fs to ta) | 53 and 35 rising steps at ss | the diode sees only the RSW drop, about 0.5 V at 1.6 mA |
| 160 µm diode from in to ta behind a 40 µm switch on the in side | monotonic at all twelve | noise 0.351 µA at ss, low-gain bandwidth 0.79 GHz at ff, 95 °C, 1.71 V, high R and C |
| 160 µm diode between two 40 µm switches | monotonic | low-gain margin 47.4° at ss, −40 °C, 1.89 V. A larger CL2 brought it to 51.5°, but the gain step then stuck at 125 mV of swing |
| 10 µm device with its gate on x2, 40 µm switch on the in side | monotonic at all twelve | noise 0.338 µA |
| 5 µm device with its gate on x2, 10 µm switch on the ta side | monotonic | low-gain margin 49.98° at ss, −40 °C, 1.89 V |
| 5 µm device with its gate on x2, 20 µm switch on the in side | monotonic at all twelve | noise 0.334 µA. The gate's overlap between x2 and ta is a Miller capacitance across stage 3 |
| 4 µm device with its gate passed from x2 (kept) | monotonic at all twelve | noise 0.331 µA |

## Arrangement of the low-gain loads

The architecture lowers the open-loop gain at low gain with loads switched onto stages 2 and 3. The cell keeps the switched x1 pull-up and the switched degeneration of M2 instead. The switched shunts on stages 2 and 3 stuck after a switch to low gain under a 1.6 mApp burst at ss, because each shunt pulls x2 towards a node that falls under overload (see the note on the stuck state after switching to low gain under a loud burst). The compression branch lowers what M3 has to sink at the bottom of a "1", so it may also free the shunt arrangement, but the shunts were not rebuilt and run with it in this pass.

## Still missed

The noise of the TIA alone at ss is 0.331 µA rms, against 0.329 µA before the compression branch. The remaining rise comes from the junctions of MC on in and ta and of MCP on x2.
