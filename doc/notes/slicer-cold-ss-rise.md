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

The results over every corner and crossing are in the crossings table of the report that goes with this change. The data timing into the demultiplexers only gains from this. The shift register samples q at the falling edge of the delayed ck, about 975 ps after ck_e rises at ss, and q now settles earlier.
