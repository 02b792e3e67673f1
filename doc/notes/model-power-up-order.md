# Model: power-up order of the blocks

## What failed

The first model run with the TIA, level detector and gain detector models stopped at its first step (8 ps) on the gain detector's assertion that hold and td_f lie between 0 and 1.9 V. Every block model sets its outputs with its first step, so until then they read 0 V, and a block that checks its inputs on that first step sees zeros from the block ahead. The level detector's check of ta would fail in the same way.

## Fix

The model top clocks the TIA from the first step, the level detector from the second, and the gain detector, limiting amplifier and slicers from the third. Each block then sees its inputs' start-up values on its first step. After the third step every block runs on the same tick. The order adds 32 ps at power-up, long before the divider is released.
