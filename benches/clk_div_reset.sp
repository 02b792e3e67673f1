* clk_div: which ck_e edge is counted first, against the time of the rst_b release
.include build/corners/stdcells.spice
.include build/subckt/clk_buf.spice
.include build/subckt/clk_div.spice
.include build/subckt/demux4.spice

.param period=1.6n edge=60p lead=800p
.csparam period={period}

vsupply vdd 0 {vdd}

* clocks through 50 Ohm
vckp ckp_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vckn ckn_src 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50
xbuf ck_p ck_n ck_e ck_o vdd 0 clk_buf

* release aimed at lead before the fifth ck_p rising edge; the buffer delay is measured below
vrst rst_src 0 pwl(0 0 {4.5*period - lead - 50p} 0 {4.5*period - lead + 50p} {vdd})
rrst rst_src rst_b 1k
xdiv ck_e rst_b ck2 wclk lclk vdd 0 clk_div
xdm_even 0 ck_e ck2 wclk de3 de2 de1 de0 vdd 0 demux4
xdm_odd 0 ck_o ck2 wclk do3 do2 do1 do0 vdd 0 demux4
cgain_det ck_e 0 10f
clogic lclk 0 40f

.tran 10p 12n

.control
set num_threads=1
let missing = 0
let min_counted = 1
let max_skipped = -1

* release from 300 ps before to 300 ps after a ck_e rising edge (about 140 ps after ck_p).
* The latest release runs first. Run last, after ten resets, its transient stalled at tt.
foreach lead 1160p 1760p 1610p 1560p 1520p 1490p 1460p 1430p 1400p 1360p 1310p
  alterparam lead=$lead
  reset
  run
  let half = v(vdd)[0]/2
  let t_rst = -1
  let t_edge = -1
  let t_ck2 = -1
  meas tran t_rst when v(rst_b)=half rise=1
  let start = t_rst - period/2
  meas tran t_edge when v(ck_e)=half rise=1 from=$&start
  meas tran t_ck2 when v(ck2)=half rise=1
  if t_rst < 0 or t_edge < 0 or t_ck2 < 0
    let missing = missing + 1
  end

  * counted is 0 when the ck_e edge nearest the release is the first one counted
  let counted = floor((t_ck2 - t_edge)/period)
  let setup_ps = (t_edge - t_rst)*1e12
  if missing = 0
    echo "release_before_edge_ps = $&setup_ps first_counted = E$&counted"
  end
  if counted = 0 and setup_ps < min_counted*1e12
    let min_counted = setup_ps*1e-12
  end
  if counted > 0 and setup_ps > max_skipped*1e12
    let max_skipped = setup_ps*1e-12
  end
end
let counted_ps = min_counted*1e12
let skipped_ps = max_skipped*1e12
if missing = 0
  echo "min_release_counted_ps = $&counted_ps"
  echo "max_release_skipped_ps = $&skipped_ps"
end
echo "missed_edges = $&missing"
.endc
.end
