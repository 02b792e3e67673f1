# level_det: bottom-hold overshoot and offset

## What failed

The first bottom-hold loop compared hold with la_p on an NMOS pair. Its two sides met on the node that drives the hold capacitor's sink (pull), one side through a single PMOS mirror and the other through a PMOS and an NMOS mirror. On a 120 mV preamble in level_det_tran at tt, the held bottom went 68 mV below the "1" level on the first bit and stayed there. Right after the release, before any data, the hold also drifted 36 mV down.

## Cause

There were two faults. With the pair fully switched, pull was charged to 0.87 V, far above what the sink needed. It then took about 300 ps to discharge through the slow double mirror while the sink kept pulling the capacitor down. A bottom-hold cannot recover from that overshoot. Separately, the mirrors at L = 0.15 um ran at very different drain voltages at balance, so a balanced pair still sent a few microamps into the sink (a DC operating point showed 31 uA against 25 uA in one mirror). The loop therefore settled tens of millivolts low.

## Fix

The loop now compares ta with the held node directly on a PMOS lvt pair. It runs at the ta level, where the hold follower is a matched twin of the la_p follower. The pair has a single wide NMOS lvt mirror at L = 0.25 um, which is also the fast turn-off path. The mirror output is 10 % wider than its diode, so a balanced pair sinks nothing. The sink is 3 x the pull diode. At tt this brought the threshold error to -2.3 % (quiet) and +1.4 % (loud) of the la_p swing.

## Still open

The loop has about 0.5 ns of dead time before pull reaches the sink's threshold. At mid swings it stalls about 20 mV above the bottom (gain_det_window.sp, tt). The PMOS pair's tail also follows ta and kicks the held node through the gate capacitance of M14, by a few millivolts per bit. The threshold error at ss (+7 %) and ff (-6 %) on the quiet preamble is outside the 2 % budget.

The 3:1 pull-down described here was later replaced by a closed-loop hold; see the note on the level detector's corner-dependent hold error.
