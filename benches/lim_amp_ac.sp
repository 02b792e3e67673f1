* lim_amp: small-signal gain and bandwidth, with os_dac at code 0 and the slicers as load
.include build/corners/stdcells.spice
.include build/subckt/bias.spice
.include build/subckt/lim_amp.spice
.include build/subckt/os_dac.spice

.param vcm=1.2
* supplies split for the current of each block
Vbias vdd_bias 0 {vdd}
Vla vdd_la 0 {vdd}
Vdac vdd_dac 0 {vdd}
Xbias vdd_bias 0 nbias_ld nbias_gd nbias_la nbias_dac bias
Xla la_p la_n dac_p dac_n lo_p lo_n vdd_la 0 nbias_la lim_amp
Xdac os5 os4 os3 os2 os1 os0 dac_p dac_n vdd_dac dac_gnd nbias_dac os_dac
Vdacgnd dac_gnd 0 0

* code 0 from logic drivers
Vcode code 0 0
R5 code os5 1k
R4 code os4 1k
R3 code os3 1k
R2 code os2 1k
R1 code os1 1k
R0 code os0 1k

* follower outputs, 100 ohm each
Vip src_p 0 dc {vcm} ac 0.5
Vin src_n 0 dc {vcm} ac -0.5
Rsp src_p la_p 100
Rsn src_n la_n 100

* two slicers on each output
Cslp lo_p 0 30f
Csln lo_n 0 30f

.control
set num_threads=1
op
let out_cm_v = (v(lo_p) + v(lo_n)) / 2
let stage1_cm_v = (v(dac_p) + v(dac_n)) / 2
let i_dac_ma = 1000 * i(Vdacgnd)
let i_la_ma = -1000 * i(Vla) - i_dac_ma
let i_bias_ma = -1000 * i(Vbias)
print out_cm_v stage1_cm_v i_la_ma i_dac_ma i_bias_ma

ac dec 40 1e6 20e9
let gain = db(v(lo_p) - v(lo_n))
meas ac gain_db find gain at=1e6
meas ac peak_db max gain
let corner = gain_db - 3
meas ac f3db when gain=corner fall=1
let bw_ghz = f3db / 1e9
let peaking_db = peak_db - gain_db
print gain_db bw_ghz peaking_db

* input common-mode range
alterparam vcm = 0.9
reset
op
let out_cm_v_cm_lo = (v(lo_p) + v(lo_n)) / 2
let tail1_v_cm_lo = v(xla.t1)
print out_cm_v_cm_lo tail1_v_cm_lo
ac dec 40 1e6 20e9
let gain = db(v(lo_p) - v(lo_n))
meas ac gain_db_cm_lo find gain at=1e6
let corner = gain_db_cm_lo - 3
meas ac f3db_cm_lo when gain=corner fall=1
let bw_ghz_cm_lo = f3db_cm_lo / 1e9
print gain_db_cm_lo bw_ghz_cm_lo

alterparam vcm = 1.55
reset
op
let out_cm_v_cm_hi = (v(lo_p) + v(lo_n)) / 2
let tail1_v_cm_hi = v(xla.t1)
print out_cm_v_cm_hi tail1_v_cm_hi
ac dec 40 1e6 20e9
let gain = db(v(lo_p) - v(lo_n))
meas ac gain_db_cm_hi find gain at=1e6
let corner = gain_db_cm_hi - 3
meas ac f3db_cm_hi when gain=corner fall=1
let bw_ghz_cm_hi = f3db_cm_hi / 1e9
print gain_db_cm_hi bw_ghz_cm_hi
.endc
.end
