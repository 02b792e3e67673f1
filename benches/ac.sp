ANCOR front end ac: transimpedance at ta and bandwidth at the limiting-amplifier output

.include build/subckt/rx_pad.spice
.include build/subckt/tia.spice
.include build/subckt/level_det.spice
.include build/subckt/gain_det.spice
.include build/subckt/lim_amp.spice
.include build/subckt/os_dac.spice
.include build/subckt/bias.spice
.include build/subckt/slicer.spice

Vdd vdd 0 {vdd}

* photodiode and bond wire
Vpd pd_k 0 DC 1.8
Ipd pd_k pd_a DC 0 AC 1
Cpd pd_a pd_k 0.8p
Lbond pd_a pad 1n

* gain set on the TIA's control pins
Vglow g_low 0 0
Vglowb g_low_b 0 {vdd}

* hold tracking ta, for the dark operating point
Vhrst hold_rst 0 {vdd}

* offset DAC at mid code (sign set, magnitude 0)
Vos5 os5 0 {vdd}
Vos_low os_low 0 0

* front end as in the afe, with the gain detector only as a load on hold and td_f
Xpad pad core vdd 0 rx_pad
Xtia core ta td g_low g_low_b vdd 0 tia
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
Cw_glow g_low 0 15f
Cw_glowb g_low_b 0 15f
Cw_hrst hold_rst 0 10f

* slicers as the amplifier's load, one clock phase each
Xslice_even lo_n lo_p ck_low q_even qb_even vdd 0 slicer
Xslice_odd lo_n lo_p ck_high q_odd qb_odd vdd 0 slicer
Vck_low ck_low 0 0
Vck_high ck_high 0 {vdd}
Cw_lop lo_p 0 15f
Cw_lon lo_n 0 15f

* The hold keeps its dark DC value but carries no AC signal: 1 F is open at the operating
* point and a short at every frequency swept. A tracking hold would follow ta and halve
* the gain at low frequency, which would spoil the reference of the -3 dB point.
Chold_fix hold 0 1

.control
set num_threads=1

* high gain
op
let supply = v(vdd)
set vsup = "$&supply"
let ta_v = v(ta)
let lo_mv = 1000*(v(lo_p) - v(lo_n))
echo "ta_dark_high_v = $&ta_v"
echo "lo_dark_high_mv = $&lo_mv"

ac dec 100 1e6 2e10
let zt = abs(v(ta))
let zlo = abs(v(lo_p) - v(lo_n))
let zt_ref = -1
let zlo_ref = -1
let f_lo = -1
let f_ta = -1
let peak_lo = -1
meas ac zt_ref find zt at=1e7
meas ac zlo_ref find zlo at=1e7
let zlo_norm = zlo/zlo_ref
let zt_norm = zt/zt_ref
meas ac f_lo when zlo_norm=0.70711 fall=1
meas ac f_ta when zt_norm=0.70711 fall=1
meas ac peak_lo max zlo_norm
if (zt_ref < 0) or (zlo_ref < 0) or (f_lo < 0) or (f_ta < 0) or (peak_lo < 0)
  echo "ac: a high-gain measurement failed"
  quit 1
end
let zla = abs(v(la_p) - v(la_n))
let zla_ref = -1
let f_la = -1
meas ac zla_ref find zla at=1e7
let zla_norm = zla/zla_ref
meas ac f_la when zla_norm=0.70711 fall=1
if (zla_ref < 0) or (f_la < 0)
  echo "ac: no bandwidth at the amplifier input"
  quit 1
end
let bw_la_high_ghz = f_la/1e9
echo "bw_la_high_ghz = $&bw_la_high_ghz"
let zt_high_kohm = zt_ref/1000
let zlo_high_kohm = zlo_ref/1000
let bw_ghz = f_lo/1e9
let bw_ta_high_ghz = f_ta/1e9
let peaking_high_db = db(peak_lo)
echo "zt_high_kohm = $&zt_high_kohm"
echo "zt_lo_high_kohm = $&zlo_high_kohm"
echo "bw_ghz = $&bw_ghz"
echo "bw_ta_high_ghz = $&bw_ta_high_ghz"
echo "peaking_high_db = $&peaking_high_db"

* low gain
alter Vglow dc = $vsup
alter Vglowb dc = 0
op
let ta_v = v(ta)
let lo_mv = 1000*(v(lo_p) - v(lo_n))
echo "ta_dark_low_v = $&ta_v"
echo "lo_dark_low_mv = $&lo_mv"

ac dec 100 1e6 2e10
let zt = abs(v(ta))
let zlo = abs(v(lo_p) - v(lo_n))
let zt_ref = -1
let zlo_ref = -1
let f_lo = -1
let f_ta = -1
let peak_lo = -1
meas ac zt_ref find zt at=1e7
meas ac zlo_ref find zlo at=1e7
let zlo_norm = zlo/zlo_ref
let zt_norm = zt/zt_ref
meas ac f_lo when zlo_norm=0.70711 fall=1
meas ac f_ta when zt_norm=0.70711 fall=1
meas ac peak_lo max zlo_norm
if (zt_ref < 0) or (zlo_ref < 0) or (f_lo < 0) or (f_ta < 0) or (peak_lo < 0)
  echo "ac: a low-gain measurement failed"
  quit 1
end
let zt_low_ohm = zt_ref
let bw_low_ghz = f_lo/1e9
let bw_ta_low_ghz = f_ta/1e9
let peaking_low_db = db(peak_lo)
echo "zt_low_ohm = $&zt_low_ohm"
echo "bw_low_ghz = $&bw_low_ghz"
echo "bw_ta_low_ghz = $&bw_ta_low_ghz"
echo "peaking_low_db = $&peaking_low_db"
.endc
.end
