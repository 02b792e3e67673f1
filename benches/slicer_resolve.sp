* slicer: clock-to-q for a 10 mV input, alternating sign every cycle
.include build/corners/stdcells.spice
.include build/subckt/clk_buf.spice
.include build/subckt/slicer.spice
.include build/subckt/demux4.spice
.include build/subckt/clk_div.spice

.param period=1.6n edge=60p
.param cm_mv=1300 step=10m

vsupply vdd 0 {vdd}

* clocks through 50 Ohm
vckp ckp_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vckn ckn_src 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50
xbuf ck_p ck_n ck_e ck_o vdd 0 clk_buf

* input: +-step/2 each side, sign flips at every falling ck_e edge
vin sign 0 pulse(-1 1 {period} 20p 20p {period-20p} {2*period})
bp lo_p_src 0 v={cm_mv/1000} + v(sign)*{step/2}
bn lo_n_src 0 v={cm_mv/1000} - v(sign)*{step/2}
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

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
let worst = 0
let missing = 0
foreach level 1100 1300 1500
  alterparam cm_mv = $level
  reset
  run
  let half = v(vdd)[0]/2

  * even cycles count a rising q, odd cycles a falling q
  let rise_worst = 0
  let fall_worst = 0
  let k = 4
  while k <= 9
    let tclk = -1
    let tq = -1
    meas tran tclk when v(ck_e)=half rise=$&k
    meas tran tq when v(q)=half cross=1 from=$&tclk
    if tclk < 0 or tq < 0
      let missing = missing + 1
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
  if missing = 0
    echo "resolve_rise_ps_cm$level = $&rise_ps"
    echo "resolve_fall_ps_cm$level = $&fall_ps"
  end
  if rise_worst > worst
    let worst = rise_worst
  end
  if fall_worst > worst
    let worst = fall_worst
  end
end
let worst_ps = worst*1e12
if missing = 0
  echo "resolve_time_ps = $&worst_ps"
end
echo "missed_edges = $&missing"
.endc
.end
