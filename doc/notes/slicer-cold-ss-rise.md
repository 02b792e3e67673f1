# Slicer too slow on a rising q at ss, −40 °C, 1.71 V

## What failed

With the kit's standard cells carrying junction areas and the limiting amplifier driving the slicers at its own output common mode (1.35 V), slicer_resolve.sp read 358 ps from the ck_e rising edge to a rising q at ss_m40_1v71_hi, against 350 ps. A falling q took 291 ps. The slicer saw 10.2 mV at the sampling edge.

`signoff sim benches/crossings.toml slicer_resolve --corner ss_m40_1v71_hi`

The earlier form of the bench fed the slicer from ideal 50 Ω sources at 1.1, 1.3 and 1.5 V. It gave 333 ps at ss and 394 ps at ss_m40_1v71_hi, the latter at 1.5 V, a common mode that the amplifier never reaches on a 1.71 V supply.

## Cause

Probing one rising decision at that corner gave these times after ck_e, each at vdd/2.

| Node | Time |
|---|---|
| set (first inverter after the latch) rises | 213 ps |
| set_l falls | 266 ps |
| qb falls (M13) | 287 ps |
| q rises | 358 ps |

A falling q is pulled down by M12 one gate after the latch. A rising q has to wait for set_l, or for qb, and then for the pull-up of a nand2_2, whose PMOS are hvt devices and weak when cold and at low supply. That last stage alone took 70 to 90 ps.

## Fix

A PMOS of W 4 u on q is driven by set_l, and its twin on qb by reset_l. Both are off while the slicer precharges, because set_l and reset_l are then high, and only the winning side's device turns on during a decision. q now rises with set_l. At ss_m40_1v71_hi the rising q takes 332 ps with W 4 u and 336 ps with W 2 u (same probe).

With the pull-ups in place, slicer_resolve.sp gives the following (`signoff sim benches/crossings.toml slicer_resolve --corner NAME`). The common mode is the limiting amplifier's own output at that corner, and the input is the least differential voltage at a sampling edge.

| Corner | Common mode | Input | Rising q | Falling q |
|---|---|---|---|---|
| tt | 1.34 V | 10.0 mV | 233 ps | 211 ps |
| ss | 1.21 V | 10.1 mV | 306 ps | 277 ps |
| ff | 1.48 V | 9.7 mV | 176 ps | 160 ps |
| ss_m40_1v89_hi | 1.51 V | 10.1 mV | 253 ps | 224 ps |
| ss_m40_1v71_hi | 1.35 V | 10.2 mV | 332 ps | 293 ps |
| ff_95_1v71_hi | 1.21 V | 10.0 mV | 226 ps | 211 ps |
| ff_95_1v71_lo | 1.17 V | 10.0 mV | 227 ps | 211 ps |
| sf_95_1v71_hi | 1.21 V | 9.9 mV | 256 ps | 234 ps |
| fs_m40_1v89_lo | 1.48 V | 10.0 mV | 216 ps | 195 ps |
| fs_95_1v71_hi | 1.22 V | 10.2 mV | 254 ps | 235 ps |
| tt_27_1v8_hi | 1.36 V | 10.0 mV | 234 ps | 212 ps |
| tt_27_1v8_lo | 1.31 V | 10.0 mV | 233 ps | 211 ps |

The case is kept as the row slicer_resolve_cold of the project's configuration, at ss with −40 °C and 1.71 V.

The two slicers draw 0.195 mA at ss_m40_1v71_hi against 0.185 mA before. demux_latency.sp at that corner reads the same word timing before and after (even enable setup 353 ps, odd enable hold 354 ps, DE setup 1017 ps, DE hold 553 ps) and 0 bit errors of 80 both times. It does not measure the data setup at the shift register, which only gains, because q settles earlier while the register still samples on the falling edge of the delayed ck.
