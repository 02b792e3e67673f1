* level_det threshold error, attack, droop and supply on a 1010 preamble through the TIA

.param ui=800p tstart=3n
.param quiet=40u

* supply, bias, level_det on its own supply branch
Vdd vdd 0 {vdd}
Vld vdd vdd_ld 0
Xbias vdd 0 nbias_ld nbias_gd nbias_la nbias_dac bias

* photodiode through bond wire and pad: 32 UI of 1010 from tstart, then dark
Ipd 0 pd PULSE(0 {quiet} {tstart} 200p 200p 600p 1.6n 16)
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

* hold_rst from the gain detector's a21o: released mid "0" bit, 1 UI into the quiet burst
Vhr hr_src 0 PWL(0 {vdd} {tstart + 1.5*ui} {vdd} {tstart + 1.5*ui + 50p} 0)
Rhr hr_src hold_rst 200
Chr hold_rst 0 10f

X1 ta td hold_rst la_p la_n hold td_f vdd_ld 0 nbias_ld level_det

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
let supply = 0
op
let supply = v(vdd)
set vsup = "$&supply"
let half_supply = supply/2
set vhalf = "$&half_supply"

* dark levels ahead of the burst, hold tracking ta
let td_f_dark = v(td_f)
let hold_dark = v(hold)
let la_p_dark = v(la_p)
print td_f_dark hold_dark la_p_dark

foreach burst 0 1
  set label = quiet
  if $burst = 1
    set label = loud
    * low gain, hold_rst released mid "0" 23 UI into the burst as after a gain switch
    alter @Ipd[pulse] = [ 0 1.6m 3n 200p 200p 600p 1.6n 16 ]
    alter @Vg[dc] = $vsup
    alter @Vgb[dc] = 0
    alter @Vhr[pwl] = [ 0 $vsup 21.8n $vsup 21.85n 0 ]
    tran 5p 36n 0 10p
  else
    tran 5p 82n 0 10p
  end

  * eye centre of the last preamble bits, half a UI after la_p falls through its middle
  let tail_start = t0 + 26*ui
  let tail_end = t0 + 32*ui
  meas tran lap_top max v(la_p) from=$&tail_start to=$&tail_end
  meas tran lap_bottom min v(la_p) from=$&tail_start to=$&tail_end
  let lap_middle = (lap_top + lap_bottom)/2
  meas tran t_fall when v(la_p)=lap_middle fall=1 td=$&tail_start
  let t_one_a = t_fall + 0.5*ui
  let t_zero_a = t_fall + 1.5*ui
  let t_one_b = t_fall + 2.5*ui
  let t_zero_b = t_fall + 3.5*ui
  meas tran one_a find v(la_p) at=$&t_one_a
  meas tran zero_a find v(la_p) at=$&t_zero_a
  meas tran one_b find v(la_p) at=$&t_one_b
  meas tran zero_b find v(la_p) at=$&t_zero_b
  let one = (one_a + one_b)/2
  let zero = (zero_a + zero_b)/2
  let swing = zero - one
  let middle = (one + zero)/2

  * threshold and hold over the same four bits
  let t_end = t_fall + 4*ui
  meas tran lan_avg avg v(la_n) from=$&t_fall to=$&t_end
  meas tran hold_end avg v(hold) from=$&t_fall to=$&t_end
  meas tran tdf_end avg v(td_f) from=$&t_fall to=$&t_end
  let error_pct = (lan_avg - middle)/swing*100
  let error_mv = (lan_avg - middle)*1000
  let hold_error_mv = (hold_end - one)*1000
  let overshoot_mv = (one - lap_bottom)*1000
  let dark_error_mv = (tdf_end - zero)*1000
  let swing_mv = swing*1000

  * attack from the release until the hold stays within 5 % of the swing of la_p's settled "1"
  * A hold that is still outside that band at the end of the preamble, its static error
  * included, prints the whole time from the release to the end of the preamble instead.
  let t_release = -1
  meas tran t_release when v(hold_rst)=$vhalf fall=1
  if (t_release lt t0) or (t_release gt tail_end)
    echo "level_det_tran: hold_rst does not fall inside the preamble"
    quit 1
  end
  meas tran hold_final find v(hold) at=$&tail_end
  let band = 0.05*swing
  let outside = abs(v(hold) - one) gt band
  let released = (time gt t_release) and (time le tail_end)
  let t_outside = vecmax(time * outside * released)
  let attack_ui = (tail_end - t_release)/ui
  let acquired = 0
  if abs(hold_final - one) le band
    let acquired = 1
    let attack_ui = 0
    if t_outside gt t_release
      * distance beyond the band's edge after the release, positive outside; its last fall
      * through zero is the hold's last entry. No level passes through a printed number,
      * whose rounding could put it on the wrong side of the last sample outside.
      let beyond = (abs(v(hold) - one) - band)*released + band*(1 - released)
      let t_attack = -1
      meas tran t_attack when beyond=0 fall=last
      if (t_attack lt t_release) or (t_attack gt tail_end)
        echo "level_det_tran: the hold's last entry into the band was not found"
        quit 1
      end
      let attack_ui = (t_attack - t_release)/ui
    end
  end

  * common mode at the limiting amplifier over the burst
  let common = (v(la_p) + v(la_n))/2
  meas tran cm_min min common from=$&t0 to=$&tail_end
  meas tran cm_max max common from=$&t0 to=$&tail_end

  echo "swing_mv_$label = $&swing_mv"
  echo "threshold_error_pct_$label = $&error_pct"
  echo "threshold_error_mv_$label = $&error_mv"
  echo "hold_error_mv_$label = $&hold_error_mv"
  echo "dark_error_mv_$label = $&dark_error_mv"
  echo "overshoot_mv_$label = $&overshoot_mv"
  echo "attack_ui_$label = $&attack_ui"
  echo "attack_acquired_$label = $&acquired"
  echo "la_cm_min_$label = $&cm_min"
  echo "la_cm_max_$label = $&cm_max"

  if $burst = 0
    * droop over 64 UI of dark after the preamble
    let t_late = tail_end + 64*ui
    meas tran hold_late find v(hold) at=$&t_late
    let droop_pct = abs(hold_late - hold_final)/swing*100
    meas tran supply_avg avg i(vld) from=$&tail_end to=$&t_late
    let supply_ma = supply_avg*1000
    echo "droop_pct = $&droop_pct"
    echo "supply_ma = $&supply_ma"
  end
end
.endc
.end
