* demux_latency: slicers, demultiplexers and divider against the word latency rule, PRBS7 input
.include build/corners/stdcells.spice
.include build/subckt/clk_buf.spice
.include build/subckt/slicer.spice
.include build/subckt/demux4.spice
.include build/subckt/clk_div.spice
.include build/subckt/gain_det.spice

.param period=1.6n ui=0.8n edge=60p t_release=3.34n t_bit0=540p
* extra clock load for the margin runs: 60f is half of everything on ck_e in the lane, 45f half of ck_o
.param cke_extra=0 cko_extra=0
.csparam period={period}
.csparam ui={ui}
.csparam t_bit0={t_bit0}

* one supply per block, for the current figures
vbuffer vdd_buf 0 {vdd}
vslicer vdd_slicer 0 {vdd}
vdemux vdd_demux 0 {vdd}
vdivider vdd_div 0 {vdd}
vlogic vdd_logic 0 {vdd}
vgain vdd_gain 0 {vdd}

* clocks through 50 Ohm
vckp ckp_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vckn ckn_src 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50
xbuf ck_p ck_n ck_e ck_o vdd_buf 0 clk_buf

* PRBS7 (x^7 + x^6 + 1, seed 1111111) as +-1, bit k from 540 ps + k*ui, 80 ps edges.
* Bit centres fall on ck_e rising edges (even bits) and ck_o rising edges (odd bits).
vdata data 0 pwl(
+ 0p 1 6100p 1 6180p -1 10900p -1 10980p 1 11700p 1
+ 11780p -1 15700p -1 15780p 1 17300p 1 17380p -1 20500p -1
+ 20580p 1 21300p 1 21380p -1 22100p -1 22180p 1 22900p 1
+ 22980p -1 25300p -1 25380p 1 28500p 1 28580p -1 30100p -1
+ 30180p 1 30900p 1 30980p -1 33300p -1 33380p 1 34100p 1
+ 34180p -1 34900p -1 34980p 1 36500p 1 36580p -1 38100p -1
+ 38180p 1 40500p 1 40580p -1 41300p -1 41380p 1 42100p 1
+ 42180p -1 42900p -1 42980p 1 43700p 1 43780p -1 45300p -1
+ 45380p 1 49300p 1 49380p -1 50100p -1 50180p 1 50900p 1
+ 50980p -1 54100p -1 54180p 1 56500p 1 56580p -1 58900p -1
+ 58980p 1 59700p 1 59780p -1 61300p -1 61380p 1 62100p 1
+ 62180p -1 63700p -1 63780p 1 65300p 1 65380p -1 66100p -1
+ 66180p 1 67700p 1 67780p -1 68500p -1 68580p 1 69300p 1
+ 69380p -1 70100p -1 70180p 1 71700p 1 71780p -1 72500p -1
+ 72580p 1 75700p 1 75780p -1 76500p -1 76580p 1 78100p 1
+ 78180p -1)

* limiting-amplifier outputs, 400 mVppd at 1.3 V through 50 Ohm a side; a 1 drives lo_n high
vcm cm 0 1.3
elo_p lo_p_src cm data 0 -0.1
elo_n lo_n_src cm data 0 0.1
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50

* both slicers with the inputs swapped, as in the lane
xeven lo_n lo_p ck_e q_even qb_even vdd_slicer 0 slicer
xodd lo_n lo_p ck_o q_odd qb_odd vdd_slicer 0 slicer

* divider reset from a driver with a real edge, released between two ck_e rising edges
vrst rst_src 0 pwl(0 0 {t_release-50p} 0 {t_release+50p} {vdd})
rrst rst_src rst_b 1k
xdiv ck_e rst_b ck2 wclk lclk vdd_div 0 clk_div

* gain_det's counter flops on ck_e, with its comparator quiet and burst_rst released early
ibias vdd_gain nbias 20u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
vhold hold 0 0.9
vtd_f td_f 0 1.0
vburst burst_src 0 pwl(0 {vdd} {2n-50p} {vdd} {2n+50p} 0)
rburst burst_src burst_rst 1k
xgain hold td_f burst_rst ck_e g_low g_low_b hold_rst vdd_gain 0 nbias gain_det

* wire loads of spice/rx_lane.spice, and the extra load of the margin runs
cw_cke ck_e 0 20f
cw_cko ck_o 0 20f
cw_ck2 ck2 0 10f
cw_wclk wclk 0 10f
cextra_e ck_e 0 {cke_extra+1e-18}
cextra_o ck_o 0 {cko_extra+1e-18}

xdm_even q_even ck_e ck2 wclk d6 d4 d2 d0 vdd_demux 0 demux4
xdm_odd q_odd ck_o ck2 wclk d7 d5 d3 d1 vdd_demux 0 demux4

