v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three-stage burst-mode TIA: main (left) and matched dummy (right)} -500 -1520 0 0 0.6 0.6 {}
T {main amplifier} -500 -1390 0 0 0.5 0.5 {}
T {input bleeds} -280 40 0 0 0.3 0.3 {}
T {stage 1} 520 -445 0 0 0.3 0.3 {}
T {stage 1 load at low gain} 820 -560 0 0 0.3 0.3 {}
T {stage 2, switched degeneration} 1020 -480 0 0 0.3 0.3 {}
T {compensation at x2, low gain only} 1960 40 0 0 0.3 0.3 {}
T {stage 3} 2815 -445 0 0 0.3 0.3 {}
T {feedback: RF, and the switched branch at low gain} 1340 -1150 0 0 0.3 0.3 {}
T {compression of a strong 1, low gain only} 1660 -625 0 0 0.3 0.3 {}
N -500 -1200 500 -1200 {}
N 500 -1200 800 -1200 {}
N 800 -1200 1300 -1200 {}
N 1300 -1200 2800 -1200 {}
N -500 600 -300 600 {}
N -300 600 0 600 {}
N 0 600 500 600 {}
N 500 600 1300 600 {}
N 1300 600 1600 600 {}
N 1600 600 1900 600 {}
N 1900 600 2800 600 {}
N -500 0 -300 0 {}
N -300 0 0 0 {}
N 0 0 300 0 {}
N 300 0 460 0 {}
N -300 0 -300 120 {}
N -300 180 -300 600 {}
N 0 0 0 120 {}
N 0 180 0 250 {}
N 0 310 0 600 {}
N 0 280 110 280 {}
N 300 -680 300 0 {}
N 300 -800 300 -680 {}
N 500 30 500 600 {}
N 500 0 610 0 {}
N 500 -1200 500 -330 {}
N 500 -270 500 -250 {}
N 500 -250 500 -60 {}
N 500 -60 500 -30 {}
N 800 -1200 800 -500 {}
N 800 -470 910 -470 {}
N 800 -440 800 -330 {}
N 800 -270 800 -250 {}
N 500 -250 800 -250 {}
N 800 -250 970 -250 {}
N 1030 -250 1300 -250 {}
N 500 -60 1180 -60 {}
N 1180 -60 1180 0 {}
N 1180 0 1260 0 {}
N 1300 -1200 1300 -330 {}
N 1300 -270 1300 -250 {}
N 1300 -250 1300 -60 {}
N 1300 -60 1300 -30 {}
N 1300 0 1410 0 {}
N 1300 30 1300 90 {}
N 1300 150 1300 210 {}
N 1300 210 1300 270 {}
N 1300 330 1300 600 {}
N 1300 210 1600 210 {}
N 1600 210 1600 270 {}
N 1600 330 1600 600 {}
N 1600 300 1710 300 {}
N 1300 -60 1640 -60 {}
N 1640 -60 1900 -60 {}
N 1900 -60 2600 -60 {}
N 1900 -60 1900 90 {}
N 1900 150 1900 250 {}
N 1900 310 1900 600 {}
N 1900 280 2010 280 {}
N 2600 -250 2600 -60 {}
N 2600 -60 2600 0 {}
N 2600 0 2760 0 {}
N 2600 -250 2670 -250 {}
N 2730 -250 2800 -250 {}
N 2800 -1200 2800 -330 {}
N 2800 -270 2800 -250 {}
N 2800 -250 2800 -120 {}
N 2800 -120 2800 -30 {}
N 2800 30 2800 600 {}
N 2800 0 2910 0 {}
N 2800 -120 3100 -120 {}
N 3100 -120 3300 -120 {}
N 3100 -480 3100 -120 {}
N 3100 -1000 3100 -480 {}
N 1450 -1000 2100 -1000 {}
N 2100 -1000 2400 -1000 {}
N 2400 -1000 3100 -1000 {}
N 1450 -1000 1450 -980 {}
N 1450 -920 1450 -800 {}
N 2100 -1000 2100 -980 {}
N 2100 -920 2100 -900 {}
N 2400 -1000 2400 -980 {}
N 2400 -920 2400 -900 {}
N 1640 -900 1790 -900 {}
N 1790 -900 1940 -900 {}
N 1940 -900 2100 -900 {}
N 2100 -900 2400 -900 {}
N 1640 -900 1640 -860 {}
N 1940 -900 1940 -860 {}
N 1640 -830 1750 -830 {}
N 1940 -830 2050 -830 {}
N 300 -800 1450 -800 {}
N 1450 -800 1640 -800 {}
N 1640 -800 1940 -800 {}
N 300 -680 2220 -680 {}
N 2220 -680 2220 -570 {}
N 2220 -540 2330 -540 {}
N 2220 -510 2220 -480 {}
N 2220 -480 3100 -480 {}
N 1640 -540 1640 -430 {}
N 1640 -540 1940 -540 {}
N 1940 -540 2180 -540 {}
N 1940 -540 1940 -430 {}
N 1640 -370 1640 -60 {}
N 1640 -400 1750 -400 {}
N 1940 -400 2050 -400 {}
N 1940 -370 1940 -330 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 3300 -120 0 0 {name=p2 lab=ta}
C {devices/opin.sym} 7400 -120 0 0 {name=p3 lab=td}
C {devices/ipin.sym} -500 300 0 0 {name=p4 lab=g_low}
C {devices/ipin.sym} -500 360 0 0 {name=p5 lab=g_low_b}
C {devices/iopin.sym} -500 -1200 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -500 600 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 150 0 0 {name=RBH
W=1
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -320 150 0 0 {name=l1 lab=vss}
T {33 kohm: 24 uA bleed lifts the dark level
70 mV above in, adds 26 nA rms} -285 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=RB
W=1
L=3.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l2 lab=vss}
T {1.6 kohm at low gain: 0.45 mA bleed
lifts the 1 level of a 1.6 mA burst} 90 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 280 0 0 {name=MB
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 280 0 0 {name=l3 lab=g_low}
C {devices/lab_pin.sym} 110 280 0 1 {name=l4 lab=vss}
T {W 4 u: 200 ohm switch, noise at
low gain does not matter} 20 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M1
L=0.2
W=160
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 610 0 0 1 {name=l5 lab=vss}
T {W 160 u L 0.2 u: gm 28 mS for noise,
its Miller cap damps the bond-wire mode} 520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -300 0 0 {name=R1
W=4.4
L=3.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l6 lab=vss}
T {353 ohm: M1 at 1.8 mA
with x1 near 1.15 V} 515 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -470 0 0 {name=MU1
L=0.15
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -470 0 0 {name=l7 lab=g_low_b}
C {devices/lab_pin.sym} 910 -470 0 1 {name=l8 lab=vdd}
T {W 20 u: 160 ohm switch to vdd} 820 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -300 0 0 {name=RU1
W=4
L=1.27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l9 lab=vss}
T {200 ohm: x1 load 130 ohm at low gain,
also feeds M1 while M2 is degenerated} 890 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -250 1 0 {name=RP2
W=1
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l10 lab=vss}
T {8.5 kohm local shunt: trims stage
gain, widens x2} 1060 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -300 0 0 {name=R2
W=2
L=2.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l11 lab=vss}
T {600 ohm: 1.7 mA, x2 free to rise
when M2 turns off} 1315 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 0 0 0 {name=M2
L=0.15
W=14
nf=2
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
C {devices/lab_pin.sym} 1410 0 0 1 {name=l12 lab=vss}
T {lvt W 14 u} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 120 0 0 {name=RS2
W=10
L=0.65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l13 lab=vss}
T {60 ohm at both gains: less gain spread
with temperature, margin at -40 C} 1390 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=RT2
W=16
L=1.76
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l14 lab=vss}
T {60 ohm more at low gain, small enough to
keep M2 saturated at ff, 95 C} 1315 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 300 0 0 {name=MS2
L=0.15
W=30
nf=2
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
C {devices/lab_pin.sym} 1560 300 0 0 {name=l15 lab=g_low_b}
C {devices/lab_pin.sym} 1710 300 0 1 {name=l16 lab=vss}
T {lvt W 30 u: shorts RT2 at high gain} 1620 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 120 0 0 {name=CL2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {300 fF at x2 in low gain only:
loop gain at 9 GHz below 0.5, and
no less low-gain bandwidth when hot} 2030 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 280 0 0 {name=MSC2
L=0.15
W=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 280 0 0 {name=l17 lab=g_low}
C {devices/lab_pin.sym} 2010 280 0 1 {name=l18 lab=vss}
T {W 3.5 u, ground side, full gate drive:
its on-resistance in series with CL2
sets the low-gain zero: 50 deg cold
with the front end on ta} 1920 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -250 1 0 {name=RP3
W=1
L=12.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -270 0 1 {name=l19 lab=vss}
T {4.5 kohm local shunt: pole
splitting, bandwidth 1.2 GHz at ss} 2400 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -300 0 0 {name=R3
W=2
L=3.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l20 lab=vss}
T {683 ohm: 1.4 mA, less for M3
to sink when ta is low} 2815 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 0 0 0 {name=M3
L=0.15
W=28
nf=2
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
C {devices/lab_pin.sym} 2910 0 0 1 {name=l21 lab=vss}
T {lvt W 28 u: sinks 3.4 mA at ta 0.31 V
under a 1.6 mA burst at tt} 2820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1450 -950 0 0 {name=RF
W=1
L=8.06
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1430 -950 0 0 {name=l22 lab=vss}
T {RF 3.0 kohm} 1465 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -830 0 0 {name=MSWN
L=0.15
W=40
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
C {devices/lab_pin.sym} 1600 -830 0 0 {name=l23 lab=g_low}
C {devices/lab_pin.sym} 1750 -830 0 1 {name=l24 lab=vss}
T {lvt W 40 u: 47 ohm at tt, at most 16 %
of the branch under a 1.6 mA burst} 1660 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -830 2 1 {name=MSWP
L=0.35
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -830 0 0 {name=l25 lab=g_low_b}
C {devices/lab_pin.sym} 2050 -830 0 1 {name=l26 lab=vdd}
T {lvt W 8 u: carries the branch while
in is high after an overload} 1960 -780 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1790 -900 0 0 {name=l27 lab=fs}
C {sky130_fd_pr/res_high_po.sym} 2100 -950 0 0 {name=RSW
W=2
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 -950 0 0 {name=l28 lab=vss}
T {520 ohm, with the switch about
570 ohm: Zt 0.14 of the
high-gain Zt} 2190 -985 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -950 0 0 {name=CSW model=cap_mim_m3_1 W=9.3 L=9.3 MF=1 spiceprefix=X}
T {180 fF across RSW: phase lead at the
low-gain crossover, 53 deg at ss, -40 C} 2495 -985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -540 0 0 {name=MC
L=0.15
W=4
nf=1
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
C {devices/lab_pin.sym} 2330 -540 0 1 {name=l29 lab=vss}
T {lvt W 4 u: off while x2 is below in and
ta, carries the burst from in to ta as
x2 rises above it, so M3 keeps headroom
to 2 mA} 2390 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -400 2 1 {name=MCP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -400 0 0 {name=l30 lab=g_low_b}
C {devices/lab_pin.sym} 1750 -400 0 1 {name=l31 lab=vdd}
T {passes x2 at low gain, so the gate of MC
puts no Miller load across stage 3 at
high gain} 1660 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -400 0 0 {name=MCD
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l32 lab=g_low_b}
C {devices/lab_pin.sym} 2050 -400 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1940 -330 0 0 {name=l34 lab=vss}
T {holds MC off at high gain} 1960 -365 0 0 0.2 0.2 {}
T {dummy amplifier, drawn as the main one} 3450 -1390 0 0 0.5 0.5 {}
T {pad copy at the dummy input} 3450 -200 0 0 0.3 0.3 {}
T {input bleeds} 3820 40 0 0 0.3 0.3 {}
T {stage 1} 4620 -445 0 0 0.3 0.3 {}
T {stage 1 load at low gain} 4920 -560 0 0 0.3 0.3 {}
T {stage 2, switched degeneration} 5120 -480 0 0 0.3 0.3 {}
T {compensation at x2, low gain only} 6060 40 0 0 0.3 0.3 {}
T {stage 3} 6915 -445 0 0 0.3 0.3 {}
T {feedback: RF, and the switched branch at low gain} 5440 -1150 0 0 0.3 0.3 {}
T {compression of a strong 1, low gain only} 5760 -625 0 0 0.3 0.3 {}
N 2800 -1200 4600 -1200 {}
N 4600 -1200 4900 -1200 {}
N 4900 -1200 5400 -1200 {}
N 5400 -1200 6900 -1200 {}
N 2800 600 3500 600 {}
N 3500 600 3800 600 {}
N 3800 600 4100 600 {}
N 4100 600 4600 600 {}
N 4600 600 5400 600 {}
N 5400 600 5700 600 {}
N 5700 600 6000 600 {}
N 6000 600 6900 600 {}
N 3500 -50 3500 -120 {}
N 3500 -120 3650 -120 {}
N 3650 -120 3650 -90 {}
N 3500 10 3500 600 {}
N 3650 -30 3650 0 {}
N 3650 0 3800 0 {}
N 3800 0 4100 0 {}
N 4100 0 4400 0 {}
N 4400 0 4560 0 {}
N 3800 0 3800 120 {}
N 3800 180 3800 600 {}
N 4100 0 4100 120 {}
N 4100 180 4100 250 {}
N 4100 310 4100 600 {}
N 4100 280 4210 280 {}
N 4400 -680 4400 0 {}
N 4400 -800 4400 -680 {}
N 4600 30 4600 600 {}
N 4600 0 4710 0 {}
N 4600 -1200 4600 -330 {}
N 4600 -270 4600 -250 {}
N 4600 -250 4600 -60 {}
N 4600 -60 4600 -30 {}
N 4900 -1200 4900 -500 {}
N 4900 -470 5010 -470 {}
N 4900 -440 4900 -330 {}
N 4900 -270 4900 -250 {}
N 4600 -250 4900 -250 {}
N 4900 -250 5070 -250 {}
N 5130 -250 5400 -250 {}
N 4600 -60 5280 -60 {}
N 5280 -60 5280 0 {}
N 5280 0 5360 0 {}
N 5400 -1200 5400 -330 {}
N 5400 -270 5400 -250 {}
N 5400 -250 5400 -60 {}
N 5400 -60 5400 -30 {}
N 5400 0 5510 0 {}
N 5400 30 5400 90 {}
N 5400 150 5400 210 {}
N 5400 210 5400 270 {}
N 5400 330 5400 600 {}
N 5400 210 5700 210 {}
N 5700 210 5700 270 {}
N 5700 330 5700 600 {}
N 5700 300 5810 300 {}
N 5400 -60 5740 -60 {}
N 5740 -60 6000 -60 {}
N 6000 -60 6700 -60 {}
N 6000 -60 6000 90 {}
N 6000 150 6000 250 {}
N 6000 310 6000 600 {}
N 6000 280 6110 280 {}
N 6700 -250 6700 -60 {}
N 6700 -60 6700 0 {}
N 6700 0 6860 0 {}
N 6700 -250 6770 -250 {}
N 6830 -250 6900 -250 {}
N 6900 -1200 6900 -330 {}
N 6900 -270 6900 -250 {}
N 6900 -250 6900 -120 {}
N 6900 -120 6900 -30 {}
N 6900 30 6900 600 {}
N 6900 0 7010 0 {}
N 6900 -120 7200 -120 {}
N 7200 -120 7400 -120 {}
N 7200 -480 7200 -120 {}
N 7200 -1000 7200 -480 {}
N 5550 -1000 6200 -1000 {}
N 6200 -1000 6500 -1000 {}
N 6500 -1000 7200 -1000 {}
N 5550 -1000 5550 -980 {}
N 5550 -920 5550 -800 {}
N 6200 -1000 6200 -980 {}
N 6200 -920 6200 -900 {}
N 6500 -1000 6500 -980 {}
N 6500 -920 6500 -900 {}
N 5740 -900 6040 -900 {}
N 6040 -900 6200 -900 {}
N 6200 -900 6500 -900 {}
N 5740 -900 5740 -860 {}
N 6040 -900 6040 -860 {}
N 5740 -830 5850 -830 {}
N 6040 -830 6150 -830 {}
N 4400 -800 5550 -800 {}
N 5550 -800 5740 -800 {}
N 5740 -800 6040 -800 {}
N 4400 -680 6320 -680 {}
N 6320 -680 6320 -570 {}
N 6320 -540 6430 -540 {}
N 6320 -510 6320 -480 {}
N 6320 -480 7200 -480 {}
N 5740 -540 5740 -430 {}
N 5740 -540 6040 -540 {}
N 6040 -540 6280 -540 {}
N 6040 -540 6040 -430 {}
N 5740 -370 5740 -60 {}
N 5740 -400 5850 -400 {}
N 6040 -400 6150 -400 {}
N 6040 -370 6040 -330 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -20 0 0 {name=CDD model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
T {1.0 pF: photodiode 0.8 pF
plus pad 0.22 pF} 3515 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3650 -60 0 0 {name=RDD
W=5
L=1.0
model=res_generic_po
spiceprefix=X
mult=1}
T {Rd 10 ohm, as in rx_pad} 3665 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 150 0 0 {name=RDBH
W=1
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3780 150 0 0 {name=l35 lab=vss}
T {same as RBH} 3815 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4100 150 0 0 {name=RDB
W=1
L=3.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4080 150 0 0 {name=l36 lab=vss}
T {same as RB} 4190 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 280 0 0 {name=MDB
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4060 280 0 0 {name=l37 lab=g_low}
C {devices/lab_pin.sym} 4210 280 0 1 {name=l38 lab=vss}
T {same as MB} 4120 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4580 0 0 0 {name=MD1
L=0.2
W=160
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4710 0 0 1 {name=l39 lab=vss}
T {same as M1} 4620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4600 -300 0 0 {name=RD1
W=4.4
L=3.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4580 -300 0 0 {name=l40 lab=vss}
T {same as R1} 4615 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4880 -470 0 0 {name=MDU1
L=0.15
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4860 -470 0 0 {name=l41 lab=g_low_b}
C {devices/lab_pin.sym} 5010 -470 0 1 {name=l42 lab=vdd}
T {same as MU1} 4920 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4900 -300 0 0 {name=RDU1
W=4
L=1.27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4880 -300 0 0 {name=l43 lab=vss}
T {same as RU1} 4990 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5100 -250 1 0 {name=RDP2
W=1
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5100 -270 0 1 {name=l44 lab=vss}
T {same as RP2} 5160 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 -300 0 0 {name=RD2
W=2
L=2.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5380 -300 0 0 {name=l45 lab=vss}
T {same as R2} 5415 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5380 0 0 0 {name=MD2
L=0.15
W=14
nf=2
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
C {devices/lab_pin.sym} 5510 0 0 1 {name=l46 lab=vss}
T {same as M2} 5420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 120 0 0 {name=RDS2
W=10
L=0.65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5380 120 0 0 {name=l47 lab=vss}
T {same as RS2} 5490 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 300 0 0 {name=RDT2
W=16
L=1.76
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5380 300 0 0 {name=l48 lab=vss}
T {same as RT2} 5415 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5680 300 0 0 {name=MDS2
L=0.15
W=30
nf=2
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
C {devices/lab_pin.sym} 5660 300 0 0 {name=l49 lab=g_low_b}
C {devices/lab_pin.sym} 5810 300 0 1 {name=l50 lab=vss}
T {same as MS2} 5720 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 120 0 0 {name=CDL2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {same as CL2} 6100 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5980 280 0 0 {name=MDSC2
L=0.15
W=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5960 280 0 0 {name=l51 lab=g_low}
C {devices/lab_pin.sym} 6110 280 0 1 {name=l52 lab=vss}
T {same as MSC2} 6020 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6800 -250 1 0 {name=RDP3
W=1
L=12.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6800 -270 0 1 {name=l53 lab=vss}
T {same as RP3} 6620 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6900 -300 0 0 {name=RD3
W=2
L=3.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6880 -300 0 0 {name=l54 lab=vss}
T {same as R3} 6915 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6880 0 0 0 {name=MD3
L=0.15
W=28
nf=2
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
C {devices/lab_pin.sym} 7010 0 0 1 {name=l55 lab=vss}
T {same as M3} 6920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5550 -950 0 0 {name=RDF
W=1
L=8.06
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5530 -950 0 0 {name=l56 lab=vss}
T {same as RF} 5565 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5720 -830 0 0 {name=MDSWN
L=0.15
W=40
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
C {devices/lab_pin.sym} 5700 -830 0 0 {name=l57 lab=g_low}
C {devices/lab_pin.sym} 5850 -830 0 1 {name=l58 lab=vss}
T {same as MSWN} 5760 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6020 -830 2 1 {name=MDSWP
L=0.35
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6000 -830 0 0 {name=l59 lab=g_low_b}
C {devices/lab_pin.sym} 6150 -830 0 1 {name=l60 lab=vdd}
T {same as MSWP} 6060 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6200 -950 0 0 {name=RDSW
W=2
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6180 -950 0 0 {name=l61 lab=vss}
T {same as RSW} 6290 -985 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6500 -950 0 0 {name=CDSW model=cap_mim_m3_1 W=9.3 L=9.3 MF=1 spiceprefix=X}
T {same as CSW} 6595 -985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 -540 0 0 {name=MDC
L=0.15
W=4
nf=1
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
C {devices/lab_pin.sym} 6430 -540 0 1 {name=l62 lab=vss}
T {same as MC} 6480 -548 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5720 -400 2 1 {name=MDCP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5700 -400 0 0 {name=l63 lab=g_low_b}
C {devices/lab_pin.sym} 5850 -400 0 1 {name=l64 lab=vdd}
T {same as MCP} 5760 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6020 -400 0 0 {name=MDCD
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6000 -400 0 0 {name=l65 lab=g_low_b}
C {devices/lab_pin.sym} 6150 -400 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 6040 -330 0 0 {name=l67 lab=vss}
T {same as MCD} 6060 -365 0 0 0.2 0.2 {}
