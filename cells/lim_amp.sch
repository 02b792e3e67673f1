v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiting amplifier: three CML stages} -300 -880 0 0 0.4 0.4 {}
T {Each stage is non-inverting from (ip, in) to (op, on). The cross MIMs run from each gate to the drain of its twin.} -300 -820 0 0 0.25 0.25 {}
T {They cancel most of Cgd and of the stage input, which widens the bandwidth by more than half.} -300 -790 0 0 0.25 0.25 {}
T {dac_n is the load of the la_p transistor, so current the DAC sinks there acts like a rise of la_p.} -300 -760 0 0 0.25 0.25 {}
T {stage 1, gain 5, loads shared with the offset DAC} 0 -650 0 0 0.3 0.3 {}
T {stage 2, gain 4} 1100 -650 0 0 0.3 0.3 {}
T {output stage, into the slicers} 2200 -650 0 0 0.3 0.3 {}
N -300 -560 20 -560 {lab=vdd}
N 20 -560 540 -560 {lab=vdd}
N 540 -560 1120 -560 {lab=vdd}
N 1120 -560 1640 -560 {lab=vdd}
N 1640 -560 2220 -560 {lab=vdd}
N 2220 -560 2740 -560 {lab=vdd}
N -300 360 280 360 {lab=vss}
N 280 360 400 360 {lab=vss}
N 400 360 720 360 {lab=vss}
N 720 360 840 360 {lab=vss}
N 840 360 1380 360 {lab=vss}
N 1380 360 1500 360 {lab=vss}
N 1500 360 1820 360 {lab=vss}
N 1820 360 1940 360 {lab=vss}
N 1940 360 2480 360 {lab=vss}
N 2480 360 2600 360 {lab=vss}
N 2600 360 2920 360 {lab=vss}
N 2920 360 3040 360 {lab=vss}
N -300 120 240 120 {lab=nbias}
N 240 120 1340 120 {lab=nbias}
N 1340 120 2440 120 {lab=nbias}
N -300 -400 100 -400 {lab=la_n}
N -300 -60 -60 -60 {lab=la_p}
N 20 -560 20 -510 {lab=vdd}
N 540 -560 540 -510 {lab=vdd}
N 20 -450 20 -320 {lab=dac_n}
N 20 -320 20 -280 {lab=dac_n}
N 20 -280 20 -30 {lab=dac_n}
N 20 -320 100 -320 {lab=dac_n}
N 100 -400 100 -380 {lab=la_n}
N 100 -400 480 -400 {lab=la_n}
N 480 -400 480 0 {lab=la_n}
N 480 0 500 0 {lab=la_n}
N -60 -230 -60 -60 {lab=la_p}
N -60 -60 -60 0 {lab=la_p}
N -60 0 -20 0 {lab=la_p}
N -60 -230 300 -230 {lab=la_p}
N 300 -170 300 -130 {lab=dac_p}
N 300 -130 540 -130 {lab=dac_p}
N 540 -450 540 -130 {lab=dac_p}
N 540 -130 540 -60 {lab=dac_p}
N 540 -60 540 -30 {lab=dac_p}
N 20 0 130 0 {lab=vss}
N 540 0 650 0 {lab=vss}
N 20 30 20 80 {lab=t1}
N 540 30 540 80 {lab=t1}
N 20 80 280 80 {lab=t1}
N 280 80 540 80 {lab=t1}
N 280 80 280 150 {lab=t1}
N 240 120 240 180 {lab=nbias}
N 280 210 280 360 {lab=vss}
N 280 180 400 180 {lab=vss}
N 400 180 400 360 {lab=vss}
N 20 -280 620 -280 {lab=dac_n}
N 620 -280 720 -280 {lab=dac_n}
N 720 -280 960 -280 {lab=dac_n}
N 960 -280 960 -400 {lab=dac_n}
N 960 -400 1200 -400 {lab=dac_n}
N 620 -280 620 -340 {lab=dac_n}
N 720 -280 720 -260 {lab=dac_n}
N 720 -200 720 360 {lab=vss}
N 540 -60 760 -60 {lab=dac_p}
N 760 -60 840 -60 {lab=dac_p}
N 840 -60 1040 -60 {lab=dac_p}
N 760 -60 760 40 {lab=dac_p}
N 840 -60 840 -40 {lab=dac_p}
N 840 20 840 360 {lab=vss}
N 1120 -560 1120 -510 {lab=vdd}
N 1640 -560 1640 -510 {lab=vdd}
N 1120 -450 1120 -320 {lab=#net1}
N 1120 -320 1120 -280 {lab=#net1}
N 1120 -280 1120 -30 {lab=#net1}
N 1120 -320 1200 -320 {lab=#net1}
N 1200 -400 1200 -380 {lab=dac_n}
N 1200 -400 1580 -400 {lab=dac_n}
N 1580 -400 1580 0 {lab=dac_n}
N 1580 0 1600 0 {lab=dac_n}
N 1040 -230 1040 -60 {lab=dac_p}
N 1040 -60 1040 0 {lab=dac_p}
N 1040 0 1080 0 {lab=dac_p}
N 1040 -230 1400 -230 {lab=dac_p}
N 1400 -170 1400 -130 {lab=#net2}
N 1400 -130 1640 -130 {lab=#net2}
N 1640 -450 1640 -130 {lab=#net2}
N 1640 -130 1640 -60 {lab=#net2}
N 1640 -60 1640 -30 {lab=#net2}
N 1120 0 1230 0 {lab=vss}
N 1640 0 1750 0 {lab=vss}
N 1120 30 1120 80 {lab=t2}
N 1640 30 1640 80 {lab=t2}
N 1120 80 1380 80 {lab=t2}
N 1380 80 1640 80 {lab=t2}
N 1380 80 1380 150 {lab=t2}
N 1340 120 1340 180 {lab=nbias}
N 1380 210 1380 360 {lab=vss}
N 1380 180 1500 180 {lab=vss}
N 1500 180 1500 360 {lab=vss}
N 1120 -280 1820 -280 {lab=#net1}
N 1820 -280 2060 -280 {lab=#net1}
N 2060 -280 2060 -400 {lab=#net1}
N 2060 -400 2300 -400 {lab=#net1}
N 1820 -280 1820 -260 {lab=#net1}
N 1820 -200 1820 360 {lab=vss}
N 1640 -60 1940 -60 {lab=#net2}
N 1940 -60 2140 -60 {lab=#net2}
N 1940 -60 1940 -40 {lab=#net2}
N 1940 20 1940 360 {lab=vss}
N 2220 -560 2220 -510 {lab=vdd}
N 2740 -560 2740 -510 {lab=vdd}
N 2220 -450 2220 -320 {lab=lo_n}
N 2220 -320 2220 -280 {lab=lo_n}
N 2220 -280 2220 -30 {lab=lo_n}
N 2220 -320 2300 -320 {lab=lo_n}
N 2300 -400 2300 -380 {lab=#net1}
N 2300 -400 2680 -400 {lab=#net1}
N 2680 -400 2680 0 {lab=#net1}
N 2680 0 2700 0 {lab=#net1}
N 2140 -230 2140 -60 {lab=#net2}
N 2140 -60 2140 0 {lab=#net2}
N 2140 0 2180 0 {lab=#net2}
N 2140 -230 2500 -230 {lab=#net2}
N 2500 -170 2500 -130 {lab=lo_p}
N 2500 -130 2740 -130 {lab=lo_p}
N 2740 -450 2740 -130 {lab=lo_p}
N 2740 -130 2740 -60 {lab=lo_p}
N 2740 -60 2740 -30 {lab=lo_p}
N 2220 0 2330 0 {lab=vss}
N 2740 0 2850 0 {lab=vss}
N 2220 30 2220 80 {lab=t3}
N 2740 30 2740 80 {lab=t3}
N 2220 80 2480 80 {lab=t3}
N 2480 80 2740 80 {lab=t3}
N 2480 80 2480 150 {lab=t3}
N 2440 120 2440 180 {lab=nbias}
N 2480 210 2480 360 {lab=vss}
N 2480 180 2600 180 {lab=vss}
N 2600 180 2600 360 {lab=vss}
N 2220 -280 2920 -280 {lab=lo_n}
N 2920 -280 3160 -280 {lab=lo_n}
N 2920 -280 2920 -260 {lab=lo_n}
N 2920 -200 2920 360 {lab=vss}
N 2740 -60 3040 -60 {lab=lo_p}
N 3040 -60 3160 -60 {lab=lo_p}
N 3040 -60 3040 -40 {lab=lo_p}
N 3040 20 3040 360 {lab=vss}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=la_p}
C {devices/ipin.sym} -300 -400 0 0 {name=p2 lab=la_n}
C {devices/iopin.sym} 760 40 0 0 {name=p3 lab=dac_p}
C {devices/iopin.sym} 620 -340 0 0 {name=p4 lab=dac_n}
C {devices/opin.sym} 3160 -60 0 0 {name=p5 lab=lo_p}
C {devices/opin.sym} 3160 -280 0 0 {name=p6 lab=lo_n}
C {devices/iopin.sym} -300 -560 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 360 0 1 {name=p8 lab=vss}
C {devices/ipin.sym} -300 120 0 0 {name=p9 lab=nbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 130 0 0 1 {name=l1 lab=vss}
T {W 40 lvt: gm 6.6 mS, Vgs low enough for a 0.9 V input} 35 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M2
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 650 0 0 1 {name=l2 lab=vss}
T {W 40: twin} 555 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 180 0 0 {name=M3
L=0.5
W=2
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 280 80 0 0 {name=l3 lab=t1}
T {40 x 2/0.5: 0.80 mA tail} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -480 0 0 {name=R1
W=1.41
L=2.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l4 lab=vss}
T {L 2.35, about 820 ohm: gain 5 with room for the DAC current} 35 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -480 0 0 {name=R2
W=1.41
L=2.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l5 lab=vss}
T {L 2.35: twin} 555 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {2 x 2 MIM: negative Miller} 315 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -350 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {2 x 2 MIM: twin} 200 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M4
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1230 0 0 1 {name=l6 lab=vss}
T {W 20 lvt: gm 5.5 mS} 1135 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 0 0 0 {name=M5
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1750 0 0 1 {name=l7 lab=vss}
T {W 20: twin} 1655 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 180 0 0 {name=M6
L=0.5
W=2
nf=1
mult=55
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 1380 80 0 0 {name=l8 lab=t2}
T {55 x 2/0.5: 1.10 mA tail} 1160 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 -480 0 0 {name=R3
W=1.41
L=3.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -480 0 0 {name=l9 lab=vss}
T {L 3.0, about 970 ohm: gain 4} 1135 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 -480 0 0 {name=R4
W=1.41
L=3.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1620 -480 0 0 {name=l10 lab=vss}
T {L 3.0: twin} 1655 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {2 x 2 MIM: negative Miller} 1415 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -350 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {2 x 2 MIM: twin} 1300 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=M7
L=0.15
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2330 0 0 1 {name=l11 lab=vss}
T {W 24 lvt: gm 8 mS into the slicers} 2235 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 0 0 0 {name=M8
L=0.15
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2850 0 0 1 {name=l12 lab=vss}
T {W 24: twin} 2755 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 180 0 0 {name=M9
L=0.5
W=2
nf=1
mult=80
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 2480 80 0 0 {name=l13 lab=t3}
T {80 x 2/0.5: 1.60 mA tail} 2260 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2220 -480 0 0 {name=R5
W=1.41
L=1.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 -480 0 0 {name=l14 lab=vss}
T {L 1.4, about 600 ohm: 1.9 Vppd when limiting} 2235 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2740 -480 0 0 {name=R6
W=1.41
L=1.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2720 -480 0 0 {name=l15 lab=vss}
T {L 1.4: twin} 2755 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -200 0 0 {name=C5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {2 x 2 MIM: negative Miller} 2515 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -350 0 0 {name=C6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {2 x 2 MIM: twin} 2400 -375 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 -10 0 0 {name=Cw1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 855 25 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 -230 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 735 -195 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 -10 0 0 {name=Cw3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 1955 25 0 0 0.2 0.2 {}
C {devices/capa.sym} 1820 -230 0 0 {name=Cw4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 1835 -195 0 0 0.2 0.2 {}
C {devices/capa.sym} 3040 -10 0 0 {name=Cw5
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 3055 25 0 0 0.2 0.2 {}
C {devices/capa.sym} 2920 -230 0 0 {name=Cw6
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 2935 -195 0 0 0.2 0.2 {}
