# gain_det: trip level moved with the dark level

## What failed

The first gain detector compared td_f − hold with a 0.40 V reference taken from a vdd divider, on two degenerated NMOS pairs whose output currents were summed. Its trip deck pinned td_f at 1.44 V at every corner. With each corner's own td_f, which runs from about 1.20 V (ff, 95 °C, 1.71 V) to 1.63 V (ss, −40 °C, 1.89 V), the trip was 0.333 V at ff/95/1.71 and 0.455 V at ss/−40/1.71, against 0.40 V ± 15 %. The hysteresis was 3.7 mV at ff against about 10 mV.

## Cause

The two degenerated pairs cancel their Vgs terms only when both run at the same common mode. The reference pair sat at levels taken from vdd, the signal pair at td_f and hold, so every shift of the dark level became a shift of the trip. Body effect and the different drain voltages of the four tails added to it.

## Fix

The reference is now hung from td_f. A ladder RT of ten res_high_po units carries a current set by forcing 2/9 of vdd across RB, another ten units of the same resistor, with a small OTA and a source follower. The drop td_f − vref is therefore vset × RT / RB, about 0.40 V at 1.8 V. It follows vdd (±5 %) but neither the resistor corner nor the temperature. hold is compared with vref on a plain NMOS lvt pair. At the trip both inputs sit at the same level, so the pair's offset is its mismatch alone and the trip no longer depends on td_f. A 200 fF MIM across RT keeps vref on td_f during fast edges. Hysteresis comes from four more units in parallel (RH) that are added to RB once tripped, which lowers the drop by 2.5 %. The switch sits at the grounded end of RB, where an NMOS has full gate drive and its charge does not reach the high-impedance ladder. A first version that shorted part of RT with a transmission gate at the vref level chattered at td_f = 1.7 V, because the gate charge kicked vref by more than the hysteresis.

The trip bench now takes td_f and hold from the photodiode, bond wire, pad, TIA and level detector at each corner (gain_det_trip in the crossings configuration). The td_f sweep from a source (gain_det_tdf_sweep) shows the trip against the dark level from 1.1 to 1.7 V.

## Result

With td_f and hold from the front end, the trip (td_f − hold as g_low leaves the rail) lies between 0.376 V and 0.416 V at tt, ss, ff and the nine crossings, and the hysteresis between 9.4 and 12.9 mV (gain_det_trip in the crossings configuration). The trip follows the supply, 0.394 V at 1.8 V, 0.376 to 0.378 V at 1.71 V and 0.412 to 0.416 V at 1.89 V, and no longer the dark level, which runs from 1.18 V (ff/95/1.71/high R) to 1.59 V (ss/−40/1.89). With td_f from a source, the trip moves by less than 10 mV from td_f = 1.1 V to 1.7 V at tt, ss and ff (gain_det_tdf_sweep).
