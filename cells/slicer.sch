v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM slicer with NAND SR latch} -160 -880 0 0 0.5 0.5 {}
T {precharge} 0 -470 0 0 0.3 0.3 {}
T {cross-coupled latch} 460 -570 0 0 0.3 0.3 {}
T {input pair and tail} 460 -300 0 0 0.3 0.3 {}
T {precharge} 940 -470 0 0 0.3 0.3 {}
T {buffers keep the latch state
off the regeneration nodes} 1280 -660 0 0 0.3 0.3 {}
T {SR latch, holds q through precharge} 1960 -700 0 0 0.3 0.3 {}
T {qb pull-up
and pull-down} 1560 -410 0 0 0.3 0.3 {}
T {q pull-down} 1880 -120 0 0 0.3 0.3 {}
T {q pull-up} 2360 -690 0 0 0.3 0.3 {}
T {W 1 u: matches M8} 131 -560 0 0 0.2 0.2 {}
T {W 1 u: matches M10} 11 -320 0 0 0.2 0.2 {}
T {W 2 u: matches M6} 389 -560 0 1 0.2 0.2 {}
T {W 4 u: matches M4} 389 -320 0 1 0.2 0.2 {}
T {W 12 u: matches the lo_p device} 431 -140 0 0 0.2 0.2 {}
T {W 2 u: pulls the winning
side back to vdd} 711 -560 0 0 0.2 0.2 {}
T {W 4 u: regeneration gm
against output load} 711 -320 0 0 0.2 0.2 {}
T {W 12 u: gm for 10 mV
at CM 1.1 V} 711 -140 0 0 0.2 0.2 {}
T {W 16 u: tail sized with the pair,
fast first integration} 571 40 0 0 0.2 0.2 {}
T {W 1 u: output reset within
the low half cycle} 951 -560 0 0 0.2 0.2 {}
T {W 1 u: clears the pair drains,
no memory of the last bit} 1151 -320 0 0 0.2 0.2 {}
T {equal load on both sides,
whatever q holds} 1280 -470 0 0 0.2 0.2 {}
T {inv_2 drives a nand input
and a W 4 u pull-up} 1540 -470 0 0 0.2 0.2 {}
T {set_l low sets q} 2030 -580 0 0 0.2 0.2 {}
T {reset_l low clears q} 2030 -300 0 0 0.2 0.2 {}
T {W 4 u: q rises with set_l, not
a gate later through the hvt
nand pull-up} 2351 -580 0 0 0.2 0.2 {}
T {W 4 u: matches M14} 1851 -410 0 0 0.2 0.2 {}
T {W 2 u: matches M12} 1851 -280 0 0 0.2 0.2 {}
T {W 2 u: overpowers the
nand pull-up, q falls
without waiting for qb} 2065 0 0 1 0.2 0.2 {}
T {est. wire load} 2235 -60 0 0 0.2 0.2 {}
T {est. wire load, matches q} 2455 -150 0 0 0.2 0.2 {}
N -160 -720 -20 -720 {}
N -20 -720 100 -720 {}
N 100 -720 400 -720 {}
N 400 -720 680 -720 {}
N 680 -720 920 -720 {}
N 920 -720 1120 -720 {}
N 1120 -720 1820 -720 {}
N 1820 -720 2320 -720 {}
N -160 120 540 120 {}
N 540 120 1820 120 {}
N 1820 120 2080 120 {}
N 2080 120 2220 120 {}
N 2220 120 2440 120 {}
N -120 -180 360 -180 {}
N -120 -110 620 -110 {}
N 620 -110 620 -180 {}
N 620 -180 640 -180 {}
N -120 0 500 0 {}
N -20 -390 -20 -720 {}
N -20 -330 -20 -280 {}
N -20 -280 400 -280 {}
N -20 -360 20 -360 {}
N 100 -630 100 -720 {}
N 100 -570 100 -520 {}
N 100 -520 400 -520 {}
N 100 -600 140 -600 {}
N 400 -630 400 -720 {}
N 400 -570 400 -520 {}
N 400 -520 400 -450 {}
N 400 -450 400 -390 {}
N 400 -330 400 -280 {}
N 400 -280 400 -210 {}
N 400 -150 400 -80 {}
N 400 -600 360 -600 {}
N 400 -360 360 -360 {}
N 400 -180 440 -180 {}
N 440 -600 440 -480 {}
N 440 -480 440 -360 {}
N 440 -480 680 -480 {}
N 400 -450 640 -450 {}
N 640 -600 640 -450 {}
N 640 -450 640 -360 {}
N 640 -360 640 -240 {}
N 640 -240 1280 -240 {}
N 680 -630 680 -720 {}
N 680 -570 680 -520 {}
N 680 -520 680 -480 {}
N 680 -480 680 -390 {}
N 680 -330 680 -280 {}
N 680 -280 680 -210 {}
N 680 -150 680 -80 {}
N 680 -600 720 -600 {}
N 680 -360 720 -360 {}
N 680 -180 720 -180 {}
N 400 -80 540 -80 {}
N 540 -80 680 -80 {}
N 540 -80 540 -30 {}
N 540 30 540 120 {}
N 540 0 580 0 {}
N 680 -520 920 -520 {}
N 920 -520 1280 -520 {}
N 920 -570 920 -520 {}
N 920 -630 920 -720 {}
N 920 -600 960 -600 {}
N 1120 -390 1120 -720 {}
N 1120 -330 1120 -280 {}
N 1120 -280 680 -280 {}
N 1120 -360 1160 -360 {}
N 1360 -520 1460 -520 {}
N 1460 -520 1580 -520 {}
N 1460 -520 1460 -320 {}
N 1460 -320 1780 -320 {}
N 1360 -240 1500 -240 {}
N 1500 -240 1580 -240 {}
N 1500 -240 1500 -60 {}
N 1500 -60 2040 -60 {}
N 1660 -520 1940 -520 {}
N 1940 -520 2020 -520 {}
N 1940 -520 1940 -620 {}
N 1940 -620 2280 -620 {}
N 1660 -240 1740 -240 {}
N 1740 -240 2020 -240 {}
N 1740 -240 1740 -440 {}
N 1740 -440 1780 -440 {}
N 1820 -470 1820 -720 {}
N 1820 -410 1820 -380 {}
N 1820 -380 1820 -350 {}
N 1820 -290 1820 120 {}
N 1820 -440 1860 -440 {}
N 1820 -320 1860 -320 {}
N 1820 -380 1980 -380 {}
N 1980 -380 2180 -380 {}
N 1980 -380 1980 -480 {}
N 1980 -480 2020 -480 {}
N 2140 -220 2180 -220 {}
N 2180 -220 2180 -380 {}
N 2180 -220 2440 -220 {}
N 2440 -220 2560 -220 {}
N 2440 -160 2440 120 {}
N 2140 -500 2220 -500 {}
N 2220 -500 2320 -500 {}
N 2320 -500 2560 -500 {}
N 2320 -590 2320 -500 {}
N 2320 -650 2320 -720 {}
N 2320 -620 2360 -620 {}
N 2220 -500 2220 -160 {}
N 2220 -160 2220 -130 {}
N 2220 -160 2080 -160 {}
N 2080 -160 2000 -160 {}
N 2000 -160 2000 -200 {}
N 2000 -200 2020 -200 {}
N 2080 -90 2080 -160 {}
N 2080 -30 2080 120 {}
N 2080 -60 2120 -60 {}
N 2220 -70 2220 120 {}
C {devices/ipin.sym} -120 -110 0 0 {name=p1 lab=lo_p}
C {devices/ipin.sym} -120 -180 0 0 {name=p2 lab=lo_n}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=ck}
C {devices/opin.sym} 2560 -500 0 0 {name=p4 lab=q}
C {devices/opin.sym} 2560 -220 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -160 -720 2 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -160 120 2 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M1
L=0.15
W=16
nf=2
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
C {devices/lab_pin.sym} 580 0 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -180 0 0 {name=M2
L=0.15
W=12
nf=2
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
C {devices/lab_pin.sym} 720 -180 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -180 0 0 {name=M3
L=0.15
W=12
nf=2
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
C {devices/lab_pin.sym} 440 -180 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -360 0 0 {name=M4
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
C {devices/lab_pin.sym} 720 -360 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 -360 0 1 {name=M5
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
C {devices/lab_pin.sym} 360 -360 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 -600 0 0 {name=M6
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 -600 0 1 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -600 0 0 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=M8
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
C {devices/lab_pin.sym} 880 -600 0 0 {name=l8 lab=ck}
C {devices/lab_pin.sym} 960 -600 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 80 -600 0 0 {name=M9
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
C {devices/lab_pin.sym} 60 -600 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 140 -600 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -360 0 0 {name=M10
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
C {devices/lab_pin.sym} 1080 -360 0 0 {name=l12 lab=ck}
C {devices/lab_pin.sym} 1160 -360 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -40 -360 0 0 {name=M11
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
C {devices/lab_pin.sym} -60 -360 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l15 lab=vdd}
C {sky130_stdcells/inv_1.sym} 1320 -520 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1320 -240 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_2.sym} 1620 -520 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_2.sym} 1620 -240 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_2.sym} 2080 -500 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_2.sym} 2080 -220 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_fd_pr/nfet_01v8.sym} 2060 -60 0 0 {name=M12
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
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -320 0 0 {name=M13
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
C {devices/lab_pin.sym} 1860 -320 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -620 0 0 {name=M14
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 -620 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -440 0 0 {name=M15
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -440 0 1 {name=l19 lab=vdd}
C {devices/capa.sym} 2220 -100 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 2440 -190 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
