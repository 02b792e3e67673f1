v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer: two matched inverter pairs, cross-coupled at the middle} 0 -540 0 0 0.5 0.5 {}
T {The even lane (ck_p to ck_e) runs along the top, the odd lane (ck_n to ck_o) below it.} 0 -480 0 0 0.25 0.25 {}
T {input stage} 180 -420 0 0 0.35 0.35 {}
T {cross-coupled pair, weak} 820 -420 0 0 0.35 0.35 {}
T {output stage} 1460 -420 0 0 0.35 0.35 {}
T {wire loads} 2040 -420 0 0 0.35 0.35 {}
C {devices/ipin.sym} 0 -40 0 0 {name=p1 lab=ck_p}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=ck_n}
C {devices/opin.sym} 2520 -40 0 0 {name=p3 lab=ck_e}
C {devices/opin.sym} 2520 40 0 0 {name=p4 lab=ck_o}
C {devices/iopin.sym} 0 -340 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 340 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 -220 0 0 {name=M1
L=0.15
W=4
nf=2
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
T {W 4 u: 9 fF on the
50 Ohm source} 275 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 220 0 0 {name=M2
L=0.15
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
T {W 2 u: fanout 5 into
the output stage} 275 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -220 0 0 {name=M3
L=0.15
W=16
nf=8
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
T {W 16 u: about 100 fF of
clock pins and route} 1555 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 220 0 0 {name=M4
L=0.15
W=8
nf=4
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
T {W 8 u: fall matched to rise} 1555 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -220 0 0 {name=M5
L=0.15
W=4
nf=2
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
T {W 4 u: copy of M1} 595 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 220 0 0 {name=M6
L=0.15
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
T {W 2 u: copy of M2} 595 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -220 0 0 {name=M7
L=0.15
W=16
nf=8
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
T {W 16 u: copy of M3} 1875 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 220 0 0 {name=M8
L=0.15
W=8
nf=4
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
T {W 8 u: copy of M4} 1875 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -220 0 0 {name=M9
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
T {W 1 u: weak, pulls the two
middles into antiphase} 915 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 220 0 0 {name=M10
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
T {W 0.5 u: half of M9,
fall matched to rise} 915 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -220 0 0 {name=M11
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
T {W 1 u: twin of M9} 1235 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M12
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
T {W 0.5 u: twin of M10} 1235 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 2060 260 0 0 {name=Cw1
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
T {est. wire load: slicer, demux,
divider and gain_det counter} 2075 145 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 260 0 0 {name=Cw2
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
T {est. wire load: odd
slicer and demux} 2315 145 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 420 -40 0 0 {name=l1 lab=mid_e}
C {devices/lab_wire.sym} 760 40 0 0 {name=l2 lab=mid_o}
N 0 -340 260 -340 {lab=vdd}
N 260 -340 340 -340 {lab=vdd}
N 340 -340 580 -340 {lab=vdd}
N 580 -340 660 -340 {lab=vdd}
N 660 -340 900 -340 {lab=vdd}
N 900 -340 980 -340 {lab=vdd}
N 980 -340 1220 -340 {lab=vdd}
N 1220 -340 1300 -340 {lab=vdd}
N 1300 -340 1540 -340 {lab=vdd}
N 1540 -340 1620 -340 {lab=vdd}
N 1620 -340 1860 -340 {lab=vdd}
N 1860 -340 1940 -340 {lab=vdd}
N 0 340 260 340 {lab=vss}
N 260 340 340 340 {lab=vss}
N 340 340 580 340 {lab=vss}
N 580 340 660 340 {lab=vss}
N 660 340 900 340 {lab=vss}
N 900 340 980 340 {lab=vss}
N 980 340 1220 340 {lab=vss}
N 1220 340 1300 340 {lab=vss}
N 1300 340 1540 340 {lab=vss}
N 1540 340 1620 340 {lab=vss}
N 1620 340 1860 340 {lab=vss}
N 1860 340 1940 340 {lab=vss}
N 1940 340 2060 340 {lab=vss}
N 2060 340 2300 340 {lab=vss}
N 260 -340 260 -250 {lab=vdd}
N 260 -220 340 -220 {lab=vdd}
N 340 -220 340 -340 {lab=vdd}
N 260 250 260 340 {lab=vss}
N 260 220 340 220 {lab=vss}
N 340 220 340 340 {lab=vss}
N 220 -220 220 -40 {lab=ck_p}
N 220 -40 220 220 {lab=ck_p}
N 0 -40 220 -40 {lab=ck_p}
N 260 -190 260 -40 {lab=mid_e}
N 260 -40 260 190 {lab=mid_e}
N 260 -40 420 -40 {lab=mid_e}
N 420 -40 860 -40 {lab=mid_e}
N 0 40 540 40 {lab=ck_n}
N 580 -340 580 -250 {lab=vdd}
N 580 -220 660 -220 {lab=vdd}
N 660 -220 660 -340 {lab=vdd}
N 580 250 580 340 {lab=vss}
N 580 220 660 220 {lab=vss}
N 660 220 660 340 {lab=vss}
N 540 -220 540 40 {lab=ck_n}
N 540 40 540 220 {lab=ck_n}
N 580 -190 580 40 {lab=mid_o}
N 580 40 580 190 {lab=mid_o}
N 580 40 760 40 {lab=mid_o}
N 760 40 900 40 {lab=mid_o}
N 900 -340 900 -250 {lab=vdd}
N 900 -220 980 -220 {lab=vdd}
N 980 -220 980 -340 {lab=vdd}
N 900 250 900 340 {lab=vss}
N 900 220 980 220 {lab=vss}
N 980 220 980 340 {lab=vss}
N 860 -220 860 -100 {lab=mid_e}
N 860 -100 860 -40 {lab=mid_e}
N 860 -40 860 220 {lab=mid_e}
N 900 -190 900 40 {lab=mid_o}
N 900 40 900 100 {lab=mid_o}
N 900 100 900 190 {lab=mid_o}
N 860 -100 1220 -100 {lab=mid_e}
N 900 100 1180 100 {lab=mid_o}
N 1220 -340 1220 -250 {lab=vdd}
N 1220 -220 1300 -220 {lab=vdd}
N 1300 -220 1300 -340 {lab=vdd}
N 1220 250 1220 340 {lab=vss}
N 1220 220 1300 220 {lab=vss}
N 1300 220 1300 340 {lab=vss}
N 1180 -220 1180 40 {lab=mid_o}
N 1180 40 1180 100 {lab=mid_o}
N 1180 100 1180 220 {lab=mid_o}
N 1220 -190 1220 -100 {lab=mid_e}
N 1220 -100 1220 -40 {lab=mid_e}
N 1220 -40 1220 190 {lab=mid_e}
N 1220 -40 1500 -40 {lab=mid_e}
N 1180 40 1820 40 {lab=mid_o}
N 1540 -340 1540 -250 {lab=vdd}
N 1540 -220 1620 -220 {lab=vdd}
N 1620 -220 1620 -340 {lab=vdd}
N 1540 250 1540 340 {lab=vss}
N 1540 220 1620 220 {lab=vss}
N 1620 220 1620 340 {lab=vss}
N 1500 -220 1500 -40 {lab=mid_e}
N 1500 -40 1500 220 {lab=mid_e}
N 1540 -190 1540 -40 {lab=ck_e}
N 1540 -40 1540 190 {lab=ck_e}
N 1540 -40 2060 -40 {lab=ck_e}
N 1860 -340 1860 -250 {lab=vdd}
N 1860 -220 1940 -220 {lab=vdd}
N 1940 -220 1940 -340 {lab=vdd}
N 1860 250 1860 340 {lab=vss}
N 1860 220 1940 220 {lab=vss}
N 1940 220 1940 340 {lab=vss}
N 1820 -220 1820 40 {lab=mid_o}
N 1820 40 1820 220 {lab=mid_o}
N 1860 -190 1860 40 {lab=ck_o}
N 1860 40 1860 190 {lab=ck_o}
N 1860 40 2300 40 {lab=ck_o}
N 2060 -40 2520 -40 {lab=ck_e}
N 2060 -40 2060 230 {lab=ck_e}
N 2060 290 2060 340 {lab=vss}
N 2300 40 2520 40 {lab=ck_o}
N 2300 40 2300 230 {lab=ck_o}
N 2300 290 2300 340 {lab=vss}
