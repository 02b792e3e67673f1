* clk_buf: duty cycle and phase of ck_e and ck_o with their real loads
.include build/corners/stdcells.spice
.include build/subckt/clk_buf.spice
.include build/subckt/slicer.spice
.include build/subckt/demux4.spice
.include build/subckt/clk_div.spice

.param period=1.6n edge=60p

vsupply vdd 0 {vdd}
vbuffer vdd_buf 0 {vdd}

* clocks through 50 Ohm
vckp ckp_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vckn ckn_src 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50
xbuf ck_p ck_n ck_e ck_o vdd_buf 0 clk_buf

* loads: both slicers on a slow pattern, both demuxes, the running divider and the gain_det counter
vdata data 0 pulse(-0.2 0.2 0 80p 80p {2*period} {4*period})
vcm cm 0 1.3
elo_p lo_p_src cm data 0 0.5
elo_n lo_n_src cm data 0 -0.5
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
xeven lo_n lo_p ck_e q_even qb_even vdd 0 slicer
xodd lo_n lo_p ck_o q_odd qb_odd vdd 0 slicer
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rst_src rst_b 1k
xdiv ck_e rst_b ck2 wclk lclk vdd 0 clk_div
xdm_even q_even ck_e ck2 wclk qe3 qe2 qe1 qe0 vdd 0 demux4
xdm_odd q_odd ck_o ck2 wclk qo3 qo2 qo1 qo0 vdd 0 demux4
cgain_det ck_e 0 10f

.tran 10p 20n

.control
set num_threads=1
run
let half = v(vdd)[0]/2
let worst = 0
let missing = 0

* duty over cycles 6 to 10 of each output
foreach node ck_e ck_o
  let high = 0
  let cycle = 0
  let k = 6
  while k <= 10
    let t_rise = -1
    let t_fall = -1
    let t_next = -1
    meas tran t_rise when v($node)=half rise=$&k
    meas tran t_fall when v($node)=half fall=1 from=$&t_rise
    meas tran t_next when v($node)=half rise=1 from=$&t_fall
    if t_rise < 0 or t_fall < 0 or t_next < 0
      let missing = missing + 1
    end
    let high = high + t_fall - t_rise
    let cycle = cycle + t_next - t_rise
    let k = k + 1
  end
  let duty = 100*high/cycle
  let error = abs(duty - 50)
  if missing = 0
    echo "duty_pct_$node = $&duty"
  end
  if error > worst
    let worst = error
  end
end
if missing = 0
  echo "duty_error_pct = $&worst"
end

* odd clock against the even one, both edges
let t_even = -1
let t_odd = -1
meas tran t_even when v(ck_e)=half rise=8
let start = t_even - 200p
meas tran t_odd when v(ck_o)=half fall=1 from=$&start
if t_even < 0 or t_odd < 0
  let missing = missing + 1
end
let skew_rise = (t_odd - t_even)*1e12
let t_even = -1
let t_odd = -1
meas tran t_even when v(ck_e)=half fall=8
let start = t_even - 200p
meas tran t_odd when v(ck_o)=half rise=1 from=$&start
if t_even < 0 or t_odd < 0
  let missing = missing + 1
end
let skew_fall = (t_odd - t_even)*1e12
if missing = 0
  echo "skew_ck_o_fall_vs_ck_e_rise_ps = $&skew_rise"
  echo "skew_ck_o_rise_vs_ck_e_fall_ps = $&skew_fall"
end

* delay from the pad clock
let t_in = -1
let t_out = -1
meas tran t_in when v(ck_p)=half rise=8
meas tran t_out when v(ck_e)=half rise=1 from=$&t_in
if t_in < 0 or t_out < 0
  let missing = missing + 1
end
let delay = (t_out - t_in)*1e12
if missing = 0
  echo "delay_ck_p_to_ck_e_ps = $&delay"
end

* supply current of the buffer alone, over 5 whole cycles
meas tran i_buffer avg i(vbuffer) from=8n to=16n
let p_buffer = -i_buffer*v(vdd)[0]*1e3
let i_buffer_ma = -i_buffer*1e3
if missing = 0
  echo "clk_buf_current_ma = $&i_buffer_ma"
  echo "clk_buf_power_mw = $&p_buffer"
end
echo "missed_edges = $&missing"
.endc
.end