* input flops of the logic, one on each lclk edge per bit
xlclk_inv lclk 0 0 vdd_logic vdd_logic lclk_b sky130_fd_sc_hd__clkinv_2
xr0 lclk d0 0 0 vdd_logic vdd_logic rise0 sky130_fd_sc_hd__dfxtp_1
xr1 lclk d1 0 0 vdd_logic vdd_logic rise1 sky130_fd_sc_hd__dfxtp_1
xr2 lclk d2 0 0 vdd_logic vdd_logic rise2 sky130_fd_sc_hd__dfxtp_1
xr3 lclk d3 0 0 vdd_logic vdd_logic rise3 sky130_fd_sc_hd__dfxtp_1
xr4 lclk d4 0 0 vdd_logic vdd_logic rise4 sky130_fd_sc_hd__dfxtp_1
xr5 lclk d5 0 0 vdd_logic vdd_logic rise5 sky130_fd_sc_hd__dfxtp_1
xr6 lclk d6 0 0 vdd_logic vdd_logic rise6 sky130_fd_sc_hd__dfxtp_1
xr7 lclk d7 0 0 vdd_logic vdd_logic rise7 sky130_fd_sc_hd__dfxtp_1
xf0 lclk_b d0 0 0 vdd_logic vdd_logic fall0 sky130_fd_sc_hd__dfxtp_1
xf1 lclk_b d1 0 0 vdd_logic vdd_logic fall1 sky130_fd_sc_hd__dfxtp_1
xf2 lclk_b d2 0 0 vdd_logic vdd_logic fall2 sky130_fd_sc_hd__dfxtp_1
xf3 lclk_b d3 0 0 vdd_logic vdd_logic fall3 sky130_fd_sc_hd__dfxtp_1
xf4 lclk_b d4 0 0 vdd_logic vdd_logic fall4 sky130_fd_sc_hd__dfxtp_1
xf5 lclk_b d5 0 0 vdd_logic vdd_logic fall5 sky130_fd_sc_hd__dfxtp_1
xf6 lclk_b d6 0 0 vdd_logic vdd_logic fall6 sky130_fd_sc_hd__dfxtp_1
xf7 lclk_b d7 0 0 vdd_logic vdd_logic fall7 sky130_fd_sc_hd__dfxtp_1

.save v(ck_e) v(ck2) v(wclk) v(lclk) v(rst_b) v(xdm_even.load) v(xdm_odd.load) v(xdm_even.shift_ck) v(xdm_odd.shift_ck) v(vdd_buf) i(vbuffer) i(vslicer) i(vdemux) i(vdivider)
+ v(rise0) v(rise1) v(rise2) v(rise3) v(rise4) v(rise5) v(rise6) v(rise7)
+ v(fall0) v(fall1) v(fall2) v(fall3) v(fall4) v(fall5) v(fall6) v(fall7)
.tran 10p 73n

.control
set num_threads=1
run
let half = v(vdd_buf)[0]/2
let words = 10
let step = 10p
* copies in this plot, read back after linearize
let period = period
let ui = ui
let t_bit0 = t_bit0

* latency rule: E1 is the first ck_e rising edge after rst_b rises, E0 the one before.
* Word w holds the even bits decided at E(4w) .. E(4w+3) in d0, d2, d4, d6 and the odd
* bits decided at the ck_o rising edge after each in d1, d3, d5, d7. It is captured where
* lclk toggles at E(4w+6): on the falling lclk edge for even w, the rising one for odd w.
let t_rst = -1
let t_first = -1
meas tran t_rst when v(rst_b)=half rise=1
meas tran t_first when v(ck_e)=half rise=1 from=$&t_rst
if t_rst < 0 or t_first < 0
  echo "reset release or first counted edge not found, figures withheld"
  quit
end
let e_zero = t_first - period

* supply currents over four lclk cycles, inside the counted words
let t_start = e_zero + 8*period
let t_stop = t_start + 32*period
meas tran i_buf avg i(vbuffer) from=$&t_start to=$&t_stop
meas tran i_sl avg i(vslicer) from=$&t_start to=$&t_stop
meas tran i_dm avg i(vdemux) from=$&t_start to=$&t_stop
meas tran i_dv avg i(vdivider) from=$&t_start to=$&t_stop

let t_first_ns = t_first*1e9
let setup_ps = (t_first - t_rst)*1e12
echo "first_counted_edge_ns = $&t_first_ns"
echo "reset_setup_ps = $&setup_ps"
let vdd_now = v(vdd_buf)[0]
let buf_ma = -i_buf*1e3
let sl_ma = -i_sl*1e3
let dm_ma = -i_dm*1e3
let dv_ma = -i_dv*1e3
let total_mw = -(i_buf + i_sl + i_dm + i_dv)*vdd_now*1e3
echo "current_clk_buf_ma = $&buf_ma"
echo "current_slicers_ma = $&sl_ma"
echo "current_demux_ma = $&dm_ma"
echo "current_clk_div_ma = $&dv_ma"
echo "power_clocked_side_mw = $&total_mw"

linearize v(ck2) v(wclk) v(xdm_even.shift_ck) v(xdm_odd.shift_ck) v(xdm_even.load) v(xdm_odd.load) v(lclk) v(rise0) v(rise1) v(rise2) v(rise3) v(rise4) v(rise5) v(rise6) v(rise7) v(fall0) v(fall1) v(fall2) v(fall3) v(fall4) v(fall5) v(fall6) v(fall7)

