v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain detector: offset comparator, arming window, gain latch and hold_rst counter} 0 -130 0 0 0.4 0.4 {}
T {vset divider and bias} 0 -50 0 0 0.25 0.25 {}
T {trip current: 2/9 of vdd forced across RB, so the current scales as 1 / R} 560 -50 0 0 0.25 0.25 {}
T {comparator, hold against vref at the same common mode} 2900 -50 0 0 0.25 0.25 {}
T {gain logic} 3800 -50 0 0 0.25 0.25 {}
C {devices/ipin.sym} 2900 300 0 0 {name=p1 lab=hold}
C {devices/ipin.sym} 2320 110 0 0 {name=p2 lab=td_f}
C {devices/ipin.sym} 3800 740 0 0 {name=p3 lab=burst_rst}
C {devices/ipin.sym} 3800 500 0 0 {name=p4 lab=ck_e}
C {devices/opin.sym} 7800 340 0 0 {name=p5 lab=g_low}
C {devices/opin.sym} 7920 200 0 0 {name=p6 lab=g_low_b}
C {devices/opin.sym} 7680 580 0 0 {name=p7 lab=hold_rst}
C {devices/iopin.sym} 0 0 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 1100 0 1 {name=p9 lab=vss}
C {devices/ipin.sym} 290 960 0 0 {name=p10 lab=nbias}
N 0 0 100 0 {}
N 100 0 320 0 {}
N 320 0 730 0 {}
N 730 0 3020 0 {}
N 3020 0 3260 0 {}
N 3260 0 3440 0 {}
N 0 1100 80 1100 {}
N 80 1100 100 1100 {}
N 100 1100 380 1100 {}
N 380 1100 600 1100 {}
N 600 1100 860 1100 {}
N 860 1100 980 1100 {}
N 980 1100 1140 1100 {}
N 1140 1100 1460 1100 {}
N 1460 1100 1480 1100 {}
N 1480 1100 1600 1100 {}
N 1600 1100 1620 1100 {}
N 1620 1100 1740 1100 {}
N 1740 1100 1760 1100 {}
N 1760 1100 1880 1100 {}
N 1880 1100 1900 1100 {}
N 1900 1100 2100 1100 {}
N 2100 1100 2400 1100 {}
N 2400 1100 3140 1100 {}
N 3140 1100 3440 1100 {}
N 3440 1100 7620 1100 {}
N 7620 1100 7740 1100 {}
N 7740 1100 7860 1100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 70 0 0 {name=RD1
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {divider unit,
about 20 kOhm} 115 112 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 180 0 0 {name=RD2
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 290 0 0 {name=RD3
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 400 0 0 {name=RD4
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 510 0 0 {name=RD5
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 620 0 0 {name=RD6
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 730 0 0 {name=RD7
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 840 0 0 {name=RD8
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 950 0 0 {name=RD9
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {vset = 2 vdd / 9, 0.40 V at 1.8 V} 115 1000 0 0 0.2 0.2 {}
N 100 0 100 40 {}
N 100 100 100 150 {}
N 100 210 100 260 {}
N 100 320 100 370 {}
N 100 430 100 480 {}
N 100 540 100 590 {}
N 100 650 100 700 {}
N 100 760 100 790 {}
N 100 790 100 810 {}
N 100 870 100 920 {}
N 100 980 100 1100 {}
N 80 70 80 180 {}
N 80 180 80 290 {}
N 80 290 80 400 {}
N 80 400 80 510 {}
N 80 510 80 620 {}
N 80 620 80 730 {}
N 80 730 80 840 {}
N 80 840 80 950 {}
N 80 950 80 1100 {}
N 100 790 500 790 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=M1
L=0.5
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
T {10 uA} 385 1000 0 0 0.2 0.2 {}
N 290 960 340 960 {}
N 380 960 380 990 {}
N 380 990 380 1100 {}
N 380 160 380 930 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 100 0 1 {name=M2
L=0.5
W=2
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
T {diode, sized as M3} 390 125 0 0 0.2 0.2 {}
N 320 0 320 70 {}
N 320 100 320 70 {}
N 320 130 320 160 {}
N 320 160 380 160 {}
N 380 160 380 100 {}
N 360 100 380 100 {}
N 380 100 690 100 {}
C {sky130_fd_pr/pfet_01v8.sym} 710 100 0 0 {name=M3
L=0.5
W=2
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
T {10 uA tail} 740 140 0 0 0.2 0.2 {}
N 730 0 730 70 {}
N 730 100 730 70 {}
N 730 130 730 200 {}
N 600 200 730 200 {}
N 730 200 860 200 {}
N 600 200 600 270 {}
N 860 200 860 270 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 300 0 0 {name=M4
L=1
W=2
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
T {pmos pair: inputs near 0.4 V} 560 240 0 1 0.2 0.2 {}
N 600 300 680 300 {}
C {devices/lab_pin.sym} 680 300 0 1 {name=l1 lab=vdd}
N 500 790 500 300 {}
N 500 300 560 300 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 300 0 1 {name=M5
L=1
W=2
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
T {twin of M4} 900 240 0 0 0.2 0.2 {}
N 860 300 780 300 {}
C {devices/lab_pin.sym} 780 300 0 0 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 1 {name=M6
L=1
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
T {L 1 u: gain keeps sense
within 1 % of vset} 610 580 0 0 0.2 0.2 {}
N 600 330 600 420 {}
N 600 420 600 490 {}
N 600 420 700 420 {}
N 700 420 700 520 {}
N 640 520 700 520 {}
N 700 520 820 520 {}
N 600 520 600 550 {}
N 600 550 600 1100 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=M7
L=1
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
T {twin of M6} 870 560 0 0 0.2 0.2 {}
N 860 330 860 420 {}
N 860 420 860 490 {}
N 860 520 860 550 {}
N 860 550 860 1100 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 450 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {dominant pole
of the current loop} 990 495 0 0 0.2 0.2 {}
N 860 420 980 420 {}
N 980 420 1120 420 {}
N 980 480 980 1100 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 420 0 0 {name=M8
L=0.5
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
T {W 4 u: Vds sat about
0.1 V at 10 uA} 1170 340 0 0 0.2 0.2 {}
N 1160 420 1240 420 {}
C {devices/lab_pin.sym} 1240 420 0 1 {name=l3 lab=vss}
N 1160 80 1160 390 {}
N 1160 450 1160 470 {}
N 1160 470 1160 510 {}
N 1160 470 1080 470 {}
N 1080 470 1080 300 {}
N 1080 300 900 300 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 540 0 0 {name=RB1
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 620 0 0 {name=RB2
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 700 0 0 {name=RB3
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 780 0 0 {name=RB4
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 860 0 0 {name=RB5
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1160 570 1160 590 {}
N 1160 650 1160 670 {}
N 1160 730 1160 750 {}
N 1160 810 1160 830 {}
N 1160 890 1160 910 {}
N 1160 910 1320 910 {}
N 1320 910 1320 890 {}
N 1140 540 1140 620 {}
N 1140 620 1140 700 {}
N 1140 700 1140 780 {}
N 1140 780 1140 860 {}
N 1140 860 1140 1100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 860 2 1 {name=RB6
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 780 2 1 {name=RB7
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 700 2 1 {name=RB8
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 620 2 1 {name=RB9
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 540 2 1 {name=RB10
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {unit of RB and RT, about 4 kOhm} 1175 950 0 0 0.2 0.2 {}
N 1320 830 1320 810 {}
N 1320 750 1320 730 {}
N 1320 670 1320 650 {}
N 1320 590 1320 570 {}
N 1300 540 1300 620 {}
N 1300 620 1300 700 {}
N 1300 700 1300 780 {}
N 1300 780 1300 860 {}
N 1300 540 1300 500 {}
C {devices/lab_pin.sym} 1300 500 0 0 {name=l4 lab=vss}
T {hysteresis: RH adds 2.5 % to RB once tripped} 1480 440 0 0 0.2 0.2 {}
N 1320 510 1320 480 {}
N 1320 480 1480 480 {}
N 1480 480 1620 480 {}
N 1620 480 1760 480 {}
N 1760 480 1900 480 {}
N 1900 480 2100 480 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 620 0 0 {name=RH1
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {four units in
parallel: 9 mV} 1490 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 620 0 0 {name=RH2
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 620 0 0 {name=RH3
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 620 0 0 {name=RH4
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1480 480 1480 590 {}
N 1620 480 1620 590 {}
N 1760 480 1760 590 {}
N 1900 480 1900 590 {}
N 1480 650 1480 1100 {}
N 1620 650 1620 1100 {}
N 1760 650 1760 1100 {}
N 1900 650 1900 1100 {}
N 1460 620 1460 1100 {}
N 1600 620 1600 1100 {}
N 1740 620 1740 1100 {}
N 1880 620 1880 1100 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 620 0 0 {name=M9
L=0.15
W=8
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
C {devices/lab_pin.sym} 2060 620 0 0 {name=l5 lab=calm}
T {W 8 u: Ron well under RH, 1 kOhm} 2110 680 0 0 0.2 0.2 {}
N 2100 480 2100 590 {}
N 2100 620 2100 650 {}
N 2100 650 2100 1100 {}
T {reference ladder hung from td_f: RT equals RB, so the drop is vset} 2320 40 0 0 0.2 0.2 {}
N 2320 110 2420 110 {}
N 2420 110 2420 130 {}
N 2420 110 2550 110 {}
N 2550 110 2550 330 {}
N 2550 330 2630 330 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2630 300 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {200 fF across RT: vref
follows td_f and shrugs
off the pair's kick} 2560 370 0 0 0.2 0.2 {}
N 2630 270 2630 80 {}
N 1160 80 2630 80 {}
N 2630 80 2750 80 {}
N 2750 80 2870 80 {}
N 2750 130 2750 80 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 160 0 0 {name=RT1
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 240 0 0 {name=RT2
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 320 0 0 {name=RT3
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 400 0 0 {name=RT4
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 480 0 0 {name=RT5
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2420 190 2420 210 {}
N 2420 270 2420 290 {}
N 2420 350 2420 370 {}
N 2420 430 2420 450 {}
N 2420 510 2420 530 {}
N 2420 530 2750 530 {}
N 2750 530 2750 510 {}
N 2400 160 2400 240 {}
N 2400 240 2400 320 {}
N 2400 320 2400 400 {}
N 2400 400 2400 480 {}
N 2400 480 2400 1100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 480 2 1 {name=RT6
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 400 2 1 {name=RT7
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 320 2 1 {name=RT8
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 240 2 1 {name=RT9
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 160 2 1 {name=RT10
L=3.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2750 450 2750 430 {}
N 2750 370 2750 350 {}
N 2750 290 2750 270 {}
N 2750 210 2750 190 {}
N 2730 160 2730 240 {}
N 2730 240 2730 320 {}
N 2730 320 2730 400 {}
N 2730 400 2730 480 {}
N 2730 160 2700 160 {}
C {devices/lab_pin.sym} 2700 160 0 0 {name=l6 lab=vss}
N 2870 80 2870 240 {}
N 2870 240 3200 240 {}
N 3200 240 3200 300 {}
N 3200 300 3220 300 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 100 0 1 {name=M14
L=0.35
W=5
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
T {lvt diode, 50 uA} 2940 140 0 0 0.2 0.2 {}
N 3020 0 3020 70 {}
N 3020 100 3020 70 {}
N 3020 130 3020 180 {}
N 3020 180 3020 270 {}
N 3060 100 3140 100 {}
N 3140 100 3220 100 {}
N 3140 100 3140 180 {}
N 3020 180 3140 180 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 100 0 0 {name=M15
L=0.35
W=5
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
T {out falls as hold
drops below vref} 3270 140 0 0 0.2 0.2 {}
N 3260 0 3260 70 {}
N 3260 100 3260 70 {}
N 3260 130 3260 200 {}
N 3260 200 3260 270 {}
N 3260 200 3400 200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 300 0 0 {name=M12
L=0.35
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
T {lvt pair: works down to hold = 0.7 V} 3030 345 0 0 0.2 0.2 {}
N 2900 300 2980 300 {}
N 3020 300 3100 300 {}
C {devices/lab_pin.sym} 3100 300 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3240 300 0 0 {name=M13
L=0.35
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
T {twin of M12} 3270 345 0 0 0.2 0.2 {}
N 3260 300 3340 300 {}
C {devices/lab_pin.sym} 3340 300 0 1 {name=l8 lab=vss}
N 3020 330 3020 380 {}
N 3260 330 3260 380 {}
N 3020 380 3140 380 {}
N 3140 380 3260 380 {}
N 3140 380 3140 450 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 480 0 0 {name=M11
L=0.5
W=10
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
C {devices/lab_pin.sym} 3100 480 0 0 {name=l9 lab=nbias}
T {100 uA tail: latch delay} 3150 530 0 0 0.2 0.2 {}
N 3140 480 3140 510 {}
N 3140 510 3140 1100 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3420 200 0 0 {name=M16
L=0.35
W=5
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
T {twin of M14 against a 50 uA sink} 3450 250 0 0 0.2 0.2 {}
N 3440 0 3440 170 {}
N 3440 200 3440 170 {}
N 3440 230 3440 300 {}
N 3440 300 3440 370 {}
N 3440 300 3500 300 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 400 0 0 {name=M17
L=0.5
W=5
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
C {devices/lab_pin.sym} 3400 400 0 0 {name=l10 lab=nbias}
T {50 uA} 3450 445 0 0 0.2 0.2 {}
N 3440 400 3440 430 {}
N 3440 430 3440 1100 {}
C {sky130_stdcells/inv_1.sym} 3540 300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {squares up rise} 3500 345 0 0 0.2 0.2 {}
N 3580 300 3620 300 {}
N 3620 300 3620 400 {}
N 3620 300 3720 300 {}
C {devices/lab_wire.sym} 3720 300 0 0 {name=l11 lab=calm}
N 3720 300 5180 300 {}
C {sky130_stdcells/inv_1.sym} 3660 400 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {trip, for the benches} 3630 445 0 0 0.2 0.2 {}
N 3700 400 3740 400 {}
C {devices/lab_pin.sym} 3740 400 0 1 {name=l12 lab=trip}
T {arming window, three ck_e edges after burst_rst falls} 4050 460 0 0 0.2 0.2 {}
N 3800 740 3860 740 {}
N 3860 740 3860 660 {}
N 3860 660 3900 660 {}
N 3860 740 7370 740 {}
C {sky130_stdcells/inv_1.sym} 3940 660 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {run releases the flops} 3890 700 0 0 0.2 0.2 {}
N 3800 500 4090 500 {}
N 4090 500 4390 500 {}
N 4390 500 4690 500 {}
N 4690 500 5590 500 {}
N 5590 500 5870 500 {}
N 5870 500 6150 500 {}
N 6150 500 6430 500 {}
N 6430 500 6710 500 {}
N 6710 500 6990 500 {}
N 3980 660 4090 660 {}
N 4090 660 4390 660 {}
N 4390 660 4690 660 {}
N 4690 660 5590 660 {}
N 5590 660 5870 660 {}
N 5870 660 6150 660 {}
N 6150 660 6430 660 {}
N 6430 660 6710 660 {}
N 6710 660 6990 660 {}
C {sky130_stdcells/dfrtp_1.sym} 4200 580 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {dfrtp_1: ck_e rate only, minimum size} 4100 690 0 0 0.2 0.2 {}
N 4090 500 4090 560 {}
N 4090 560 4110 560 {}
N 4090 660 4090 600 {}
N 4090 600 4110 600 {}
N 4050 580 4110 580 {}
C {devices/lab_pin.sym} 4050 580 0 0 {name=l13 lab=vdd}
C {sky130_stdcells/dfrtp_1.sym} 4500 580 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 4390 500 4390 560 {}
N 4390 560 4410 560 {}
N 4390 660 4390 600 {}
N 4390 600 4410 600 {}
N 4290 560 4350 560 {}
N 4350 560 4350 580 {}
N 4350 580 4410 580 {}
C {devices/lab_wire.sym} 4350 580 0 0 {name=l14 lab=window1}
C {sky130_stdcells/dfrtp_1.sym} 4800 580 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 4690 500 4690 560 {}
N 4690 560 4710 560 {}
N 4690 660 4690 600 {}
N 4690 600 4710 600 {}
N 4590 560 4650 560 {}
N 4650 560 4650 580 {}
N 4650 580 4710 580 {}
C {sky130_stdcells/or2_1.sym} 5000 540 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {or2_1: one gate load} 4960 610 0 0 0.2 0.2 {}
N 4890 560 4940 560 {}
N 4920 520 4940 520 {}
C {devices/lab_pin.sym} 4920 520 0 0 {name=l15 lab=burst_rst}
N 5060 540 5080 540 {}
N 5080 540 5080 340 {}
N 5080 340 5130 340 {}
N 5130 340 5180 340 {}
C {devices/lab_wire.sym} 5130 340 0 0 {name=l16 lab=disarmed}
C {sky130_stdcells/nor2_1.sym} 5240 320 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {one gate from calm to the latch, for the latch delay} 5050 250 0 0 0.2 0.2 {}
N 5300 320 5360 320 {}
T {gain latch} 5380 90 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 5420 200 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {nor2_1: latch moves second on a set, off the g_low path} 5380 125 0 0 0.2 0.2 {}
N 5340 180 5360 180 {}
C {devices/lab_pin.sym} 5340 180 0 0 {name=l17 lab=burst_rst}
C {sky130_stdcells/nor2_2.sym} 5420 340 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {nor2_2 drives the inv_8} 5350 415 0 0 0.2 0.2 {}
N 5480 340 5500 340 {}
N 5500 340 5500 260 {}
N 5500 260 5340 260 {}
N 5340 260 5340 220 {}
N 5340 220 5360 220 {}
N 5500 340 5600 340 {}
N 5480 200 5560 200 {}
N 5560 200 5600 200 {}
N 5560 200 5560 400 {}
N 5560 400 5340 400 {}
N 5340 400 5340 360 {}
N 5340 360 5360 360 {}
N 5560 400 5560 440 {}
N 5560 440 5560 580 {}
N 5560 580 5610 580 {}
N 5560 440 7380 440 {}
C {sky130_stdcells/inv_8.sym} 5640 340 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_4.sym} 5640 200 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {inv_8 and inv_4 drive the routes to the TIA switches} 5600 260 0 0 0.2 0.2 {}
T {g_low is taken from latch_b, which moves first on a set} 5600 390 0 0 0.2 0.2 {}
N 5680 340 7740 340 {}
N 5680 200 7860 200 {}
T {hold_rst for six ck_e edges after the latch sets} 5700 470 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 5700 580 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {dfrtp_1: ck_e rate only, minimum size} 5620 690 0 0 0.2 0.2 {}
N 5590 500 5590 560 {}
N 5590 560 5610 560 {}
N 5590 660 5590 600 {}
N 5590 600 5610 600 {}
C {sky130_stdcells/dfrtp_1.sym} 5980 580 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 5870 500 5870 560 {}
N 5870 560 5890 560 {}
N 5870 660 5870 600 {}
N 5870 600 5890 600 {}
N 5790 560 5830 560 {}
N 5830 560 5830 580 {}
N 5830 580 5890 580 {}
C {devices/lab_wire.sym} 5830 580 0 0 {name=l18 lab=blank1}
C {sky130_stdcells/dfrtp_1.sym} 6260 580 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 6150 500 6150 560 {}
N 6150 560 6170 560 {}
N 6150 660 6150 600 {}
N 6150 600 6170 600 {}
N 6070 560 6110 560 {}
N 6110 560 6110 580 {}
N 6110 580 6170 580 {}
C {sky130_stdcells/dfrtp_1.sym} 6540 580 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 6430 500 6430 560 {}
N 6430 560 6450 560 {}
N 6430 660 6430 600 {}
N 6430 600 6450 600 {}
N 6350 560 6390 560 {}
N 6390 560 6390 580 {}
N 6390 580 6450 580 {}
C {sky130_stdcells/dfrtp_1.sym} 6820 580 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 6710 500 6710 560 {}
N 6710 560 6730 560 {}
N 6710 660 6710 600 {}
N 6710 600 6730 600 {}
N 6630 560 6670 560 {}
N 6670 560 6670 580 {}
N 6670 580 6730 580 {}
C {sky130_stdcells/dfrtp_1.sym} 7100 580 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 6990 500 6990 560 {}
N 6990 560 7010 560 {}
N 6990 660 6990 600 {}
N 6990 600 7010 600 {}
N 6910 560 6950 560 {}
N 6950 560 6950 580 {}
N 6950 580 7010 580 {}
C {sky130_stdcells/inv_1.sym} 7280 560 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {inv_1: one gate load} 7230 600 0 0 0.2 0.2 {}
N 7190 560 7240 560 {}
N 7320 560 7350 560 {}
N 7350 560 7350 580 {}
N 7350 580 7400 580 {}
C {sky130_stdcells/a21o_2.sym} 7480 580 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {a21o_2 drives the route to level_det} 7400 690 0 0 0.2 0.2 {}
N 7380 440 7380 540 {}
N 7380 540 7400 540 {}
N 7370 740 7370 620 {}
N 7370 620 7400 620 {}
N 7560 580 7620 580 {}
N 7620 580 7680 580 {}
T {wire loads} 7620 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 7620 640 0 0 {name=Cw3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
T {est. wire load, route to level_det} 7605 640 0 1 0.2 0.2 {}
N 7620 580 7620 610 {}
N 7620 670 7620 1100 {}
C {devices/capa.sym} 7740 400 0 0 {name=Cw1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
T {est. wire load, route to the TIA switches} 7725 395 0 1 0.2 0.2 {}
N 7740 340 7800 340 {}
N 7740 340 7740 370 {}
N 7740 430 7740 1100 {}
C {devices/capa.sym} 7860 260 0 0 {name=Cw2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
T {est. wire load, route to the TIA switches} 7845 255 0 1 0.2 0.2 {}
N 7860 200 7920 200 {}
N 7860 200 7860 230 {}
N 7860 290 7860 1100 {}
