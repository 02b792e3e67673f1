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
let offset = (v(x1.held) - v(ta))*1000
set rest_dark = "$&offset"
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
.endc
.end
