* ANCOR gain_det arming window, hold_rst width and re-arming on two loud bursts through the TIA and level_det
* signoff supplies the corner, the cells and, through benches/crossings.toml, the standard cells with junction areas

.param i_loud=1.6m

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* photodiode and bond wire: two 24-bit 1010 bursts at 1.6 mApp, 10 dark bits between them
Vpd pd_k 0 {vdd}
Ipd pd_k pd_a PWL(
+ 0.00n 0 4.00n 0 4.20n {i_loud} 4.80n {i_loud} 5.00n 0 5.60n 0 5.80n {i_loud} 6.40n {i_loud}
+ 6.60n 0 7.20n 0 7.40n {i_loud} 8.00n {i_loud} 8.20n 0 8.80n 0 9.00n {i_loud} 9.60n {i_loud}
+ 9.80n 0 10.40n 0 10.60n {i_loud} 11.20n {i_loud} 11.40n 0 12.00n 0 12.20n {i_loud} 12.80n {i_loud}
+ 13.00n 0 13.60n 0 13.80n {i_loud} 14.40n {i_loud} 14.60n 0 15.20n 0 15.40n {i_loud} 16.00n {i_loud}
+ 16.20n 0 16.80n 0 17.00n {i_loud} 17.60n {i_loud} 17.80n 0 18.40n 0 18.60n {i_loud} 19.20n {i_loud}
+ 19.40n 0 20.00n 0 20.20n {i_loud} 20.80n {i_loud} 21.00n 0 21.60n 0 21.80n {i_loud} 22.40n {i_loud}
+ 22.60n 0 31.20n 0 31.40n {i_loud} 32.00n {i_loud} 32.20n 0 32.80n 0 33.00n {i_loud} 33.60n {i_loud}
+ 33.80n 0 34.40n 0 34.60n {i_loud} 35.20n {i_loud} 35.40n 0 36.00n 0 36.20n {i_loud} 36.80n {i_loud}
+ 37.00n 0 37.60n 0 37.80n {i_loud} 38.40n {i_loud} 38.60n 0 39.20n 0 39.40n {i_loud} 40.00n {i_loud}
+ 40.20n 0 40.80n 0 41.00n {i_loud} 41.60n {i_loud} 41.80n 0 42.40n 0 42.60n {i_loud} 43.20n {i_loud}
+ 43.40n 0 44.00n 0 44.20n {i_loud} 44.80n {i_loud} 45.00n 0 45.60n 0 45.80n {i_loud} 46.40n {i_loud}
+ 46.60n 0 47.20n 0 47.40n {i_loud} 48.00n {i_loud} 48.20n 0 48.80n 0 49.00n {i_loud} 49.60n {i_loud}
+ 49.80n 0
+ )
Cpd pd_a pd_k 0.8p
Lbond pd_a pad 1n

* burst_rst falls 2 UI after each first bit and spans the guard, through a kit buffer
Vrst rst_src 0 PWL(0 {vdd} 5.55n {vdd} 5.65n 0 23.95n 0 24.05n {vdd} 32.75n {vdd} 32.85n 0)
Xrst rst_src 0 0 vbench vbench burst_rst sky130_fd_sc_hd__buf_2

* ck_e 625 MHz through 50 ohm with 60 ps edges
Vck ck_src 0 PULSE(0 {vdd} 0.1n 60p 60p 0.74n 1.6n)
Rck ck_src ck_e 50

* front end as in afe, with gain_det on its own supply
Xpad pad core vdd 0 rx_pad
Xtia core ta td g_low g_low_b vdd 0 tia
Xlevel ta td hold_rst la_p la_n hold td_f vdd 0 nbias_ld level_det
Vdd_gain vdd_gain 0 {vdd}
Xgain hold td_f burst_rst ck_e g_low g_low_b hold_rst vdd_gain 0 nbias_gd gain_det
Xlim la_p la_n dac_p dac_n lo_p lo_n vdd 0 nbias_la lim_amp
Xdac 0 0 0 0 0 0 dac_p dac_n vdd 0 nbias_dac os_dac
Xbias vdd 0 nbias_ld nbias_gd nbias_la nbias_dac bias
Cw_ta ta 0 10f
Cw_td td 0 10f
Cw_lap la_p 0 8f
Cw_lan la_n 0 8f
Cw_glow g_low 0 15f
Cw_glowb g_low_b 0 15f
Cw_hrst hold_rst 0 10f

* est. slicer inputs
Clop lo_p 0 20f
Clon lo_n 0 20f

.control
set num_threads=1
tran 10p 52n
let half = 0.5 * v(vdd)[0]
let ui = 0.8e-9

let t_fall1 = -1
let t_rise1 = -1
let t_fall2 = -1
let t_close = -1
let t_glow1 = -1
let t_glow2 = -1
let t_hold_rst = -1
meas tran t_fall1 when v(burst_rst)=half fall=1
meas tran t_rise1 when v(burst_rst)=half rise=1
meas tran t_fall2 when v(burst_rst)=half fall=2
meas tran t_close when v(xgain.disarmed)=half rise=1 td=t_fall1
meas tran t_glow1 when v(g_low)=half rise=1
meas tran t_glow2 when v(g_low)=half rise=2
meas tran t_hold_rst when v(hold_rst)=half fall=1 td=t_glow1
if (t_fall1 < 0) or (t_rise1 < 0) or (t_fall2 < 0) or (t_close < 0) or (t_glow1 < 0) or (t_glow2 < 0) or (t_hold_rst < 0)
  echo "gain_det_timing: an edge is missing"
  quit 1
end

* g_low must clear within the guard and set again inside the second window
let t_guard = t_fall2 - 0.4n
meas tran g_low_in_guard find v(g_low) at=t_guard
let window_ui = (t_close - t_fall1) / ui
let set_ui = (t_glow1 - t_fall1) / ui
let hold_rst_ui = (t_hold_rst - t_glow1) / ui
let rearm_set_ui = (t_glow2 - t_fall2) / ui
meas tran supply avg i(Vdd_gain) from=t_hold_rst to=t_rise1
let supply_ua = -supply * 1e6

echo "window_ui = $&window_ui"
echo "set_after_release_ui = $&set_ui"
echo "hold_rst_ui = $&hold_rst_ui"
echo "g_low_in_guard = $&g_low_in_guard"
echo "rearm_set_after_release_ui = $&rearm_set_ui"
echo "supply_ua_clocked = $&supply_ua"
.endc
.end
