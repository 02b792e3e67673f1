* lim_amp: output swing, common mode and eye on a PRBS7 pattern at 1.25 Gb/s
.include build/corners/stdcells.spice
.include build/subckt/bias.spice
.include build/subckt/lim_amp.spice
.include build/subckt/os_dac.spice

.param vcm=1.2 amp=0.35
Vdd vdd 0 {vdd}
Xbias vdd 0 nbias_ld nbias_gd nbias_la nbias_dac bias
Xla la_p la_n dac_p dac_n lo_p lo_n vdd 0 nbias_la lim_amp
Xdac os5 os4 os3 os2 os1 os0 dac_p dac_n vdd 0 nbias_dac os_dac

* code 0 from logic drivers
Vcode code 0 0
R5 code os5 1k
R4 code os4 1k
R3 code os3 1k
R2 code os2 1k
R1 code os1 1k
R0 code os0 1k

* 40 bits of PRBS7 with 100 ps edges, +-amp differential, 100 ohm follower outputs
Vpat pat 0 pwl(0p -1 4750p -1 4850p 1 5550p 1 5650p -1 9550p -1 9650p 1 11150p 1 11250p -1 14350p -1 14450p 1 15150p 1 15250p -1 15950p -1 16050p 1 16750p 1 16850p -1 19150p -1 19250p 1 22350p 1 22450p -1 23950p -1 24050p 1 24750p 1 24850p -1 27150p -1 27250p 1 27950p 1 28050p -1 28750p -1 28850p 1 30350p 1 30450p -1 32000p -1)
Vcm cm 0 {vcm}
Ep src_p cm pat 0 {amp / 2}
En src_n cm pat 0 {-amp / 2}
Rsp src_p la_p 100
Rsn src_n la_n 100

* two slicers on each output
Cslp lo_p 0 30f
Csln lo_n 0 30f

.control
set num_threads=1
option interp
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0

* limiting at both ends of the input common-mode range, then a quiet burst at 1.2 V
foreach case 1 2 3
  if $case = 1
    alterparam vcm = 0.9
    alterparam amp = 0.35
  end
  if $case = 2
    alterparam vcm = 1.55
    alterparam amp = 0.35
  end
  if $case = 3
    alterparam vcm = 1.2
    alterparam amp = 0.06
  end
  reset
  tran 2p 32n
  let vd = v(lo_p) - v(lo_n)
  let vi = v(la_p) - v(la_n)
  let t_in = -1
  let t_out = -1
  meas tran t_in when vi=0 cross=1
  meas tran t_out when vd=0 cross=1
  let delay_ps = (t_out - t_in) * 1e12
  let step = time[1] - time[0]
  let eye = 10
  let k = 4
  while k < 40
    let tk = (k + 0.5) * 800e-12 + delay_ps * 1e-12
    let sample = vd[floor(tk / step)] * (2 * const.bits[k] - 1)
    if sample < eye
      let eye = sample
    end
    let k = k + 1
  end
  let w = time ge 3.2n
  let out_vppd = vecmax(vd * w) - vecmin(vd * w)
  let out_cm_v = mean((v(lo_p) + v(lo_n)) / 2)
  let eye_mv = 1000 * eye
  echo "case $case"
  if t_in < 0 or t_out < 0
    echo "no zero crossing found, figures withheld"
  else
    print delay_ps out_vppd out_cm_v eye_mv
  end
end
.endc
.end
