* bias: start-up from a 10 us supply ramp and the mirrored reference currents
.include build/subckt/bias.spice

Vdd vdd 0 pwl(0 0 10u {vdd})
Xbias vdd 0 nbias_ld nbias_gd nbias_la nbias_dac bias

* one consumer mirror per line, 1 x 20 uA into 0.9 V
.subckt probe nb vdd
Xm d nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
Vm dd d 0
Vd dd 0 0.9
.ends
Xld nbias_ld vdd probe
Xgd nbias_gd vdd probe
Xla nbias_la vdd probe
Xdac nbias_dac vdd probe

.control
set num_threads=1
tran 20n 30u
meas tran nbias_v find v(nbias_la) at=30u
let half = 0.9 * nbias_v
meas tran t_start when v(nbias_la)=half rise=1
meas tran i_ld find i(v.xld.vm) at=30u
meas tran i_gd find i(v.xgd.vm) at=30u
meas tran i_la find i(v.xla.vm) at=30u
meas tran i_dac find i(v.xdac.vm) at=30u
meas tran i_supply find i(vdd) at=30u
meas tran v_startup find v(xbias.su) at=30u
let t_start_us = t_start * 1e6
let i_ref_ua = i_la * 1e6
let i_supply_ua = -i_supply * 1e6
print nbias_v t_start_us i_ref_ua i_supply_ua v_startup
print i_ld i_gd i_la i_dac
.endc
.end
