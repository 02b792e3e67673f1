v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level detector: matched PMOS followers, closed-loop bottom hold, threshold divider} 100 -340 0 0 0.6 0.6 {}
T {M3, M5 and M7 run at the same current density, so their Vsg cancels in la_p - la_n.} 100 -260 0 0 0.35 0.35 {}
T {bias} 160 -160 0 0 0.4 0.4 {}
T {track switch and hold capacitor} 500 -160 0 0 0.4 0.4 {}
T {bottom-hold loop: the pair compares held with ta, pull takes the excess of the ta side, a bleed gives it a resting point} 1480 -160 0 0 0.4 0.4 {}
T {matched followers} 2700 -160 0 0 0.4 0.4 {}
T {threshold divider, wire loads} 3900 -160 0 0 0.4 0.4 {}
T {W 10 u lvt: Vsg about 0.7 V leaves
0.35 V for the sources at tt, 0.15 V
at ss, -40 C, 1.71 V} 270 100 0 1 0.2 0.2 {}
T {W 4 u: 40 uA,
twice the bias diode} 290 690 0 0 0.2 0.2 {}
T {minimum inverter} 590 388 0 0 0.2 0.2 {}
T {minimum inverter} 590 528 0 0 0.2 0.2 {}
T {same W as M9 so
their injection cancels} 850 448 0 0 0.2 0.2 {}
T {W 1 u} 1130 448 0 0 0.2 0.2 {}
T {7 x 7 um MIM, about 0.1 pF:
a loud burst trips the gain
inside its window} 1275 640 0 0 0.2 0.2 {}
T {9:5 sink, same L as M18: the pair's
imbalance, nothing while ta is above held} 1590 690 0 1 0.2 0.2 {}
T {parks the loop while
the switch tracks ta} 1810 690 0 0 0.2 0.2 {}
T {standard Vt: at the bleed's
nanoamperes pull rests about
0.1 V higher than on lvt, so M17
is nearer saturation when hot;
L 0.2 u: the sink ratio's
mismatch moves the held bottom
against the dark trim} 2050 690 0 1 0.2 0.2 {}
T {1:1, so a balanced pair
leaves M18 dark} 2270 690 0 1 0.2 0.2 {}
T {L 1 u: output resistance, so the
resting offset moves little as
the sink current falls to the bleed} 2530 690 0 0 0.2 0.2 {}
T {twin of M14} 2290 448 0 0 0.2 0.2 {}
T {16 u lvt pair: works down to
ta = 0.18 V; twice the gm of 8 u
charges pull sooner on the preamble} 2530 448 0 0 0.2 0.2 {}
T {2 x M2: 80 uA} 2410 98 0 0 0.2 0.2 {}
T {feedforward across Cgs:
lifts the LA-loaded pole
above 5 GHz} 2690 270 0 1 0.2 0.2 {}
T {20 x M2: 800 uA} 2950 28 0 0 0.2 0.2 {}
T {12 x 10 u lvt, bulk on source:
6.7 uA/um, 5 GHz at ss
into the LA} 2950 448 0 0 0.2 0.2 {}
T {same for the
td follower} 3215 310 0 0 0.2 0.2 {}
T {5 x M2: 200 uA} 3350 28 0 0 0.2 0.2 {}
T {quarter of M3 at
the same density} 3350 448 0 0 0.2 0.2 {}
T {twin of C7} 3675 340 0 0 0.2 0.2 {}
T {twin of M6} 3790 28 0 0 0.2 0.2 {}
T {twin of M5} 3790 448 0 0 0.2 0.2 {}
T {L 15 u: 16 kOhm, divider
load 1.2 % of swing, tau 1.1 UI} 4055 322 0 0 0.2 0.2 {}
T {twin of R1} 4055 552 0 0 0.2 0.2 {}
T {about 50 fF: holds la_n
against the LA input's
feedthrough, tau about 1.5 UI} 4455 600 0 0 0.2 0.2 {}
T {est. wire load,
runs to gain_det} 4215 722 0 0 0.2 0.2 {}
T {est. wire load} 4695 722 0 0 0.2 0.2 {}
T {est. wire load,
runs to gain_det} 4875 722 0 0 0.2 0.2 {}
T {est. wire load} 5055 722 0 0 0.2 0.2 {}
N 100 -60 280 -60 {}
N 280 -60 580 -60 {}
N 580 -60 1420 -60 {}
N 1420 -60 1540 -60 {}
N 1540 -60 2400 -60 {}
N 2400 -60 2940 -60 {}
N 2940 -60 3340 -60 {}
N 3340 -60 3780 -60 {}
N 100 840 280 840 {}
N 280 840 580 840 {}
N 580 840 1260 840 {}
N 1260 840 1600 840 {}
N 1600 840 1800 840 {}
N 1800 840 2060 840 {}
N 2060 840 2280 840 {}
N 2280 840 2520 840 {}
N 2520 840 2940 840 {}
N 2940 840 3340 840 {}
N 3340 840 3780 840 {}
N 3780 840 4200 840 {}
N 4200 840 4440 840 {}
N 4440 840 4680 840 {}
N 4680 840 4860 840 {}
N 4860 840 5040 840 {}
N 340 -10 2340 -10 {}
N 2340 -10 2880 -10 {}
N 2880 -10 3280 -10 {}
N 3280 -10 3720 -10 {}
N 280 -60 280 40 {}
N 280 70 280 40 {}
N 280 100 280 120 {}
N 280 120 340 120 {}
N 340 120 340 70 {}
N 340 70 320 70 {}
N 340 70 340 -10 {}
N 280 120 280 630 {}
N 280 660 280 690 {}
N 280 690 280 840 {}
N 60 660 240 660 {}
N 580 -60 580 330 {}
N 580 360 580 330 {}
N 580 390 580 420 {}
N 580 420 580 470 {}
N 580 420 780 420 {}
N 580 500 580 530 {}
N 580 530 580 840 {}
N 540 360 520 360 {}
N 520 360 520 500 {}
N 520 500 540 500 {}
N 520 500 520 760 {}
N 60 760 520 760 {}
N 520 760 1060 760 {}
N 1060 760 1740 760 {}
N 60 250 820 250 {}
N 820 250 1120 250 {}
N 1120 250 2220 250 {}
N 2220 250 2700 250 {}
N 2700 250 2800 250 {}
N 820 250 820 390 {}
N 1120 250 1120 390 {}
N 820 450 820 520 {}
N 820 520 1120 520 {}
N 1120 450 1120 520 {}
N 1120 520 1260 520 {}
N 1260 520 1540 520 {}
N 1540 520 1600 520 {}
N 1600 520 2460 520 {}
N 2460 520 3560 520 {}
N 820 420 850 420 {}
N 1120 420 1150 420 {}
N 1080 420 1060 420 {}
N 1060 420 1060 760 {}
N 1260 520 1260 570 {}
N 1260 630 1260 840 {}
N 1600 630 1600 520 {}
N 1600 660 1600 690 {}
N 1600 690 1600 840 {}
N 1640 660 1660 660 {}
N 1660 660 1660 580 {}
N 1800 630 1800 580 {}
N 1800 660 1800 690 {}
N 1800 690 1800 840 {}
N 1760 660 1740 660 {}
N 1740 660 1740 760 {}
N 2060 630 2060 580 {}
N 2100 660 2120 660 {}
N 2120 660 2120 580 {}
N 2060 660 2060 690 {}
N 2060 690 2060 840 {}
N 2280 660 2280 690 {}
N 2280 690 2280 840 {}
N 1660 580 1800 580 {}
N 1800 580 2060 580 {}
N 2060 580 2120 580 {}
N 2120 580 2280 580 {}
N 2280 450 2280 580 {}
N 2280 580 2280 630 {}
N 2280 420 2310 420 {}
N 2220 250 2220 420 {}
N 2220 420 2240 420 {}
N 2400 -60 2400 40 {}
N 2400 70 2400 40 {}
N 2400 100 2400 340 {}
N 2360 70 2340 70 {}
N 2340 70 2340 -10 {}
N 2280 390 2280 340 {}
N 2280 340 2400 340 {}
N 2400 340 2520 340 {}
N 2520 340 2520 390 {}
N 2520 420 2550 420 {}
N 2480 420 2460 420 {}
N 2460 420 2460 520 {}
N 2520 450 2520 600 {}
N 2520 600 2520 630 {}
N 2520 600 2440 600 {}
N 2440 600 2440 660 {}
N 2320 660 2440 660 {}
N 2440 660 2480 660 {}
N 2520 660 2520 690 {}
N 2520 690 2520 840 {}
N 2940 -60 2940 40 {}
N 2940 70 2940 40 {}
N 2900 70 2880 70 {}
N 2880 70 2880 -10 {}
N 2940 420 2940 390 {}
N 2940 450 2940 840 {}
N 2940 100 2940 150 {}
N 2940 150 2940 330 {}
N 2940 330 2940 390 {}
N 2700 250 2700 420 {}
N 2700 420 2900 420 {}
N 2800 310 2800 330 {}
N 2800 330 2940 330 {}
N 2940 150 5040 150 {}
N 5040 150 5120 150 {}
N 5040 150 5040 670 {}
N 3340 -60 3340 40 {}
N 3340 70 3340 40 {}
N 3300 70 3280 70 {}
N 3280 70 3280 -10 {}
N 3340 420 3340 390 {}
N 3340 450 3340 840 {}
N 3340 100 3340 180 {}
N 3340 180 3340 300 {}
N 3340 300 3340 390 {}
N 60 220 3100 220 {}
N 3100 220 3200 220 {}
N 3100 220 3100 420 {}
N 3100 420 3300 420 {}
N 3200 280 3200 300 {}
N 3200 300 3340 300 {}
N 3340 180 4040 180 {}
N 4040 180 4860 180 {}
N 4860 180 4940 180 {}
N 4860 180 4860 670 {}
N 4040 180 4040 370 {}
N 3780 -60 3780 40 {}
N 3780 70 3780 40 {}
N 3740 70 3720 70 {}
N 3720 70 3720 -10 {}
N 3780 420 3780 390 {}
N 3780 450 3780 840 {}
N 3780 100 3780 240 {}
N 3780 240 3780 330 {}
N 3780 330 3780 390 {}
N 3560 520 3560 420 {}
N 3560 420 3560 250 {}
N 3560 250 3660 250 {}
N 3560 420 3740 420 {}
N 3660 310 3660 330 {}
N 3660 330 3780 330 {}
N 3780 240 3920 240 {}
N 3920 240 3920 600 {}
N 3920 600 4040 600 {}
N 4040 550 4040 600 {}
N 4040 600 4200 600 {}
N 4200 600 4260 600 {}
N 4200 600 4200 670 {}
N 4020 400 3990 400 {}
N 4020 520 3990 520 {}
N 4040 430 4040 460 {}
N 4040 460 4040 490 {}
N 4040 460 4440 460 {}
N 4440 460 4440 530 {}
N 4440 460 4680 460 {}
N 4680 460 4680 670 {}
N 4680 460 4760 460 {}
N 4440 590 4440 840 {}
N 4200 730 4200 840 {}
N 4680 730 4680 840 {}
N 4860 730 4860 840 {}
N 5040 730 5040 840 {}
N 1420 -60 1420 40 {}
N 1420 70 1440 70 {}
N 1440 70 1440 40 {}
N 1440 40 1420 40 {}
N 1420 100 1420 130 {}
N 1380 70 1360 70 {}
N 1360 70 1360 100 {}
N 1360 100 1360 130 {}
N 1360 130 1420 130 {}
N 1420 130 1420 290 {}
N 1420 350 1420 370 {}
N 1360 320 1380 320 {}
N 1360 400 1380 400 {}
N 1360 320 1360 360 {}
N 1360 360 1360 400 {}
N 1420 320 1440 320 {}
N 1420 400 1440 400 {}
N 1420 130 1480 130 {}
N 1480 70 1480 130 {}
N 1480 130 1480 150 {}
N 1480 150 1480 310 {}
N 1480 310 1480 390 {}
N 1480 390 1480 470 {}
N 1480 70 1500 70 {}
N 1480 150 1500 150 {}
N 1480 310 1500 310 {}
N 1480 390 1500 390 {}
N 1480 470 1500 470 {}
N 1540 -60 1540 40 {}
N 1540 100 1540 120 {}
N 1540 180 1540 280 {}
N 1540 340 1540 360 {}
N 1540 420 1540 440 {}
N 1540 500 1540 520 {}
N 1540 70 1560 70 {}
N 1540 150 1560 150 {}
N 1540 310 1560 310 {}
N 1540 390 1560 390 {}
N 1540 470 1560 470 {}
T {20 x 1/8 diode at
the sinks' 0.2 uA} 1230 40 0 1 0.2 0.2 {}
T {two 0.42/8 in series
on nbias: about 0.2 uA} 1230 300 0 1 0.2 0.2 {}
T {five 1/8 in series against
the 20 x 1/8 diode, 1/100:
about 2.5 nA into held, droop
1 % of the quiet swing over
64 UI, and the sink comes to
rest at that current} 1590 300 0 0 0.2 0.2 {}
C {devices/ipin.sym} 60 250 0 0 {name=p1 lab=ta}
C {devices/ipin.sym} 60 220 0 0 {name=p2 lab=td}
C {devices/ipin.sym} 60 760 0 0 {name=p3 lab=hold_rst}
C {devices/opin.sym} 5120 150 0 0 {name=p4 lab=la_p}
C {devices/opin.sym} 4760 460 0 0 {name=p5 lab=la_n}
C {devices/opin.sym} 4260 600 0 0 {name=p6 lab=hold}
C {devices/opin.sym} 4940 180 0 0 {name=p7 lab=td_f}
C {devices/iopin.sym} 100 -60 2 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 100 840 2 0 {name=p9 lab=vss}
C {devices/ipin.sym} 60 660 0 0 {name=p10 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 70 0 1 {name=M2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 420 0 0 {name=M3
L=0.35
W=10
nf=2
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 70 0 0 {name=M4
L=0.5
W=10
nf=2
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 420 0 0 {name=M5
L=0.35
W=10
nf=2
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 70 0 0 {name=M6
L=0.5
W=10
nf=2
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3760 420 0 0 {name=M7
L=0.35
W=10
nf=2
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3760 70 0 0 {name=M8
L=0.5
W=10
nf=2
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 280 0 0 {name=C6 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 250 0 0 {name=C7 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 280 0 0 {name=C8 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 600 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=M9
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
C {sky130_fd_pr/pfet_01v8.sym} 800 420 2 1 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 500 0 0 {name=M11
L=0.15
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 560 360 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 70 0 0 {name=M13
L=0.5
W=10
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 420 0 0 {name=M14
L=0.35
W=16
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 420 0 0 {name=M15
L=0.35
W=16
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 660 0 0 {name=M16
L=1
W=6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 660 0 1 {name=M17
L=1
W=6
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
C {sky130_fd_pr/nfet_01v8.sym} 2080 660 0 1 {name=M18
L=0.2
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1620 660 0 1 {name=M19
L=0.2
W=2.7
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
C {sky130_fd_pr/nfet_01v8.sym} 1780 660 0 0 {name=M20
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
C {sky130_fd_pr/res_high_po_0p35.sym} 4040 400 0 0 {name=R1
L=15
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 4040 520 0 0 {name=R2
L=15
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4440 560 0 0 {name=C9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/capa.sym} 5040 700 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 4680 700 0 0 {name=Cw3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 4200 700 0 0 {name=Cw4
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 4860 700 0 0 {name=Cw5
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 850 420 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 1150 420 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 2310 420 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 2550 420 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 3990 400 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 3990 520 0 0 {name=l6 lab=vss}
C {devices/lab_wire.sym} 340 -10 0 1 {name=l7 lab=pbias}
C {devices/lab_wire.sym} 580 420 0 1 {name=l8 lab=hold_rst_b}
C {devices/lab_wire.sym} 820 520 0 1 {name=l9 lab=held}
C {devices/lab_wire.sym} 2280 340 0 0 {name=l10 lab=tail}
C {devices/lab_wire.sym} 1660 580 0 1 {name=l11 lab=pull}
C {devices/lab_wire.sym} 2440 600 0 1 {name=l12 lab=sense}
C {sky130_fd_pr/pfet_01v8.sym} 1400 70 0 0 {name=MB2
L=8
W=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MB1
L=8
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MB1B
L=8
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 70 0 0 {name=MB7
L=8
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 150 0 0 {name=MB6
L=8
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 310 0 0 {name=MB5
L=8
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 390 0 0 {name=MB4
L=8
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 470 0 0 {name=MB3
L=8
W=1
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
C {devices/lab_pin.sym} 1360 360 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1440 400 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1560 70 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1560 150 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1560 310 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1560 470 0 1 {name=l21 lab=vdd}
C {devices/lab_wire.sym} 1360 100 0 0 {name=l22 lab=bleed_bias}
