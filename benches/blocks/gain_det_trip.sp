* ANCOR gain_det trip, hysteresis and latch delay on td_f and hold from the TIA and level_det
* signoff supplies the corner, the cells and, through benches/crossings.toml, the standard cells with junction areas

* photocurrent: ramps through i1 to i4 at t1 to t4, or a 1010 burst of i_burst from t_burst
.param i1=100u i2=280u i3=280u i4=100u t1=10n t2=70n t3=71n t4=131n i_burst=0 t_burst=1
.param ck_amp=0 rst_fall=1 rst_low=1 rst_period=2

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* photodiode and bond wire
Vpd pd_k 0 {vdd}
Iramp pd_k pd_a PWL(0 0 {t1} {i1} {t2} {i2} {t3} {i3} {t4} {i4})
Iburst pd_k pd_a PULSE(0 {i_burst} {t_burst} 200p 200p 600p 1.6n)
Cpd pd_a pd_k 0.8p
Lbond pd_a pad 1n

* burst_rst through a kit buffer, ck_e 625 MHz through 50 ohm with 60 ps edges, parked while the
* comparator alone is measured
Vrst rst_src 0 PULSE({vdd} 0 {rst_fall} 100p 100p {rst_low} {rst_period})
Xrst rst_src 0 0 vbench vbench burst_rst sky130_fd_sc_hd__buf_2
Vck ck_src 0 PULSE(0 {ck_amp} 0.1n 60p 60p 0.74n 1.6n)
Rck ck_src ck_e 50

* front end as in afe, with gain_det on its own supply so that its current can be read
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
op
let supply = v(vdd)
set vsup = $&supply

* comparator alone, burst_rst high and hold tracking ta: a fast triangle finds the edges,
* then slow ramps across each give trip and release
* The clock is parked and the current moves slowly, so these two runs allow steps of up to
* 500 ps. Every run of the deck stops once the edge that it measures has passed, because
* nothing later is read.
stop when time > 71n when v(xgain.trip) < 0.45
tran 50p 131n 0 500p
delete all
let t_on = -1
let t_off = -1
meas tran t_on when v(xgain.trip)=0.9 rise=1
meas tran t_off when v(xgain.trip)=0.9 fall=1
if (t_on < 0) or (t_off < 0)
  echo "gain_det_trip: the comparator did not trip and release on the triangle"
  quit 1
end
let i_on = 100u + 180u * (t_on - 10n) / 60n
let i_off = 280u - 180u * (t_off - 71n) / 60n
let i1 = i_on - 12u
let i2 = i_on + 2u
let i3 = i_off + 12u
let i4 = i_off - 2u
alterparam i1 = $&i1
alterparam i2 = $&i2
alterparam i3 = $&i3
alterparam i4 = $&i4
set slow_start = $&i1
set slow_step = $&i2
alterparam t2 = 210n
alterparam t3 = 220n
alterparam t4 = 420n
reset
stop when time > 220n when v(xgain.trip) < 0.45
tran 50p 420n 0 500p
delete all
let diff = v(td_f) - v(hold)
let t_on = -1
let t_off = -1
meas tran t_on when v(xgain.trip)=0.9 rise=1
meas tran t_off when v(xgain.trip)=0.9 fall=1
if (t_on < 15n) or (t_on > 210n) or (t_off < 220n)
  echo "gain_det_trip: the comparator did not trip and release on the slow ramps"
  quit 1
end
meas tran comparator_trip find diff at=t_on
meas tran comparator_release find diff at=t_off
let i_trip = $slow_start + ($slow_step - $slow_start) * (t_on - 10n) / 200n
let hysteresis_mv = (comparator_trip - comparator_release) * 1000
set comparator_trip = $&comparator_trip
set comparator_release = $&comparator_release
set hysteresis_mv = $&hysteresis_mv
set i_trip = $&i_trip

* g_low: a slow ramp past the trip, burst_rst re-arming the window every 4 ck_e cycles
let i1 = 0.97 * i_trip
let i2 = 1.06 * i_trip
let i3 = 1.06 * i_trip
alterparam i1 = $&i1
alterparam i2 = $&i2
alterparam i3 = $&i3
alterparam i4 = $&i3
alterparam t2 = 110n
alterparam t3 = 111n
alterparam t4 = 112n
alterparam ck_amp = $vsup
alterparam rst_fall = 1.66n
alterparam rst_low = 4.7n
alterparam rst_period = 6.4n
reset
let g_stop = 0.75 * $vsup
set g_stop = $&g_stop
stop when v(g_low) > $g_stop
tran 20p 110n
delete all

* g_low is read as it leaves the rail, before the TIA's switching moves td_f
let t_glow = -1
let g_start = 0.1 * $vsup
meas tran t_glow when v(g_low)=g_start rise=1
if t_glow < 0
  echo "gain_det_trip: g_low did not rise on the ramp"
  quit 1
end
let diff = v(td_f) - v(hold)
meas tran trip find diff at=t_glow
meas tran td_f find v(td_f) at=t_glow
meas tran supply avg i(Vdd_gain) from=5n to=t_glow
let supply_ua = -supply * 1e6
set trip = $&trip
set td_f = $&td_f
set supply_ua = $&supply_ua

echo "comparator_trip = $comparator_trip"
echo "comparator_release = $comparator_release"
echo "hysteresis_mv = $hysteresis_mv"
echo "trip = $trip"
echo "td_f = $td_f"
echo "supply_ua = $supply_ua"

* latch delay: a loud 1010 burst just after burst_rst falls, then one at 1.5 times the trip
* current. Where g_low rises before td_f - hold reaches the trip read on the slow ramp, the
* delay has no start: the deck says so and prints no latch delay, so that only the rows of the
* latch delay go unmeasured, while the trip and hysteresis above stand.
set latch_found = 1
let i_near = 1.5 * $i_trip
set i_near = $&i_near
set first = 1
foreach i_amp 1.6m $i_near
  alterparam i1 = 0
  alterparam i2 = 0
  alterparam i3 = 0
  alterparam i4 = 0
  alterparam i_burst = $i_amp
  alterparam t_burst = 6n
  alterparam rst_fall = 5.2n
  alterparam rst_low = 1
  alterparam rst_period = 2
  reset
  stop when v(g_low) > $g_stop
  tran 10p 14n
  delete all
  let diff = v(td_f) - v(hold)
  let t_cross = -1
  let t_set = -1
  let g_half = 0.5 * $vsup
  let diff_top = vecmax(diff)
  if diff_top ge $trip
    meas tran t_cross when diff=$trip rise=1
  end
  meas tran t_set when v(g_low)=g_half rise=1
  if t_set < 0
    echo "gain_det_trip: g_low did not rise on the burst of $i_amp A"
    quit 1
  end
  if t_cross < 0
    echo "gain_det_trip: g_low rose on the burst of $i_amp A before td_f - hold reached the trip, so no latch delay"
    set latch_found = 0
  else
    let delay = (t_set - t_cross) / 0.8e-9
    if $first = 1
      set latch_delay_ui = $&delay
    else
      set latch_delay_mid_ui = $&delay
    end
  end
  set first = 0
end

if $latch_found = 1
  echo "latch_delay_ui = $latch_delay_ui"
  echo "latch_delay_mid_ui = $latch_delay_mid_ui"
end
.endc
.end
