# tia: stuck state after switching to low gain under a loud burst

In the first cut, low gain came from 360 Ω shunts switched across stages 2 and 3. In `benches/blocks/tia_gainstep.sp` at tt and ss, a 1010 burst at 1.6 mApp switched to low gain after 4 UI of overload never recovered. ta sat at 1.19 V with a 6 mV swing, the input stayed at 1.9 to 2.2 V and x1 at 40 mV. A DC sweep at low gain showed the same thing without any overload: ta fell to 0.76 V at 200 µA and then jumped to 1.06 V at 300 µA, so no operating point existed for a loud burst.

The cause is the range of a stage with a shunt across it. Its output can only move by a small multiple of its input, so with x1 pulled low the shunts held x2 near x1 and ta near x2. The chain could not drive ta low enough for the photocurrent to leave through the feedback, the input rose until stage 1 saturated, and that state held itself.

We now lower the open-loop gain with parts that keep each stage inverting over its full output range:

- M2 has a 195 Ω source resistor that a switch shorts at high gain. Degeneration cuts the gain of stage 2 by 2.4 and leaves x2 free to rise to about 1.55 V when M2 turns off.
- A 390 Ω pull-up is switched onto x1. It lowers the stage-1 load to 215 Ω and feeds M1, whose current would otherwise drop when the degeneration lifts x1.
- M3 grew to 28 µm and R3 to 683 Ω, so that stage 3 can sink 4 mA with ta near 0.27 V.
- A 2.0 kΩ resistor from the input to vss is switched in at low gain. Its 0.3 mA lifts the low-gain dark level, so the "1" level of a 1.6 mA burst stays where M3 can still hold it. Its noise does not matter at low gain.

The 360 Ω shunts are gone. At tt, the DC deck (now the `tia_dc` bench of the crossings) showed ta falling monotonically to 2 mA at low gain, by 630 mV at 1.6 mA, while the input rises by only 77 mV. The gain-step bench settles in 0.6 UI towards low gain and 1.6 UI towards high gain. At ss, with Zt 490 Ω at low gain, ta reaches the limit of M3 near 1.55 mA. From there to 2 mA it rises by 20 mV and the input climbs to 0.6 V above its dark level, so the ss sweep is not monotonic. The gain step at ss still settles in 2.6 UI with a 736 mV swing.
