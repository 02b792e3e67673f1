ANCOR front end noise at the limiting-amplifier output, high gain

.include build/subckt/rx_pad.spice
.include build/subckt/tia.spice
.include build/subckt/level_det.spice
.include build/subckt/gain_det.spice
.include build/subckt/lim_amp.spice
.include build/subckt/os_dac.spice
.include build/subckt/bias.spice
.include build/subckt/slicer.spice

* KLU gives wrong .noise results
.options sparse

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

* Slicers as the amplifier's load, both in reset. With its clock high, a slicer's
* fully-on tail has no valid thermal noise at ff (NaN in .noise).
Xslice_even lo_n lo_p ck_low q_even qb_even vdd 0 slicer
Xslice_odd lo_n lo_p ck_low q_odd qb_odd vdd 0 slicer
Vck_low ck_low 0 0
Cw_lop lo_p 0 15f
Cw_lon lo_n 0 15f

* The hold keeps its dark DC value but carries no AC signal: 1 F is open at the operating
* point and a short at every frequency swept. A tracking hold would follow ta and halve
* the gain at low frequency, which would spoil the reference of the -3 dB point.
Chold_fix hold 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* midband transimpedance to the amplifier output and its bandwidth
op
ac dec 50 1e6 2e10
let zlo = abs(v(lo_p) - v(lo_n))
let zlo_ref = -1
let f_lo = -1
meas ac zlo_ref find zlo at=1e7
let zlo_norm = zlo/zlo_ref
meas ac f_lo when zlo_norm=0.70711 fall=1
if (zlo_ref < 0) or (f_lo < 0)
  echo "noise: transimpedance or bandwidth not found"
  quit 1
end
let zt_lo_kohm = zlo_ref/1000
let bw_lo_ghz = f_lo/1e9
echo "zt_lo_kohm = $&zt_lo_kohm"
echo "bw_lo_ghz = $&bw_lo_ghz"
echo "zt_lo_ohm = $&zlo_ref" > noise_gain.txt
echo "bw_lo_hz = $&f_lo" >> noise_gain.txt

* output noise to 1.25 GHz, referred to the input by the midband figure
noise v(lo_p, lo_n) Ipd dec 50 1.25e6 1.25e9 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_totals.txt
let in_rms_ua = 1e6*onoise_total/ac1.zlo_ref
let out_rms_mv = 1000*onoise_total
echo "out_rms_mv = $&out_rms_mv"
echo "in_rms_ua = $&in_rms_ua"
.endc
.end
