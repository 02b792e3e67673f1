# Amplifier model stopped on the loud burst's first bits

The limiting amplifier model asserted that its input stays within ±0.6 V, twice the ±0.3 V that
its characterisation drove. On a 1.6 mApp burst at high gain, before the gain switch, ta sits at
its floor while the threshold is still at the dark level, and la reaches about −0.6 V at tt and
−0.7 V at ff, so the model and logic benches stopped on the first loud burst.

The swing is real, so the check moved to the characterisation. The transfer run now also drives
la_p 0.8 V below la_n and fails unless the output stays within 10 % of its limited swing there,
and the model takes that overdrive (`la_input_checked`) as its input range.
