# lim_amp model: two real poles lag too little

The real-number model of the limiting amplifier was planned as a tanh followed by two poles. Fitted to the ac response of lo over la, with the level detector driving the amplifier in the dark and both slicers as its load, no pair of real poles matched both magnitude and phase. The three CML stages and their cross-coupled capacitors keep the magnitude flat up to 2.54 GHz at tt, while the phase at 100 MHz already gives 109 ps of group delay. Two real poles with that group delay reach at most 1.9 GHz, with equal poles. A free second-order fit below 1.5 GHz gives a complex pair (1.78 ± 1.49j GHz at tt), which the model's form can't hold.

## Fix

The two poles keep the measured −3 dB frequency and follow the magnitude up to twice that frequency. A pure delay, `la_delay`, takes the phase that is left below the −3 dB frequency. The model applies it as a delay line on the fixed step with linear interpolation. At every corner the best pair came out as two equal poles.

| Corner | −3 dB | Poles | Delay | Worst magnitude error to −3 dB | Worst phase error to −3 dB |
|---|---|---|---|---|---|
| tt | 2.54 GHz | 3.95 GHz, twice | 32.6 ps | 2.3 % | 2.3° |
| ss | 2.29 GHz | 3.55 GHz, twice | 46.0 ps | 4.2 % | 4.1° |
| ff | 2.94 GHz | 4.57 GHz, twice | 22.5 ps | 1.4 % | 1.3° |

## Check in limiting

lim_amp_swing.sp drives the transistor amplifier with 40 bits of PRBS7 at ±60 mV (case 3, input common mode 1.2 V). The same pattern was fed to the model with the tt parameters in a Verilator bench that is not kept. The figures are those of the deck's own definitions.

| Figure | Transistors | Model |
|---|---|---|
| la to lo delay | 99.2 ps | 102.1 ps |
| Output swing | 1.901 Vppd | 1.892 Vppd |
| Inner eye at lo | 944 mV | 946 mV |

## Runs

The parameters come from `python3 -m ancor.char_lim_amp`, run as a command bench with every leaf cell through `signoff sim` at tt, ss and ff. The transistor figures come from `signoff sim benches/crossings.toml lim_amp_swing --corner tt`.
