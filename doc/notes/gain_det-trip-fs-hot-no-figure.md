# gain_det_trip: no figure at fs, 95 °C, 1.71 V

## What failed

In the crossings run of commit edd8cfb, `signoff sim benches/crossings.toml gain_det_trip
--corner fs_95_1v71_hi` printed no figure and the table lists the run as failed. Its ngspice
log ends with the stop condition of the latch-delay run being met, then `meas tran t_cross when
diff=0.428774 rise=1 failed!` and the deck's own message, no trip on the burst of 200.6 µA.

## What the runs show

The latch delay is timed from the moment td_f − hold first reaches the trip level that the slow
ramp measured to g_low's rise, and each burst run stops once g_low is above 0.75 vdd. In the
failing run the ramp read the trip as 0.4288 V, and on the burst at 1.5 times the trip current
g_low rose and stopped the run before td_f − hold reached that level.

We ran the same deck twice more by hand on the header that signoff wrote for this corner:

| Deck | Ramp's trip | Latch delay, 1.6 mApp | Latch delay, 1.5 × trip |
|---|---|---|---|
| as in the crossings run | 0.4288 V | 1.06 UI (from its log) | no crossing before the stop |
| with `.option itl4=50` | 0.4219 V | 1.06 UI | 0.19 UI |
| with every stop on g_low removed | 0.4219 V | 1.06 UI | 0.19 UI |

The second deck has no early stop, so it is the simpler check, and it agrees with the first
repeat. The ramp's trip reading therefore depends on the time steps near g_low's rise, by
7 mV here, and at the higher reading the 1.5 × trip burst's crossing falls after the latch. The
message "Too many iterations without convergence" that the failing log shows follows every
`stop when` in all three runs, including the stops on time, so it marks the stop and not a
failed solution.

## Status

Not mended in the bench. Both repeats put the loud burst's latch delay at 1.06 UI, over the 1 UI
budget, like the other corners listed as pending. A fix would read the trip on a finer ramp
step near g_low's rise, or time the delay from the crossing whenever it falls, and would have
to be rerun at every crossing.

## The same at ff, 95 °C, 1.71 V, low R and C

With the level detector's sink mirror on standard devices (commit 709199f), the locked rows
gain_trip_hot and gain_hysteresis_hot, the same deck at ff, 95 °C, 1.71 V with low R and C,
gave no value in the clean-clone CI run: the 1.5 × trip burst set g_low while td_f − hold was
still below the 0.424 V read on the ramp, the crossing measure found nothing, and signoff then
refused every figure of the deck. Since commit 84b6910 the deck prints the trip and hysteresis
before the latch runs, measures the crossing only where td_f − hold reaches the trip, and
otherwise says that there is no latch delay and prints none, so that only the latch delay's
rows go unmeasured. There the rows read a trip of 0.424 V and 9.08 mV of hysteresis
(`signoff sim signoff/ancor.toml gain_trip_hot --corner ff`). The latch delay itself is still
not mended in the bench.
