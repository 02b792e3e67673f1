* slicer: clock-to-q for 10 mV from the limiting amplifier, alternating sign every cycle
.include build/corners/stdcells.spice
.include build/subckt/bias.spice
.include build/subckt/lim_amp.spice
.include build/subckt/os_dac.spice
.include build/subckt/clk_buf.spice
.include build/subckt/slicer.spice
.include build/subckt/demux4.spice
.include build/subckt/clk_div.spice

.param period=1.6n edge=60p
.param step_in=0.2m vcm=1.2

vsupply vdd 0 {vdd}

* clocks through 50 Ohm
vckp ckp_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vckn ckn_src 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50
xbuf ck_p ck_n ck_e ck_o vdd 0 clk_buf

* limiting amplifier at code 0 from 100 Ohm follower outputs, so that the slicers see its own
* common mode and source impedance. The input sign flips at every falling ck_e edge, and
* step_in is set from the amplifier's gain below for 10 mV at lo_p, lo_n.
xbias vdd 0 nbias_ld nbias_gd nbias_la nbias_dac bias
xla la_p la_n dac_p dac_n lo_p lo_n vdd 0 nbias_la lim_amp
xdac os5 os4 os3 os2 os1 os0 dac_p dac_n vdd 0 nbias_dac os_dac
vcode code 0 0
r5 code os5 1k
r4 code os4 1k
r3 code os3 1k
r2 code os2 1k
r1 code os1 1k
r0 code os0 1k
vsign sign 0 dc 0 ac {1/step_in} pulse(-1 1 {period} 20p 20p {period-20p} {2*period})
vcm cm 0 {vcm}
ep src_p cm sign 0 {step_in/2}
en src_n cm sign 0 {-step_in/2}
rsp src_p la_p 100
rsn src_n la_n 100

* even slicer under test, odd slicer as the other clock load
xeven lo_p lo_n ck_e q qb vdd 0 slicer
xodd lo_n lo_p ck_o q_odd qb_odd vdd 0 slicer

* next stages at their real clock and data pins, divider held in reset
vrst rst_b 0 0
xdiv ck_e rst_b ck2 wclk lclk vdd 0 clk_div
xdm_even q ck_e ck2 wclk qe3 qe2 qe1 qe0 vdd 0 demux4
xdm_odd q_odd ck_o ck2 wclk qo3 qo2 qo1 qo0 vdd 0 demux4
cgain_det ck_e 0 10f

.tran 10p 16n

.control
set num_threads=1

* input step for 10 mV at the slicers, from the gain at this corner
ac lin 1 1e6 1e6
let gain = abs(v(lo_p) - v(lo_n))
let step_needed = 10m/gain
let gain_db = db(gain)
echo "la_gain_db = $&gain_db"
alterparam step_in = $&step_needed
reset
tran 10p 16n

let half = v(vdd)[0]/2
let out_cm_v = mean((v(lo_p) + v(lo_n))/2)
let missing = 0

* even cycles count a rising q, odd cycles a falling q
let rise_worst = 0
let fall_worst = 0
let input_least = 1
let k = 4
while k <= 9
  let tclk = -1
  let tq = -1
  meas tran tclk when v(ck_e)=half rise=$&k
  meas tran tq when v(q)=half cross=1 from=$&tclk
  if tclk < 0 or tq < 0
    let missing = missing + 1
  end
  meas tran at_p find v(lo_p) at=$&tclk
  meas tran at_n find v(lo_n) at=$&tclk
  let seen = abs(at_p - at_n)
  if seen < input_least
    let input_least = seen
  end
  let delay = tq - tclk
  if k % 2 = 0
    if delay > rise_worst
      let rise_worst = delay
    end
  else
    if delay > fall_worst
      let fall_worst = delay
    end
  end
  let k = k + 1
end
let rise_ps = rise_worst*1e12
let fall_ps = fall_worst*1e12
let worst_ps = max(rise_ps, fall_ps)
echo "la_out_cm_v = $&out_cm_v"
if missing = 0
  echo "resolve_rise_ps = $&rise_ps"
  echo "resolve_fall_ps = $&fall_ps"
  echo "resolve_time_ps = $&worst_ps"
  let input_mv = input_least*1000
  echo "input_least_mv = $&input_mv"
end
echo "missed_edges = $&missing"
.endc
.end
