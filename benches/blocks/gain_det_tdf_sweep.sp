* ANCOR gain_det trip and hysteresis against the dark level, td_f from a source from 1.1 to 1.7 V, hold ramped at 0.1 mV/ns
* signoff supplies the corner, the cells and, through benches/crossings.toml, the standard cells with junction areas

.param dark=1.4

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* bias as in afe
Xbias vdd 0 nbias_ld nbias_gd nbias_la nbias_dac bias
Cb_ld nbias_ld 0 10f
Cb_la nbias_la 0 10f
Cb_dac nbias_dac 0 10f

* td_f and hold behind the level detector's follower impedance (about 1 / 2.7 mS)
Vtdf tdf_src 0 {dark}
Rtdf tdf_src td_f 370
Vhold hold_src 0 PWL(0 {dark - 0.35} 10n {dark - 0.35} 1010n {dark - 0.45} 2010n {dark - 0.35})
Rhold hold_src hold 370

* burst_rst high through a kit buffer, ck_e parked through 50 ohm
Vrst rst_src 0 {vdd}
Xrst rst_src 0 0 vbench vbench burst_rst sky130_fd_sc_hd__buf_2
Vck ck_src 0 0
Rck ck_src ck_e 50

Xgain hold td_f burst_rst ck_e g_low g_low_b hold_rst vdd 0 nbias_gd gain_det
Cgl g_low 0 100f
Cglb g_low_b 0 100f
Chr hold_rst 0 10f

.control
set num_threads=1
foreach level 1.1 1.25 1.4 1.55 1.7
  alterparam dark = $level
  reset
  tran 0.2n 2010n
  let diff = v(td_f) - v(hold)
  let t_on = -1
  let t_off = -1
  meas tran t_on when v(xgain.trip)=0.9 rise=1
  meas tran t_off when v(xgain.trip)=0.9 fall=1
  if (t_on < 0) or (t_off < t_on)
    echo "gain_det_tdf_sweep: no trip and release at td_f = $level V"
    quit 1
  end
  meas tran trip find diff at=t_on
  meas tran release find diff at=t_off
  let hysteresis_mv = (trip - release) * 1000
  let name = floor($level * 100 + 0.5)
  echo "trip_tdf_$&name = $&trip"
  echo "hysteresis_mv_tdf_$&name = $&hysteresis_mv"
end
.endc
.end
