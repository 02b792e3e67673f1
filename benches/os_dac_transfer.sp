* os_dac: DC transfer of all 64 codes through lim_amp, referred to the LA input
.include build/corners/stdcells.spice
.include build/subckt/bias.spice
.include build/subckt/lim_amp.spice
.include build/subckt/os_dac.spice

.param vcm=1.2
Vdd vdd 0 {vdd}
Xbias vdd 0 nbias_ld nbias_gd nbias_la nbias_dac bias
Xla la_p la_n dac_p dac_n lo_p lo_n vdd 0 nbias_la lim_amp
Xdac os5 os4 os3 os2 os1 os0 dac_p dac_n vdd 0 nbias_dac os_dac

* code bits from logic drivers, about 1 k source impedance
V5 d5 0 0
V4 d4 0 0
V3 d3 0 0
V2 d2 0 0
V1 d1 0 0
V0 d0 0 0
R5 d5 os5 1k
R4 d4 os4 1k
R3 d3 os3 1k
R2 d2 os2 1k
R1 d1 os1 1k
R0 d0 os0 1k

* follower outputs, 100 ohm each; la_p is swept about la_n
* Every sweep point needs gmin stepping here, so each code after the first sweeps only
* 6 mV either side of the null that its neighbours predict
Vcm src_n 0 {vcm}
Vid src_p src_n 0
Rsp src_p la_p 100
Rsn src_n la_n 100

* two slicers on each output
Cslp lo_p 0 30f
Csln lo_n 0 30f

.control
set num_threads=1
op
setplot const
let vdd_now = op1.vdd
destroy all
let null = vector(64)
let missing = 0
let code = 0
while code < 64
  let b5 = floor(code / 32)
  let b4 = floor(code / 16) - 2 * floor(code / 32)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  let level5 = b5 * vdd_now
  let level4 = b4 * vdd_now
  let level3 = b3 * vdd_now
  let level2 = b2 * vdd_now
  let level1 = b1 * vdd_now
  let level0 = b0 * vdd_now
  alter V5 dc = $&level5
  alter V4 dc = $&level4
  alter V3 dc = $&level3
  alter V2 dc = $&level2
  alter V1 dc = $&level1
  alter V0 dc = $&level0
  let guess = const.null[0]
  if code = 1
    let guess = const.null[0] - 2m
  end
  if code = 33
    let guess = const.null[32] + 2m
  end
  if code > 1 and code <> 32 and code <> 33
    let guess = 2 * const.null[code - 1] - const.null[code - 2]
  end
  let low = guess - 6m
  let high = guess + 6m
  if code = 0
    dc Vid -0.1 0.1 2m
  else
    dc Vid $&low $&high 1m
  end
  let vout = v(lo_p) - v(lo_n)
  let vnull = 1
  meas dc vnull when vout=0
  if vnull = 1
    let const.missing = const.missing + 1
  end
  let const.null[const.code] = vnull
  setplot const
  destroy all
  let code = code + 1
end

* correction referred to the input, in signed code order -31 .. +31
let corr = vector(63)
let s = -31
while s < 32
  let c = s
  if s < 0
    let c = 32 - s
  end
  let corr[s + 31] = 1000 * (null[0] - null[c])
  let s = s + 1
end

let lsb_mv = (corr[62] - corr[0]) / 62
let range_pos_mv = corr[62]
let range_neg_mv = corr[0]
let zero_split_mv = 1000 * (null[32] - null[0])
let steps = corr[1,62] - corr[0,61]
let dnl = steps / lsb_mv - 1
let dnl_max_lsb = vecmax(abs(dnl))
let step_min_mv = vecmin(steps)
let monotonic = step_min_mv gt 0
let inl = (corr - lsb_mv * (vector(63) - 31)) / lsb_mv
let inl_max_lsb = vecmax(abs(inl))
if missing = 0
  print lsb_mv range_pos_mv range_neg_mv zero_split_mv dnl_max_lsb inl_max_lsb step_min_mv monotonic
  print corr
else
  echo "$&missing nulls not found, figures withheld"
end
.endc
.end
