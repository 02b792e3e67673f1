* level_det follower bandwidth at the TIA's dark level: la_p over ta and td_f over td

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 nbias_ld nbias_gd nbias_la nbias_dac bias

* photodiode through bond wire and pad, TIA at high gain
Ipd 0 pd DC 0 AC 1u
Cpd pd 0 0.8p
Lbw pd pad 1n
Xpad pad in vdd 0 rx_pad
Xtia in ta td_tia g_low g_low_b vdd 0 tia
Rg g_low 0 200
Rgb vdd g_low_b 200

* The dummy sees no photocurrent, so td is driven through a 0 V probe in series.
Vprobe td td_tia DC 0 AC 1m

* hold tracking ta through its switch, as in calibration
Rhr hold_rst vdd 200

X1 ta td hold_rst la_p la_n hold td_f vdd 0 nbias_ld level_det

* limiting amplifier and gain detector loads, est. wire loads of the afe
Xlim la_p la_n dac_p dac_n lo_p lo_n vdd 0 nbias_la lim_amp
* offset DAC outputs left open
Rdp dac_p 0 1g
Rdn dac_n 0 1g
Chold hold 0 5f
Ctdf td_f 0 5f
Cw_ta ta 0 10f
Cw_td td 0 10f
Cw_lap la_p 0 8f
Cw_lan la_n 0 8f

.control
set num_threads=1
ac dec 50 10meg 40g
let gain_a = db(v(la_p)/v(ta))
let gain_d = db(v(td_f)/v(td))
meas ac dc_gain_a find gain_a at=10meg
meas ac dc_gain_d find gain_d at=10meg
let edge_a = dc_gain_a - 3
let edge_d = dc_gain_d - 3

* A response that stays within 3 dB to the sweep's end is given the sweep's end, 40 GHz,
* as its bandwidth: C7 and M5's Cgs leave td_f flat there at several corners.
let bw_a = 40e9
let bw_d = 40e9
let below_a = gain_a lt edge_a
let below_d = gain_d lt edge_d
if vecmax(below_a) gt 0
  meas ac bw_a when gain_a=$&edge_a fall=1
end
if vecmax(below_d) gt 0
  meas ac bw_d when gain_d=$&edge_d fall=1
end

* peaking of the feedforward, below the TIA's own output resonance
meas ac peak_a max gain_a from=10meg to=10g
let peaking_db = peak_a - dc_gain_a
let follower_gain = 10^(dc_gain_a/20)
let bw_la_p_ghz = bw_a/1e9
let bw_td_f_ghz = bw_d/1e9
echo "follower_gain = $&follower_gain"
echo "bw_la_p_ghz = $&bw_la_p_ghz"
echo "bw_td_f_ghz = $&bw_td_f_ghz"
echo "peaking_db = $&peaking_db"
.endc
.end
