* Stand-in for level_det_tran: la_p swings 100 mV (quiet) or 600 mV (loud) with the
* photocurrent, and the hold is a capacitor that tracks la_p while hold_rst is high. Once
* released it settles with a 0.4 ns time constant on the "1" level plus first, and from 2 ns
* after the release edge of the deck's source on the "1" level plus second, both shares of
* the swing.
.param vdd=1.8 first=0 second=0 ui=800p tstart=3n quiet=40u
Vdd vdd 0 {vdd}
Vld vdd vdd_ld 0
Rld vdd_ld 0 1.2k
Ipd 0 pd PULSE(0 {quiet} {tstart} 200p 200p 600p 1.6n 16)
Rpd pd 0 2.5k
Vg g_src 0 0
Vgb g_b_src 0 {vdd}
Vhr hr_src 0 PWL(0 {vdd} {tstart + 1.5*ui} {vdd} {tstart + 1.5*ui + 50p} 0)
Rhr hr_src hold_rst 200
Chr hold_rst 0 10f
Bsw swing 0 V = v(g_src) > {vdd/2} ? 0.6 : 0.1
Blap la_p 0 V = 1.40 - v(pd) * (v(g_src) > {vdd/2} ? 0.15 : 1)
Vtdf td_f 0 1.40
Bsecond late 0 V = v(g_src) > {vdd/2} ? (time > 23.8n ? 1 : 0) : (time > 6.2n ? 1 : 0)
Btarget target 0 V = 1.40 - v(swing) * (1 - (v(late) > 0.5 ? {second} : {first}))
Bhold 0 hold I = v(hold_rst) > {vdd/2} ? (v(la_p) - v(hold)) : (v(target) - v(hold)) / 400
Chold hold 0 1p
Blan la_n 0 V = (v(hold) + v(td_f)) / 2
