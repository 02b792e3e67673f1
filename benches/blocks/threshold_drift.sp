* level_det threshold drift over a 13.1 us burst: a 1010 preamble, then a steady "1"

.param ui=800p trelease=2.2n tstart=3n
.param quiet=40u

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 nbias_ld nbias_gd nbias_la nbias_dac bias

* The burst holds "1" after its preamble because that is the worst case for drift. Coded
* data has a "1" every few UI, which recaptures the hold, so between "1"s it moves only by the
* bleed, as the droop row bounds. Under a steady "1" the hold loop alone sets the hold for the
* whole 13.1 us, from the bottom the preamble left, overshoot included, to the loop's resting
* point, or further down if the sink keeps discharging. Sparse "1"s lie between the two.

* photodiode through bond wire and pad: the 32-bit 1010 preamble from tstart, then "1" to the end
Ipre 0 pd PULSE(0 {quiet} {tstart} 200p 200p 600p 1.6n 16)
Ione 0 pd PWL(0 0 {tstart + 32*ui} 0 {tstart + 32*ui + 200p} {quiet})
Cpd pd 0 0.8p
Lbw pd pad 1n
Xpad pad in vdd 0 rx_pad
Xtia in ta td g_low g_low_b vdd 0 tia

* gain latch outputs, high gain for the quiet burst
Vg g_src 0 0
Vgb g_b_src 0 {vdd}
Rg g_src g_low 200
Rgb g_b_src g_low_b 200
Cgl g_low 0 15f
Cglb g_low_b 0 15f

* hold_rst from the gain detector's a21o: released in the dark, 1 UI ahead of the burst
Vhr hr_src 0 PWL(0 {vdd} {trelease - 25p} {vdd} {trelease + 25p} 0)
Rhr hr_src hold_rst 200
Chr hold_rst 0 10f

X1 ta td hold_rst la_p la_n hold td_f vdd 0 nbias_ld level_det

* the limiting amplifier and the gain detector's comparator gates load the outputs
Xlim la_p la_n dac_p dac_n lo_p lo_n vdd 0 nbias_la lim_amp
* offset DAC outputs left open
Rdp dac_p 0 1g
Rdn dac_n 0 1g
Chold hold 0 5f
Ctdf td_f 0 5f

* est. wire loads of the afe between blocks
Cw_ta ta 0 10f
Cw_td td 0 10f
Cw_lap la_p 0 8f
Cw_lan la_n 0 8f

.control
set num_threads=1
let ui = 800p
let t0 = 3n
op
let supply = v(vdd)
let half_supply = supply/2
set vhalf = "$&half_supply"

* The hold moves over microseconds once the preamble is over, so the step may grow to 1 ns
* there. On the preamble the breakpoints at its edges and the truncation error keep the steps
* short: a 10 ps limit moved la_n at 32 UI by 0.04 mV at tt.
tran 5p 13.105u 0 1n

* quiet swing at la_p over the preamble's last bits, at the eye centre as level_det_tran reads it
let tail_start = t0 + 25.5*ui
let tail_end = t0 + 32*ui
meas tran lap_top max v(la_p) from=$&tail_start to=$&tail_end
meas tran lap_bottom min v(la_p) from=$&tail_start to=$&tail_end
let lap_middle = (lap_top + lap_bottom)/2
let t_fall = -1
meas tran t_fall when v(la_p)=lap_middle fall=1 td=$&tail_start
let t_zero_b = t_fall + 3.5*ui
if (t_fall lt tail_start) or (t_zero_b gt tail_end)
  echo "threshold_drift: no two preamble bits at the eye centre before the steady one"
  quit 1
end
let t_one_a = t_fall + 0.5*ui
let t_zero_a = t_fall + 1.5*ui
let t_one_b = t_fall + 2.5*ui
meas tran one_a find v(la_p) at=$&t_one_a
meas tran zero_a find v(la_p) at=$&t_zero_a
meas tran one_b find v(la_p) at=$&t_one_b
meas tran zero_b find v(la_p) at=$&t_zero_b
let swing = (zero_a + zero_b)/2 - (one_a + one_b)/2
if swing lt 10m
  echo "threshold_drift: the preamble's swing at la_p is below 10 mV"
  quit 1
end

* threshold from 32 UI after the release to 13.1 us, its ends and its extremes between
let t_release = -1
meas tran t_release when v(hold_rst)=$vhalf fall=1
let t_early = t_release + 32*ui
let t_late = t_release + 13.1u
if (t_release lt 0) or (t_early lt tail_start) or (t_late gt 13.105u)
  echo "threshold_drift: the release is not where the deck puts it"
  quit 1
end
let lan_early = -1
let lan_late = -1
let lan_high = -1
let lan_low = -1
* 32 UI after the release falls in the preamble's last bit, so the threshold there is
* averaged over the last whole 1010 period, and the extremes are taken from the next bit on
let t_period = t_early - 2*ui
let t_after = t_early + ui
meas tran lan_early avg v(la_n) from=$&t_period to=$&t_early
meas tran lan_late find v(la_n) at=$&t_late
meas tran lan_high max v(la_n) from=$&t_after to=$&t_late
meas tran lan_low min v(la_n) from=$&t_after to=$&t_late
meas tran hold_early avg v(hold) from=$&t_period to=$&t_early
meas tran hold_late find v(hold) at=$&t_late
meas tran lap_late find v(la_p) at=$&t_late
if (lan_early lt 0) or (lan_late lt 0) or (lan_high lt 0) or (lan_low lt 0)
  echo "threshold_drift: la_n was not read over the burst"
  quit 1
end
let drift = abs(lan_late - lan_early)
if lan_high - lan_early gt drift
  let drift = lan_high - lan_early
end
if lan_early - lan_low gt drift
  let drift = lan_early - lan_low
end

let swing_mv = 1000*swing
let threshold_drift_pct = 100*drift/swing
let threshold_drift_mv = 1000*drift
let threshold_drift_end_mv = 1000*(lan_late - lan_early)
let hold_drift_mv = 1000*(hold_late - hold_early)
let la_p_drift_mv = 1000*(lap_late - (one_a + one_b)/2)
echo "swing_mv = $&swing_mv"
echo "la_n_32ui = $&lan_early"
echo "la_n_13us = $&lan_late"
echo "threshold_drift_end_mv = $&threshold_drift_end_mv"
echo "threshold_drift_mv = $&threshold_drift_mv"
echo "threshold_drift_pct = $&threshold_drift_pct"
echo "hold_drift_mv = $&hold_drift_mv"
echo "la_p_drift_mv = $&la_p_drift_mv"
.endc
.end
