ANCOR channel: photodiode current to the current that enters the TIA input, both gains

.include build/subckt/rx_pad.spice
.include build/subckt/tia.spice
.include build/subckt/level_det.spice
.include build/subckt/gain_det.spice
.include build/subckt/lim_amp.spice
.include build/subckt/os_dac.spice
.include build/subckt/bias.spice

Vdd vdd 0 {vdd}

* photodiode and bond wire, as in the lane
Vpd pd_k 0 DC 1.8
Ipd pd_k pd_a DC 0 AC 1
Cpd pd_a pd_k 0.8p
Lbond pd_a pad 1n

* H = i(Vtia_in)/i(Ipd), the photocurrent's share that enters the TIA through Rd (0 dB at DC)
Xpad pad core vdd 0 rx_pad
Vtia_in core tia_in 0
Xtia tia_in ta td g_low g_low_b vdd 0 tia

* gain set on the TIA's control pins
Vglow g_low 0 0
Vglowb g_low_b 0 {vdd}

* the rest of the front end as the TIA's load, as in the ac bench
Vhrst hold_rst 0 {vdd}
Vos5 os5 0 {vdd}
Vos_low os_low 0 0
Xlevel ta td hold_rst la_p la_n hold td_f vdd 0 nbias_ld level_det
Xgain hold td_f burst_rst ck_e gd_g_low gd_g_low_b gd_hold_rst vdd 0 nbias_gd gain_det
Vrst burst_rst 0 {vdd}
Vck ck_e 0 0
Xlim la_p la_n dac_p dac_n lo_p lo_n vdd 0 nbias_la lim_amp
Xdac os5 os_low os_low os_low os_low os_low dac_p dac_n vdd 0 nbias_dac os_dac
Xbias vdd 0 nbias_ld nbias_gd nbias_la nbias_dac bias
Cw_ta ta 0 10f
Cw_td td 0 10f
Cw_lap la_p 0 8f
Cw_lan la_n 0 8f
Cw_lop lo_p 0 15f
Cw_lon lo_n 0 15f
Cw_glow g_low 0 15f
Cw_glowb g_low_b 0 15f
Cw_hrst hold_rst 0 10f

* hold at its dark DC value with no AC signal, as in the ac bench
Chold_fix hold 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high gain
op
let supply = v(vdd)
set vsup = "$&supply"
ac dec 100 1e7 1e10
let h = i(vtia_in)
let h_db = db(h)
let h_ref_db = -100
let h_nyquist_db = -100
let f_3db = -1
let peak_db = -100
meas ac h_ref_db find h_db at=1e7
meas ac h_nyquist_db find h_db at=625e6
let h_rel_db = h_db - h_ref_db
meas ac f_3db when h_rel_db=-3 fall=1
meas ac peak_db max h_rel_db
if (h_ref_db < -50) or (h_nyquist_db < -50) or (f_3db < 0) or (peak_db < -50)
  echo "channel_loss: a high-gain measurement failed"
  quit 1
end
let channel_ref_high_db = h_ref_db
let channel_nyquist_high_db = h_nyquist_db
let channel_f3db_high_ghz = f_3db/1e9
let channel_peak_high_db = peak_db
echo "channel_ref_high_db = $&channel_ref_high_db"
echo "channel_nyquist_high_db = $&channel_nyquist_high_db"
echo "channel_f3db_high_ghz = $&channel_f3db_high_ghz"
echo "channel_peak_high_db = $&channel_peak_high_db"
let high_re = real(h)
let high_im = imag(h)
set high_plot = $curplot

* low gain
alter Vglow dc = $vsup
alter Vglowb dc = 0
op
ac dec 100 1e7 1e10
let h = i(vtia_in)
let h_db = db(h)
let h_ref_db = -100
let h_nyquist_db = -100
let f_3db = -1
let peak_db = -100
meas ac h_ref_db find h_db at=1e7
meas ac h_nyquist_db find h_db at=625e6
let h_rel_db = h_db - h_ref_db
meas ac f_3db when h_rel_db=-3 fall=1
meas ac peak_db max h_rel_db
if (h_ref_db < -50) or (h_nyquist_db < -50) or (f_3db < 0) or (peak_db < -50)
  echo "channel_loss: a low-gain measurement failed"
  quit 1
end
let channel_ref_low_db = h_ref_db
let channel_nyquist_low_db = h_nyquist_db
let channel_f3db_low_ghz = f_3db/1e9
let channel_peak_low_db = peak_db
echo "channel_ref_low_db = $&channel_ref_low_db"
echo "channel_nyquist_low_db = $&channel_nyquist_low_db"
echo "channel_f3db_low_ghz = $&channel_f3db_low_ghz"
echo "channel_peak_low_db = $&channel_peak_low_db"
let low_re = real(h)
let low_im = imag(h)
let high_re = {$high_plot}.high_re
let high_im = {$high_plot}.high_im
wrdata channel_loss.txt high_re high_im low_re low_im
.endc
.end
