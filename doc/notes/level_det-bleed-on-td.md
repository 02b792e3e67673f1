# level_det: the first bleed drawn onto td

## What failed

The first drawing of the bleed (MB1 to MB7) put the joint between the two stacked nbias devices
MB1 and MB1B at y = 220, where the td wire runs across the sheet. xschem joined the pin to that
wire, so the netlist (`make netlist`, build/netlist/level_det.spice) read
`XMB1 bleed_bias nbias td vss` and `XMB1B td nbias vss vss`. MB1 then carried no current, the
bleed was off, and MB1B loaded td. On that sheet the offset bench's search ended at os_code 63
without a change of sign, because the released hold had nothing to rest on.

## Cause

A pin or wire end that lands on a wire's interior joins that net in xschem. The bleed's column
crosses the ta (y = 250) and td (y = 220) wires on its way from vdd to held.

## Fix

The stack was redrawn with no pin or wire end on y = 220 or 250 (MB1 at y = 320, MB1B at 400,
the mirror stack at 70, 150, 310, 390 and 470), and the netlist was compared line by line with
the previous sheet's: the only differences are the eight bleed devices and R1 and R2.
