v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias reference with start-up} 0 -620 0 0 0.5 0.5 {}
T {start-up} 100 -530 0 0 0.35 0.35 {}
T {constant-gm core, K = 4} 780 -530 0 0 0.35 0.35 {}
T {output mirrors, 20 uA into one reference diode each} 1480 -530 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 -440 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 340 0 1 {name=p2 lab=vss}
C {devices/opin.sym} 1780 -120 0 0 {name=p3 lab=nbias_ld}
C {devices/opin.sym} 2180 -120 0 0 {name=p4 lab=nbias_gd}
C {devices/opin.sym} 2580 -120 0 0 {name=p5 lab=nbias_la}
C {devices/opin.sym} 2980 -120 0 0 {name=p6 lab=nbias_dac}
C {sky130_fd_pr/pfet_01v8.sym} 920 -320 0 1 {name=M1
L=1
W=4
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
T {W 4 L 1: long for mirror accuracy} 890 -285 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -320 0 0 {name=M2
L=1
W=4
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
T {W 4 L 1: matches its twin} 1230 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 60 0 1 {name=M3
L=0.5
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {2 x 2/0.5: unit of the outputs} 890 0 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M4
L=0.5
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {8 x 2/0.5: K = 4 sets gm = 1/Rs} 1230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 200 0 0 {name=R1
W=1
L=9.8
model=res_high_po
spiceprefix=X
mult=1}
T {W 1 L 9.8: about 3.6 k for 20 uA} 1160 215 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -320 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X
}
T {W 0.42 L 8: about 1 uA pull-up} 270 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 1 {name=M6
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
T {W 1 L 0.5: clears su once running} 310 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 60 0 0 {name=M7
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
T {W 1 L 0.5: kicks pb low} 570 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -320 0 0 {name=M8
L=1
W=4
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
T {W 4 L 1: 20 uA} 1530 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=M9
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
model=nfet_01v8
spiceprefix=X
}
T {W 2 L 0.5: reference diode} 1530 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 200 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF: holds the line
against tail kickback} 1735 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -320 0 0 {name=M10
L=1
W=4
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
T {W 4 L 1: 20 uA} 1930 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 60 0 0 {name=M11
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
model=nfet_01v8
spiceprefix=X
}
T {W 2 L 0.5: reference diode} 1930 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 200 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF: holds the line
against tail kickback} 2135 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -320 0 0 {name=M12
L=1
W=4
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
T {W 4 L 1: 20 uA} 2330 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 60 0 0 {name=M13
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
model=nfet_01v8
spiceprefix=X
}
T {W 2 L 0.5: reference diode} 2330 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 200 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF: holds the line
against tail kickback} 2535 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -320 0 0 {name=M14
L=1
W=4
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
T {W 4 L 1: 20 uA} 2730 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 60 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
T {W 2 L 0.5: reference diode} 2730 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 200 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF: holds the line
against tail kickback} 2935 250 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 520 -60 0 0 {name=l1 lab=su}
C {devices/lab_wire.sym} 560 -160 0 0 {name=l2 lab=pb}
C {devices/lab_wire.sym} 980 -40 0 0 {name=l3 lab=na}
C {devices/lab_wire.sym} 1220 130 0 0 {name=l4 lab=ns}
N 0 -440 260 -440 {lab=vdd}
N 260 -440 360 -440 {lab=vdd}
N 360 -440 800 -440 {lab=vdd}
N 800 -440 900 -440 {lab=vdd}
N 900 -440 1220 -440 {lab=vdd}
N 1220 -440 1340 -440 {lab=vdd}
N 1340 -440 1520 -440 {lab=vdd}
N 1520 -440 1620 -440 {lab=vdd}
N 1620 -440 1920 -440 {lab=vdd}
N 1920 -440 2020 -440 {lab=vdd}
N 2020 -440 2320 -440 {lab=vdd}
N 2320 -440 2420 -440 {lab=vdd}
N 2420 -440 2720 -440 {lab=vdd}
N 2720 -440 2820 -440 {lab=vdd}
N 0 340 100 340 {lab=vss}
N 100 340 140 340 {lab=vss}
N 140 340 260 340 {lab=vss}
N 260 340 560 340 {lab=vss}
N 560 340 660 340 {lab=vss}
N 660 340 800 340 {lab=vss}
N 800 340 900 340 {lab=vss}
N 900 340 1180 340 {lab=vss}
N 1180 340 1220 340 {lab=vss}
N 1220 340 1340 340 {lab=vss}
N 1340 340 1520 340 {lab=vss}
N 1520 340 1620 340 {lab=vss}
N 1620 340 1720 340 {lab=vss}
N 1720 340 1920 340 {lab=vss}
N 1920 340 2020 340 {lab=vss}
N 2020 340 2120 340 {lab=vss}
N 2120 340 2320 340 {lab=vss}
N 2320 340 2420 340 {lab=vss}
N 2420 340 2520 340 {lab=vss}
N 2520 340 2720 340 {lab=vss}
N 2720 340 2820 340 {lab=vss}
N 2820 340 2920 340 {lab=vss}
N 260 -350 260 -440 {lab=vdd}
N 260 -320 360 -320 {lab=vdd}
N 360 -320 360 -440 {lab=vdd}
N 220 -320 100 -320 {lab=vss}
N 100 -320 100 340 {lab=vss}
N 260 -290 260 -60 {lab=su}
N 260 -60 260 30 {lab=su}
N 260 -60 520 -60 {lab=su}
N 520 -60 520 60 {lab=su}
N 260 90 260 340 {lab=vss}
N 260 60 140 60 {lab=vss}
N 140 60 140 340 {lab=vss}
N 300 60 300 -240 {lab=na}
N 300 -240 900 -240 {lab=na}
N 560 30 560 -160 {lab=pb}
N 560 -160 1140 -160 {lab=pb}
N 560 90 560 340 {lab=vss}
N 560 60 660 60 {lab=vss}
N 660 60 660 340 {lab=vss}
N 900 -350 900 -440 {lab=vdd}
N 900 -320 800 -320 {lab=vdd}
N 800 -320 800 -440 {lab=vdd}
N 900 -290 900 -240 {lab=na}
N 900 -240 900 -40 {lab=na}
N 900 -40 900 30 {lab=na}
N 900 90 900 340 {lab=vss}
N 900 60 800 60 {lab=vss}
N 800 60 800 340 {lab=vss}
N 940 60 980 60 {lab=na}
N 980 60 1180 60 {lab=na}
N 980 60 980 -40 {lab=na}
N 980 -40 900 -40 {lab=na}
N 940 -320 1140 -320 {lab=pb}
N 1140 -320 1180 -320 {lab=pb}
N 1140 -320 1140 -160 {lab=pb}
N 1140 -160 1220 -160 {lab=pb}
N 1220 -350 1220 -440 {lab=vdd}
N 1220 -320 1340 -320 {lab=vdd}
N 1340 -320 1340 -440 {lab=vdd}
N 1220 -290 1220 -220 {lab=pb}
N 1220 -220 1220 -160 {lab=pb}
N 1220 -160 1220 30 {lab=pb}
N 1220 60 1340 60 {lab=vss}
N 1340 60 1340 340 {lab=vss}
N 1220 90 1220 130 {lab=ns}
N 1220 130 1220 170 {lab=ns}
N 1200 200 1180 200 {lab=vss}
N 1180 200 1180 340 {lab=vss}
N 1220 230 1220 340 {lab=vss}
N 1220 -220 1480 -220 {lab=pb}
N 1480 -220 1880 -220 {lab=pb}
N 1880 -220 2280 -220 {lab=pb}
N 2280 -220 2680 -220 {lab=pb}
N 1520 -350 1520 -440 {lab=vdd}
N 1520 -320 1620 -320 {lab=vdd}
N 1620 -320 1620 -440 {lab=vdd}
N 1480 -220 1480 -320 {lab=pb}
N 1520 -290 1520 -120 {lab=nbias_ld}
N 1520 -120 1520 -40 {lab=nbias_ld}
N 1520 -40 1520 30 {lab=nbias_ld}
N 1480 60 1480 -40 {lab=nbias_ld}
N 1480 -40 1520 -40 {lab=nbias_ld}
N 1520 90 1520 340 {lab=vss}
N 1520 60 1620 60 {lab=vss}
N 1620 60 1620 340 {lab=vss}
N 1520 -120 1720 -120 {lab=nbias_ld}
N 1720 -120 1780 -120 {lab=nbias_ld}
N 1720 -120 1720 170 {lab=nbias_ld}
N 1720 230 1720 340 {lab=vss}
N 1920 -350 1920 -440 {lab=vdd}
N 1920 -320 2020 -320 {lab=vdd}
N 2020 -320 2020 -440 {lab=vdd}
N 1880 -220 1880 -320 {lab=pb}
N 1920 -290 1920 -120 {lab=nbias_gd}
N 1920 -120 1920 -40 {lab=nbias_gd}
N 1920 -40 1920 30 {lab=nbias_gd}
N 1880 60 1880 -40 {lab=nbias_gd}
N 1880 -40 1920 -40 {lab=nbias_gd}
N 1920 90 1920 340 {lab=vss}
N 1920 60 2020 60 {lab=vss}
N 2020 60 2020 340 {lab=vss}
N 1920 -120 2120 -120 {lab=nbias_gd}
N 2120 -120 2180 -120 {lab=nbias_gd}
N 2120 -120 2120 170 {lab=nbias_gd}
N 2120 230 2120 340 {lab=vss}
N 2320 -350 2320 -440 {lab=vdd}
N 2320 -320 2420 -320 {lab=vdd}
N 2420 -320 2420 -440 {lab=vdd}
N 2280 -220 2280 -320 {lab=pb}
N 2320 -290 2320 -120 {lab=nbias_la}
N 2320 -120 2320 -40 {lab=nbias_la}
N 2320 -40 2320 30 {lab=nbias_la}
N 2280 60 2280 -40 {lab=nbias_la}
N 2280 -40 2320 -40 {lab=nbias_la}
N 2320 90 2320 340 {lab=vss}
N 2320 60 2420 60 {lab=vss}
N 2420 60 2420 340 {lab=vss}
N 2320 -120 2520 -120 {lab=nbias_la}
N 2520 -120 2580 -120 {lab=nbias_la}
N 2520 -120 2520 170 {lab=nbias_la}
N 2520 230 2520 340 {lab=vss}
N 2720 -350 2720 -440 {lab=vdd}
N 2720 -320 2820 -320 {lab=vdd}
N 2820 -320 2820 -440 {lab=vdd}
N 2680 -220 2680 -320 {lab=pb}
N 2720 -290 2720 -120 {lab=nbias_dac}
N 2720 -120 2720 -40 {lab=nbias_dac}
N 2720 -40 2720 30 {lab=nbias_dac}
N 2680 60 2680 -40 {lab=nbias_dac}
N 2680 -40 2720 -40 {lab=nbias_dac}
N 2720 90 2720 340 {lab=vss}
N 2720 60 2820 60 {lab=vss}
N 2820 60 2820 340 {lab=vss}
N 2720 -120 2920 -120 {lab=nbias_dac}
N 2920 -120 2980 -120 {lab=nbias_dac}
N 2920 -120 2920 170 {lab=nbias_dac}
N 2920 230 2920 340 {lab=vss}
