# gainstep: operating point of the front end with slicers and code buffers

## What failed

The first gainstep deck placed the two slicers on the amplifier's output, clocked from the clock buffer, and drove the offset code through kit buffers as the lane does. At ss and ff the transient's operating point went through "Dynamic gmin stepping failed" before true gmin stepping converged, and `ancor.ngspice.run` refused the run. At ff the solution it found had the evaluating slicer balanced at its metastable point (set_b and reset_b both at 0.78 V) and the other slicer's SR latch with q and qb both at 0.82 V.

## Cause

Both slicers hold bistable latches, and in the dark the amplifier's outputs are equal to within a microvolt, so the operating point has no unique solution. At ff, either slicer alone converged. With the slicers off, ss still failed while the code came through kit buffers, and converged once the code sat on plain DC sources, or with burst_rst on a plain source instead. The failure is therefore a matter of Newton's path rather than of one block. A `.nodeset` or `.ic` on the latch nodes, a one-LSB offset code and `gminsteps = 10` did not help.

## Fix

The gainstep deck leaves the slicers off (nothing it measures lies behind the amplifier's output, which keeps its wire loads) and sets the offset code with plain DC sources. burst_rst still comes through a kit buffer and ck_e through the clock buffer. That passed at ss and ff, but tt then failed the dynamic step instead. The bench therefore first solves the dark operating point alone, with the default options and then with `.options gminsteps=0` (source stepping only), and runs every transient of the corner with the first that converges without a failed step. At tt the default failed and source stepping converged. It is printed as the bench's first line.

A start from 0 V with a 5 ns supply ramp was tried as well and dropped: 10 ns after the ramp the followers' bias had not come up (la_p sat 60 mV above ta instead of about 550 mV).

The ac and noise decks keep the slicers as the amplifier's load, with static clocks, and reach their operating points without stepping failures. The lane has the same latches and the same code buffers, so its operating point can fail in the same way at a crossing.

## Runs

`signoff sim signoff/ancor.toml gainstep --corner ss,ff,tt -j 1 --out build/signoff/gainstep_all` failed at ff at commit 970b138, at ss at commit 27a3ce4 and at tt at commit 7e2aff3 (code on DC sources). The figures in the results come from commit 73b96d8.
