# Offset bench: slow operating points of the front end

## What failed

The first offset bench measured the dark offsets with DC sweeps of a bench current at the pad. On mismatch sample 1 at tt (`signoff sim signoff/ancor.toml offset --corner tt --samples 2`), one sample ran for more than four CPU-minutes, and the run was then refused by `ancor.ngspice.run` with "failed gmin stepping". The log showed 43 dynamic gmin steppings and 11 true gmin steppings, almost one for every point of the sweeps, and every one of them completed.

## Cause

No operating point of the whole front end converges by plain Newton iteration. Each `op` goes to dynamic gmin stepping (about 600 iterations, 2 s), and with some mismatch samples dynamic gmin fails and true gmin stepping finishes the job, which takes several times longer. A DC sweep restarts that way at most of its points. The runner counted any "gmin stepping failed" line as a failure, although ngspice had gone on to the next method and converged.

## Fix

The six search points stay DC operating points, with `.option noopiter` so that ngspice goes straight to gmin stepping (about 30 % fewer iterations). The dark and untrimmed offsets and the held bottom are measured in one transient after the search, which converges at every step. The runner now fails a run only when the last stepping method of an operating point failed, so a true gmin or source stepping that completes is accepted, and an unrecovered failure or a transient operating point still fails.
