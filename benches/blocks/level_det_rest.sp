* level_det bottom hold at rest: held minus ta with the loop closed, against level and sink current

* supply, bias, level_det on its own supply branch
Vdd vdd 0 {vdd}
Xbias vdd 0 nbias_ld nbias_gd nbias_la nbias_dac bias

* photodiode DC current through bond wire and pad, high gain
Ipd 0 pd DC 0
Cpd pd 0 0.8p
Lbw pd pad 1n
Xpad pad in vdd 0 rx_pad
Xtia in ta td g_low g_low_b vdd 0 tia
Vg g_low 0 0
Vgb g_low_b 0 {vdd}

* hold released: the loop alone sets held
Vhr hold_rst 0 0
X1 ta td hold_rst la_p la_n hold td_f vdd 0 nbias_ld level_det

* extra bench current into held, so the sink must carry the bleed and this
Iextra vdd x1.held DC 0

Xlim la_p la_n dac_p dac_n lo_p lo_n vdd 0 nbias_la lim_amp
Rdp dac_p 0 1g
Rdn dac_n 0 1g

.control
set num_threads=1

* resting offset in the dark and on a steady 40 uA "1"; each op opens a new plot, so the
* values are carried in variables
op
strcmp no_plot "$curplot" "const"
if $no_plot = 0
  echo "level_det_rest: the dark operating point failed"
  quit 1
end
let offset = (v(x1.held) - v(ta))*1000
set rest_dark = "$&offset"

* Saturation margin of each current source in the dark, where ta and so the followers'
* sources sit highest. A stack counts by its drain-end device (MB1, MB3). A fallback
* transient op that stopped early leaves la_p's two currents apart, or held far from the
* loop's resting point (within 0.2 V of ta at every corner), so check both first.
let i_source = @m.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
let i_follower = @m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
if (abs(i_source - i_follower) gt 1e-3*abs(i_source)) or (abs(offset) gt 300)
  echo "level_det_rest: the dark operating point is not settled"
  quit 1
end
let m1 = (@m.x1.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m4 = (@m.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
let m6 = (@m.x1.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
let m8 = (@m.x1.xm8.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
let m13 = (@m.x1.xm13.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
let mb1 = (@m.x1.xmb1.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmb1.msky130_fd_pr__nfet_01v8[vdsat])*1000
let mb3 = (@m.x1.xmb3.msky130_fd_pr__pfet_01v8[vds] - @m.x1.xmb3.msky130_fd_pr__pfet_01v8[vdsat])*1000
let margin_min = m1
foreach source m4 m6 m8 m13 mb1 mb3
  if $source lt margin_min
    let margin_min = $source
  end
end
set sat_m1 = "$&m1"
set sat_m4 = "$&m4"
set sat_m6 = "$&m6"
set sat_m8 = "$&m8"
set sat_m13 = "$&m13"
set sat_mb1 = "$&mb1"
set sat_mb3 = "$&mb3"
set sat_min = "$&margin_min"

* The mirror's output M17 works at pull's voltage, which at rest is the sink mirror's Vgs at
* the bleed's nanoamperes, while M16 works at its own Vgs. Its saturation margin and its
* current against M16's show how far the pair must tilt to balance the mirror at rest.
let m17 = (@m.x1.xm17.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xm17.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let mirror = @m.x1.xm17.msky130_fd_pr__nfet_01v8_lvt[id] / @m.x1.xm16.msky130_fd_pr__nfet_01v8_lvt[id]
let pull = v(x1.pull)
set sat_m17 = "$&m17"
set mirror_ratio = "$&mirror"
set pull_dark = "$&pull"

alter Ipd dc = 40u
op
let offset = (v(x1.held) - v(ta))*1000
set rest_one = "$&offset"

* sink at the bleed plus 25 nA and plus 250 nA, on the "1"
alter Iextra dc = 25n
op
let offset = (v(x1.held) - v(ta))*1000
set rest_25n = "$&offset"
alter Iextra dc = 250n
op
let offset = (v(x1.held) - v(ta))*1000
set rest_250n = "$&offset"

let level_shift = $rest_one - $rest_dark
let decade_shift = $rest_250n - $rest_25n
echo "rest_dark_mv = $rest_dark"
echo "rest_one_mv = $rest_one"
echo "rest_level_shift_mv = $&level_shift"
echo "rest_25n_mv = $rest_25n"
echo "rest_250n_mv = $rest_250n"
echo "rest_shift_25n_to_250n_mv = $&decade_shift"
echo "sat_margin_m1_mv = $sat_m1"
echo "sat_margin_m4_mv = $sat_m4"
echo "sat_margin_m6_mv = $sat_m6"
echo "sat_margin_m8_mv = $sat_m8"
echo "sat_margin_m13_mv = $sat_m13"
echo "sat_margin_mb1_mv = $sat_mb1"
echo "sat_margin_mb3_mv = $sat_mb3"
echo "sat_margin_min_mv = $sat_min"
echo "pull_dark_v = $pull_dark"
echo "sat_margin_m17_dark_mv = $sat_m17"
echo "mirror_ratio_dark = $mirror_ratio"
.endc
.end