let e_zero = tran1.e_zero
let half = tran1.half
let period = tran1.period
let ui = tran1.ui
let t_bit0 = tran1.t_bit0
let words = tran1.words
let step = tran1.step
let t_start = tran1.t_start
let t_stop = tran1.t_stop

* word enable. Each demux samples ck2 and wclk on its shift_ck: the even one half a cycle
* after they change, the odd one just before. Setup and hold at the sampling flops and at DE
* of the output flops, at the pins, worst over every shift_ck edge of the counted words.
let wave_ck2 = v(ck2)
let wave_wclk = v(wclk)
let wave_loadeven = v(xdm_even.load)
let wave_loadodd = v(xdm_odd.load)
let wave_even = v(xdm_even.shift_ck)
let wave_odd = v(xdm_odd.shift_ck)
let first = floor(t_start/step)
let last = floor(t_stop/step)
* ngspice reads $name[k] as a word of a list variable, so every indexed vector is a copy
foreach sig ck2 wclk loadeven loadodd even odd
  let wave = wave_$sig
  let at = vector(200)*0
  let count = 0
  let k = first
  while k < last
    let a = wave[k] - half
    let b = wave[k+1] - half
    if a*b < 0
      let at[count] = (k + a/(a - b))*step
      let count = count + 1
    end
    let k = k + 1
  end
  let at_$sig = at
  let count_$sig = count
end

foreach clock even odd
  let wave = wave_$clock
  let edges = at_$clock
  let edge_count = count_$clock
  let at_load = at_load$clock
  let count_load = count_load$clock
  foreach data ck2 wclk load
    let changes = at_$data
    let change_count = count_$data
    let setup = 1
    let hold = 1
    let j = 0
    while j < edge_count
      let t_edge = edges[j]
      if wave[floor(t_edge/step) + 2] > half
        let n = 0
        while n < change_count
          let gap = changes[n] - t_edge
          if gap < 0 and -gap < setup
            let setup = -gap
          end
          if gap > 0 and gap < hold
            let hold = gap
          end
          let n = n + 1
        end
      end
      let j = j + 1
    end
    let setup_$data$clock = setup
    let hold_$data$clock = hold
  end
end
let enable_setup_even_ps = min(setup_ck2even, setup_wclkeven)*1e12
let enable_hold_even_ps = min(hold_ck2even, hold_wclkeven)*1e12
let enable_setup_odd_ps = min(setup_ck2odd, setup_wclkodd)*1e12
let enable_hold_odd_ps = min(hold_ck2odd, hold_wclkodd)*1e12
let de_setup_ps = min(setup_loadeven, setup_loadodd)*1e12
let de_hold_ps = min(hold_loadeven, hold_loadodd)*1e12
echo "enable_setup_even_ps = $&enable_setup_even_ps"
echo "enable_hold_even_ps = $&enable_hold_even_ps"
echo "enable_setup_odd_ps = $&enable_setup_odd_ps"
echo "enable_hold_odd_ps = $&enable_hold_odd_ps"
echo "de_setup_ps = $&de_setup_ps"
echo "de_hold_ps = $&de_hold_ps"

* PRBS7 again, from the same register
let prbs = vector(128)
let reg = vector(7)*0 + 1
let k = 0
while k < 128
  let prbs[k] = reg[6]
  let feedback = abs(reg[6] - reg[5])
  let j = 6
  while j > 0
    let reg[j] = reg[j-1]
    let j = j - 1
  end
  let reg[0] = feedback
  let k = k + 1
end


let errors = 0
let bits = 0
let edge_errors = 0
let w = 0
while w < words
  * lclk must toggle at E(4w+6), falling for even w
  let t_capture = e_zero + (4*w + 6)*period
  let before = v(lclk)[floor((t_capture - 100p)/step)]
  let after = v(lclk)[floor((t_capture + 1.2n)/step)]
  let index = floor((t_capture + 2n)/step)
  if w % 2 = 0
    if before < half or after > half
      let edge_errors = edge_errors + 1
    end
  else
    if before > half or after < half
      let edge_errors = edge_errors + 1
    end
  end

  let i = 0
  while i < 8
    * pad bit sampled by the slicer: even bit i/2 at E(4w + i/2), bit index from its time
    let t_decide = e_zero + (4*w + floor(i/2))*period + (i % 2)*ui
    let pad = floor((t_decide - t_bit0)/ui)
    let expected = prbs[pad]
    if w % 2 = 0
      let got = v(fall$&i)[index] gt half
    else
      let got = v(rise$&i)[index] gt half
    end
    if abs(got - expected) > 0.5
      let errors = errors + 1
    end
    let bits = bits + 1
    let i = i + 1
  end
  let w = w + 1
end

echo "lclk_edge_errors = $&edge_errors"
echo "bit_errors = $&errors"
echo "bits = $&bits"
.endc
.end
