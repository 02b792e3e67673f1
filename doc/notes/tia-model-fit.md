# tia: fitting the real-number model

The TIA model takes its parameters from the runs in `ancor/char_tia.py` at the corner. Two parts of it did not follow the transistors on the first try. Both were found by driving the model with the photocurrent of the characterisation's switching run and comparing its ta with the transistors' ta from `signoff sim build/dev_tia.toml char_tia_dev --corner tt` (a development configuration with the characterisation as a command bench).

## Poles and delay

### What failed

The first fit put two real poles through the complex response of ta/i on a log scale, magnitude and phase weighted alike. At tt it returned a double pole at 1.56 GHz at high gain, which gives a bandwidth of 1.0 GHz. The transistors' response is flat to 1.74 GHz. On the 40 µApp 1010 at high gain the model's ta differed from the transistors' by 8.3 mV rms on a 121 mV swing.

### Cause

Three stages lag more than two real poles of the same bandwidth. At 1 GHz the response is 0.92 of its DC value with 71° of lag, and at 2 GHz it is 0.60 with 140°. A fit that must also match the phase trades bandwidth for lag.

### Fix

The poles are fitted to the magnitude alone, down to 0.3 of the DC value, and the phase left over is fitted as a pure delay (`tia_delay_high`, `tia_delay_low`). Both gains come out as a double pole, because the best real pair for a flat or slightly peaked response is a coincident one.

| Fit at tt, high gain | Poles (GHz) | Delay (ps) | ta error on 40 µApp 1010 (mV rms) |
|---|---|---|---|
| complex response, no delay | 1.56, 1.56 | 0 | 8.3 |
| magnitude, no delay | 2.34, 2.34 | 0 | 16.2 |
| magnitude, then delay | 2.34, 2.34 | 78 | 2.9 |

The fitted delay is also the shift at which the error is least, to within one 16 ps model step.

At low gain the fit is made at the dark operating point as well. On the loud 1.6 mApp burst the transistors' edges lead the model's by about 50 ps and their "1" level lies about 50 mV lower (0.30 V against 0.35 V), so the model's ta differs by 124 mV rms on a 0.77 V swing there. The quiet burst, where the eye is compared, runs at high gain.

## Overload at high gain

### What failed

With ta clipped at its floor, the model's settling after the switch to low gain was 0.33 ns against 1.25 ns on transistors at tt, more than a UI apart.

### Cause

At high gain the loop can sink only (dark − floor) / Zt, about 0.25 mA at tt. Beyond that the rest of the photocurrent charges the input node, which rose from 0.78 V to 2.0 V over the first 5 UI of the 1.6 mApp burst. On transistors ta stays near its 0.12 V floor through the "0" bits, because that charge drains through the 3 kΩ feedback resistor far more slowly than a bit lasts. The clipped model came back to the dark level in every "0" bit, so its first bits after the switch were already right.

### Fix

The model keeps the input's excess voltage as a state. It moves towards Zt times the current beyond the loop's limit with the time constant Zt × `tia_input_cap`, never below zero and never above `tia_input_headroom`, and ta stays at its floor while it is above zero. The characterisation takes the input capacitance from the first loud "1" of the switching run (1.44 pF at tt, photodiode and pad included) and the headroom from the high-gain DC sweep, where the pad's diode clamps the input 1.88 V above its dark level.

| Settling after a switch at tt (UI) | to low gain | to high gain |
|---|---|---|
| transistors | 1.57 | 1.67 |
| model, output clipped | 0.41 | 1.41 |
| model with the input state | 1.41 | 1.41 |

The figures are taken the same way on both, by the gain-step settling measurement on the characterisation's switching pattern, so they move in steps of one bit. `tests/test_model_tia.py` holds the model to within a UI of the characterised times.

## At the three corners

The same comparison was made with each corner's own parameters, from `signoff sim build/dev_tia.toml char_tia_dev --corner tt` (and ss, ff).

| Corner | ta error on 40 µApp 1010, high gain (mV rms / swing) | Settling to low, transistors / model (UI) | Settling to high, transistors / model (UI) |
|---|---|---|---|
| tt | 2.7 / 121 | 1.57 / 1.41 | 1.67 / 1.41 |
| ss | 4.0 / 141 | 1.76 / 2.41 | 0.72 / 1.41 |
| ff | 2.3 / 100 | 1.43 / 1.41 | 0.90 / 0.41 |

The model leaves out the spike on ta when the gain returns to high. On transistors at tt, ta rises about 0.38 V above its dark level for less than a UI. In the lane that switch falls in the guard, with no light.
