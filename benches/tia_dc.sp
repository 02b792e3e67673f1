ANCOR tia DC transfer at low gain, swing at the trip level and the switch's share

.include build/subckt/rx_pad.spice
.include build/subckt/tia.spice

Vdd vdd 0 {vdd}
Vg g_low 0 0
Vgb g_low_b 0 {vdd}

Ipd 0 pd dc 0
Cpd pd 0 0.8p
Lbw pd pad 1n
Xpad pad in vdd 0 rx_pad
Xtia in ta td g_low g_low_b vdd 0 tia
Cta ta 0 50f
Ctd td 0 50f

.control
set num_threads=1
op
let supply = v(vdd)
set vsup = "$&supply"

* main and dummy in the dark, pad diodes included
let supply_dark_ma = -i(Vdd)*1e3
echo "supply_dark_ma = $&supply_dark_ma"

* high gain: the current that takes ta 0.34 V below its dark level, the trip at its low tolerance
dc Ipd 0 400u 1u
let drop = v(ta)[0] - v(ta)
meas dc itrip when drop=0.34 rise=1
let itrip_ua = 1e6*itrip
echo "itrip_min_ua = $&itrip_ua"
set high_plot = $curplot

* low gain, 0 to 2 mA
alter Vg dc = $vsup
alter Vgb dc = 0
dc Ipd 0 2m 5u
let drop = v(ta)[0] - v(ta)
let itrip = {$high_plot}.itrip
meas dc swing_trip find drop at=itrip
meas dc swing_1m6 find drop at=1.6m
meas dc ta_1m6 find v(ta) at=1.6m
let swing_trip_mv = 1000*swing_trip
let swing_1m6_mv = 1000*swing_1m6
let ta_dark = v(ta)[0]
echo "ta_dark_low_v = $&ta_dark"
echo "swing_trip_low_mv = $&swing_trip_mv"
echo "swing_1m6_low_mv = $&swing_1m6_mv"
echo "ta_1m6_low_v = $&ta_1m6"

* steps where ta does not fall
let npts = length(v(ta))
let rises = 0
let k = 1
while k < npts
  if v(ta)[k] >= v(ta)[k-1]
    let rises = rises + 1
  end
  let k = k + 1
end
echo "nonmonotonic_steps_low = $&rises"

* the feedback switch's share of its branch under a 1.6 mA "1", from node voltages, which
* the extracted TIA keeps (its devices are renumbered by the extraction)
alter Ipd dc = 1.6m
op
let switch_share_pct = 100*(v(in) - v(xtia.fs))/(v(in) - v(ta))
echo "switch_share_low_1m6_pct = $&switch_share_pct"
.endc
.end
