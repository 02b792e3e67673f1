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
