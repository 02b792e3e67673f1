# gain_det_trip: no figure at fs, 95 °C, 1.71 V

## What failed

In the crossings run of commit edd8cfb, `signoff sim benches/crossings.toml gain_det_trip
--corner fs_95_1v71_hi` printed no figure and the table lists the run as failed. Its ngspice
log ends with the stop condition of the latch-delay run being met, then `meas tran t_cross when
diff=0.428774 rise=1 failed!` and the deck's own message, no trip on the burst of 200.6 µA.

## What the log shows

The latch delay is timed from the moment td_f − hold first reaches the trip level that the slow
ramp measured (0.429 V at this corner) to g_low's rise. Each burst run stops once g_low is
above 0.75 vdd, which the shorter runs of the CI-cost work introduced. On the burst at 1.5 times
the trip current the stop came first, so the crossing that the delay starts from is not inside
the run. ngspice also printed "Too many iterations without convergence" in that run. The same
deck with `.option itl4=50` added ran to the end and printed 1.06 UI for the loud burst and
0.19 UI for the one at 1.5 times the trip, with the same message, so the two runs do not agree
on where the crossing falls.

## Status

Not mended. The cause is read off this one run and was not checked against a second, simpler
deck. A fix would stop each run a fixed time after g_low rises, so that a crossing just after
the latch still falls inside it, and would have to be rerun at every crossing. The gain latch
delay itself is pending for the corners where it is over 1 UI.
