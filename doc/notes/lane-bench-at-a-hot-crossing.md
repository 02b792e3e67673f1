# Lane bench: two stops at ff, 95 °C before the lane itself was judged

## What failed

The lane bench run at ff, 95 °C, 1.71 V with low R and C (`signoff sim signoff/ancor.toml
lane_hot --corner ff`) stopped twice for reasons of its own.

1. On the first run it stopped in the logic flop's clock-to-Q deck: "the logic flop's
   clock-to-Q of 2.02e-10 s leaves no room for a delay of 2e-10 s".
2. On a copy of the tree with the level detector's sink mirror at L 0.3 µm, W 2 µm, the run at
   1.89 V (`--at temp=95 --at vdd=1.89`) stopped in its analysis with "crossings share no
   phase (resultant 0.48)", and the run at 1.71 V stopped the same way in the model's eye.

## Cause

1. Each corner runs at one end of the logic's output delay range that the flow bounds, 0.2 to
   2.2 ns, and ff takes the fast end. At 95 °C and 1.71 V the kit flop alone takes 0.202 ns
   from lclk in the clock-to-Q deck, so no delay line is left.
2. The eye at the LA input took its phase from la_p − la_n's crossings of zero. The DAC trims
   the offset behind the LA input, so la_p − la_n itself is not centred: reading that run's
   waveform (lane.txt of the 1.89 V run) at fixed phases gives an eye middle of +24.1 mV on a
   68 mV eye, and rising and falling crossings of zero then fall at different times. The
   captured words of the same run hold all 96 payload bits without error.

## Fix

1. The bench takes `--logic-end CORNER`; lane_hot runs with the typical end (1.2 ns).
2. The lane's and the model's eye at the LA input take their phase from crossings of the
   signal's own middle, halfway between its 10th and 90th percentiles over the burst
   (`lane.sampling_phase_about_middle`). The unit tests check it on a signal whose middle lies
   beyond one of its levels, where the crossings of zero give no phase, and on a burst with
   three "1"s in four.
