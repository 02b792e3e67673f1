v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset DAC: sign and magnitude, steered into the first-stage loads} -400 -1000 0 0 0.4 0.4 {}
T {Each weight is split in two halves. A cleared bit sends one half to each load, so the first-stage common mode does not move with the code.} -400 -940 0 0 0.25 0.25 {}
T {A set bit sends both halves to dac_n on a positive code and to dac_p on a negative one (os_code[5] set).} -400 -905 0 0 0.25 0.25 {}
T {The LSB, 12.4 uA over the first-stage gm of 6.6 mS, is 2 mV at the input at tt. It tracks that gm only roughly over corners.} -400 -870 0 0 0.25 0.25 {}
T {The standard cells reach vdd and vss through their power attributes, not through wires.} -400 -835 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -510 0 0 {name=p1 lab=os_code[5]}
C {devices/ipin.sym} -400 -660 0 0 {name=p2 lab=os_code[4]}
C {devices/ipin.sym} -400 -630 0 0 {name=p3 lab=os_code[3]}
C {devices/ipin.sym} -400 -600 0 0 {name=p4 lab=os_code[2]}
C {devices/ipin.sym} -400 -570 0 0 {name=p5 lab=os_code[1]}
C {devices/ipin.sym} -400 -540 0 0 {name=p6 lab=os_code[0]}
C {devices/iopin.sym} 5400 -90 0 0 {name=p7 lab=dac_p}
C {devices/iopin.sym} 5400 -120 0 0 {name=p8 lab=dac_n}
C {devices/iopin.sym} -400 -720 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 250 0 1 {name=p10 lab=vss}
C {devices/iopin.sym} -400 210 0 1 {name=p11 lab=nbias}
N -400 -720 5090 -720 {}
N -400 -660 4160 -660 {}
N 4160 -660 4660 -660 {}
N -400 -630 3160 -630 {}
N 3160 -630 3660 -630 {}
N -400 -600 2160 -600 {}
N 2160 -600 2660 -600 {}
N -400 -570 1160 -570 {}
N 1160 -570 1660 -570 {}
N -400 -540 160 -540 {}
N 160 -540 660 -540 {}
N -400 -510 -80 -510 {}
N -80 -510 140 -510 {}
N 140 -510 1140 -510 {}
N 1140 -510 2140 -510 {}
N 2140 -510 3140 -510 {}
N 3140 -510 4140 -510 {}
N 60 -480 640 -480 {}
N 640 -480 1640 -480 {}
N 1640 -480 2640 -480 {}
N 2640 -480 3640 -480 {}
N 3640 -480 4640 -480 {}
N 380 -120 1080 -120 {}
N 1080 -120 1380 -120 {}
N 1380 -120 2080 -120 {}
N 2080 -120 2380 -120 {}
N 2380 -120 3080 -120 {}
N 3080 -120 3380 -120 {}
N 3380 -120 4080 -120 {}
N 4080 -120 4380 -120 {}
N 4380 -120 5080 -120 {}
N 5080 -120 5400 -120 {}
N 580 -90 880 -90 {}
N 880 -90 1580 -90 {}
N 1580 -90 1880 -90 {}
N 1880 -90 2580 -90 {}
N 2580 -90 2880 -90 {}
N 2880 -90 3580 -90 {}
N 3580 -90 3880 -90 {}
N 3880 -90 4580 -90 {}
N 4580 -90 4880 -90 {}
N 4880 -90 5400 -90 {}
N -400 210 440 210 {}
N 440 210 940 210 {}
N 940 210 1440 210 {}
N 1440 210 1940 210 {}
N 1940 210 2440 210 {}
N 2440 210 2940 210 {}
N 2940 210 3440 210 {}
N 3440 210 3940 210 {}
N 3940 210 4440 210 {}
N 4440 210 4940 210 {}
N -400 250 480 250 {}
N 480 250 590 250 {}
N 590 250 980 250 {}
N 980 250 1090 250 {}
N 1090 250 1480 250 {}
N 1480 250 1590 250 {}
N 1590 250 1980 250 {}
N 1980 250 2090 250 {}
N 2090 250 2480 250 {}
N 2480 250 2590 250 {}
N 2590 250 2980 250 {}
N 2980 250 3090 250 {}
N 3090 250 3480 250 {}
N 3480 250 3590 250 {}
N 3590 250 3980 250 {}
N 3980 250 4090 250 {}
N 4090 250 4480 250 {}
N 4480 250 4590 250 {}
N 4590 250 4980 250 {}
N 4980 250 5090 250 {}
T {sign} -60 -470 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 -400 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {size 1: five NAND inputs} -40 -365 0 0 0.2 0.2 {}
N -80 -510 -80 -400 {}
N -80 -400 -40 -400 {}
N 40 -400 60 -400 {}
N 60 -400 60 -480 {}
T {bit 0, half a} 190 -460 0 0 0.3 0.3 {}
T {dac_p when set on a negative code, else dac_n} 190 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 240 -280 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 500 -280 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 740 -280 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1000 -280 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {size 1: loads are one switch
gate and one inverter at most} 350 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M1
L=0.15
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
T {W 0.42: switch, 1 half LSB} 590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2
L=0.15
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
T {W 0.42: twin} 390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 140 0 0 {name=M3
L=0.5
W=0.67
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
T {1 x 0.67/0.5: half of bit 0, 6.2 uA} 600 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 470 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 680 0 0 1 {name=l2 lab=vss}
N 160 -540 160 -300 {}
N 160 -300 180 -300 {}
N 140 -510 140 -260 {}
N 140 -260 180 -260 {}
N 300 -280 340 -280 {}
N 340 -280 460 -280 {}
N 340 -280 340 0 {}
N 540 -280 540 0 {}
N 380 -30 380 -120 {}
N 580 -30 580 -90 {}
N 380 0 470 0 {}
N 580 0 680 0 {}
N 380 30 380 70 {}
N 580 30 580 70 {}
N 380 70 480 70 {}
N 480 70 580 70 {}
N 480 70 480 110 {}
N 440 140 440 210 {}
N 480 140 590 140 {}
N 590 140 590 250 {}
N 480 170 480 250 {}
T {bit 0, half b} 690 -460 0 0 0.3 0.3 {}
T {dac_n when set on a positive code, else dac_p} 690 -420 0 0 0.2 0.2 {}
T {size 1: loads are one switch
gate and one inverter at most} 850 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=M4
L=0.15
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
T {W 0.42: switch, 1 half LSB} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=M5
L=0.15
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
T {W 0.42: twin} 1090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 140 0 0 {name=M6
L=0.5
W=0.67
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
T {1 x 0.67/0.5: half of bit 0, 6.2 uA} 1100 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 970 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l4 lab=vss}
N 660 -540 660 -300 {}
N 660 -300 680 -300 {}
N 640 -480 640 -260 {}
N 640 -260 680 -260 {}
N 800 -280 840 -280 {}
N 840 -280 960 -280 {}
N 840 -280 840 0 {}
N 1040 -280 1040 0 {}
N 880 -30 880 -90 {}
N 1080 -30 1080 -120 {}
N 880 0 970 0 {}
N 1080 0 1180 0 {}
N 880 30 880 70 {}
N 1080 30 1080 70 {}
N 880 70 980 70 {}
N 980 70 1080 70 {}
N 980 70 980 110 {}
N 940 140 940 210 {}
N 980 140 1090 140 {}
N 1090 140 1090 250 {}
N 980 170 980 250 {}
T {bit 1, half a} 1190 -460 0 0 0.3 0.3 {}
T {dac_p when set on a negative code, else dac_n} 1190 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1240 -280 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1500 -280 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 1740 -280 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 2000 -280 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {size 1: loads are one switch
gate and one inverter at most} 1350 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M7
L=0.15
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
T {W 0.42: switch, 2 half LSB} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M8
L=0.15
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
T {W 0.42: twin} 1390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 140 0 0 {name=M9
L=0.5
W=0.67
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
T {2 x 0.67/0.5: half of bit 1, 12.4 uA} 1600 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1470 0 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l6 lab=vss}
N 1160 -570 1160 -300 {}
N 1160 -300 1180 -300 {}
N 1140 -510 1140 -260 {}
N 1140 -260 1180 -260 {}
N 1300 -280 1340 -280 {}
N 1340 -280 1460 -280 {}
N 1340 -280 1340 0 {}
N 1540 -280 1540 0 {}
N 1380 -30 1380 -120 {}
N 1580 -30 1580 -90 {}
N 1380 0 1470 0 {}
N 1580 0 1680 0 {}
N 1380 30 1380 70 {}
N 1580 30 1580 70 {}
N 1380 70 1480 70 {}
N 1480 70 1580 70 {}
N 1480 70 1480 110 {}
N 1440 140 1440 210 {}
N 1480 140 1590 140 {}
N 1590 140 1590 250 {}
N 1480 170 1480 250 {}
T {bit 1, half b} 1690 -460 0 0 0.3 0.3 {}
T {dac_n when set on a positive code, else dac_p} 1690 -420 0 0 0.2 0.2 {}
T {size 1: loads are one switch
gate and one inverter at most} 1850 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 0 0 0 {name=M10
L=0.15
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
T {W 0.42: switch, 2 half LSB} 1890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 0 0 0 {name=M11
L=0.15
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
T {W 0.42: twin} 2090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 140 0 0 {name=M12
L=0.5
W=0.67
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
T {2 x 0.67/0.5: half of bit 1, 12.4 uA} 2100 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1970 0 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l8 lab=vss}
N 1660 -570 1660 -300 {}
N 1660 -300 1680 -300 {}
N 1640 -480 1640 -260 {}
N 1640 -260 1680 -260 {}
N 1800 -280 1840 -280 {}
N 1840 -280 1960 -280 {}
N 1840 -280 1840 0 {}
N 2040 -280 2040 0 {}
N 1880 -30 1880 -90 {}
N 2080 -30 2080 -120 {}
N 1880 0 1970 0 {}
N 2080 0 2180 0 {}
N 1880 30 1880 70 {}
N 2080 30 2080 70 {}
N 1880 70 1980 70 {}
N 1980 70 2080 70 {}
N 1980 70 1980 110 {}
N 1940 140 1940 210 {}
N 1980 140 2090 140 {}
N 2090 140 2090 250 {}
N 1980 170 1980 250 {}
T {bit 2, half a} 2190 -460 0 0 0.3 0.3 {}
T {dac_p when set on a negative code, else dac_n} 2190 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2240 -280 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 2500 -280 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 2740 -280 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 3000 -280 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {size 1: loads are one switch
gate and one inverter at most} 2350 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=M13
L=0.15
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
T {W 0.42: switch, 4 half LSB} 2590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 0 0 0 {name=M14
L=0.15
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
T {W 0.42: twin} 2390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 140 0 0 {name=M15
L=0.5
W=0.67
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {4 x 0.67/0.5: half of bit 2, 24.8 uA} 2600 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2470 0 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l10 lab=vss}
N 2160 -600 2160 -300 {}
N 2160 -300 2180 -300 {}
N 2140 -510 2140 -260 {}
N 2140 -260 2180 -260 {}
N 2300 -280 2340 -280 {}
N 2340 -280 2460 -280 {}
N 2340 -280 2340 0 {}
N 2540 -280 2540 0 {}
N 2380 -30 2380 -120 {}
N 2580 -30 2580 -90 {}
N 2380 0 2470 0 {}
N 2580 0 2680 0 {}
N 2380 30 2380 70 {}
N 2580 30 2580 70 {}
N 2380 70 2480 70 {}
N 2480 70 2580 70 {}
N 2480 70 2480 110 {}
N 2440 140 2440 210 {}
N 2480 140 2590 140 {}
N 2590 140 2590 250 {}
N 2480 170 2480 250 {}
T {bit 2, half b} 2690 -460 0 0 0.3 0.3 {}
T {dac_n when set on a positive code, else dac_p} 2690 -420 0 0 0.2 0.2 {}
T {size 1: loads are one switch
gate and one inverter at most} 2850 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 0 0 0 {name=M16
L=0.15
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
T {W 0.42: switch, 4 half LSB} 2890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 0 0 0 {name=M17
L=0.15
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
T {W 0.42: twin} 3090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 140 0 0 {name=M18
L=0.5
W=0.67
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {4 x 0.67/0.5: half of bit 2, 24.8 uA} 3100 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2970 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 3180 0 0 1 {name=l12 lab=vss}
N 2660 -600 2660 -300 {}
N 2660 -300 2680 -300 {}
N 2640 -480 2640 -260 {}
N 2640 -260 2680 -260 {}
N 2800 -280 2840 -280 {}
N 2840 -280 2960 -280 {}
N 2840 -280 2840 0 {}
N 3040 -280 3040 0 {}
N 2880 -30 2880 -90 {}
N 3080 -30 3080 -120 {}
N 2880 0 2970 0 {}
N 3080 0 3180 0 {}
N 2880 30 2880 70 {}
N 3080 30 3080 70 {}
N 2880 70 2980 70 {}
N 2980 70 3080 70 {}
N 2980 70 2980 110 {}
N 2940 140 2940 210 {}
N 2980 140 3090 140 {}
N 3090 140 3090 250 {}
N 2980 170 2980 250 {}
T {bit 3, half a} 3190 -460 0 0 0.3 0.3 {}
T {dac_p when set on a negative code, else dac_n} 3190 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 3240 -280 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 3500 -280 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 3740 -280 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 4000 -280 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {size 1: loads are one switch
gate and one inverter at most} 3350 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 0 0 0 {name=M19
L=0.15
W=0.7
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
T {W 0.7: switch, 8 half LSB} 3590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 0 0 0 {name=M20
L=0.15
W=0.7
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
T {W 0.7: twin} 3390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3460 140 0 0 {name=M21
L=0.5
W=0.67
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
T {8 x 0.67/0.5: half of bit 3, 49.6 uA} 3600 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3470 0 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 3680 0 0 1 {name=l14 lab=vss}
N 3160 -630 3160 -300 {}
N 3160 -300 3180 -300 {}
N 3140 -510 3140 -260 {}
N 3140 -260 3180 -260 {}
N 3300 -280 3340 -280 {}
N 3340 -280 3460 -280 {}
N 3340 -280 3340 0 {}
N 3540 -280 3540 0 {}
N 3380 -30 3380 -120 {}
N 3580 -30 3580 -90 {}
N 3380 0 3470 0 {}
N 3580 0 3680 0 {}
N 3380 30 3380 70 {}
N 3580 30 3580 70 {}
N 3380 70 3480 70 {}
N 3480 70 3580 70 {}
N 3480 70 3480 110 {}
N 3440 140 3440 210 {}
N 3480 140 3590 140 {}
N 3590 140 3590 250 {}
N 3480 170 3480 250 {}
T {bit 3, half b} 3690 -460 0 0 0.3 0.3 {}
T {dac_n when set on a positive code, else dac_p} 3690 -420 0 0 0.2 0.2 {}
T {size 1: loads are one switch
gate and one inverter at most} 3850 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3860 0 0 0 {name=M22
L=0.15
W=0.7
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
T {W 0.7: switch, 8 half LSB} 3890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4060 0 0 0 {name=M23
L=0.15
W=0.7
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
T {W 0.7: twin} 4090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 140 0 0 {name=M24
L=0.5
W=0.67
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
T {8 x 0.67/0.5: half of bit 3, 49.6 uA} 4100 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3970 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 4180 0 0 1 {name=l16 lab=vss}
N 3660 -630 3660 -300 {}
N 3660 -300 3680 -300 {}
N 3640 -480 3640 -260 {}
N 3640 -260 3680 -260 {}
N 3800 -280 3840 -280 {}
N 3840 -280 3960 -280 {}
N 3840 -280 3840 0 {}
N 4040 -280 4040 0 {}
N 3880 -30 3880 -90 {}
N 4080 -30 4080 -120 {}
N 3880 0 3970 0 {}
N 4080 0 4180 0 {}
N 3880 30 3880 70 {}
N 4080 30 4080 70 {}
N 3880 70 3980 70 {}
N 3980 70 4080 70 {}
N 3980 70 3980 110 {}
N 3940 140 3940 210 {}
N 3980 140 4090 140 {}
N 4090 140 4090 250 {}
N 3980 170 3980 250 {}
T {bit 4, half a} 4190 -460 0 0 0.3 0.3 {}
T {dac_p when set on a negative code, else dac_n} 4190 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 4240 -280 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 4500 -280 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 4740 -280 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 5000 -280 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {size 1: loads are one switch
gate and one inverter at most} 4350 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 0 0 0 {name=M25
L=0.15
W=1.0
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
T {W 1.0: switch, 16 half LSB} 4590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 0 0 0 {name=M26
L=0.15
W=1.0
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
T {W 1.0: twin} 4390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4460 140 0 0 {name=M27
L=0.5
W=0.67
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {16 x 0.67/0.5: half of bit 4, 99.2 uA} 4600 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4470 0 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 4680 0 0 1 {name=l18 lab=vss}
N 4160 -660 4160 -300 {}
N 4160 -300 4180 -300 {}
N 4140 -510 4140 -260 {}
N 4140 -260 4180 -260 {}
N 4300 -280 4340 -280 {}
N 4340 -280 4460 -280 {}
N 4340 -280 4340 0 {}
N 4540 -280 4540 0 {}
N 4380 -30 4380 -120 {}
N 4580 -30 4580 -90 {}
N 4380 0 4470 0 {}
N 4580 0 4680 0 {}
N 4380 30 4380 70 {}
N 4580 30 4580 70 {}
N 4380 70 4480 70 {}
N 4480 70 4580 70 {}
N 4480 70 4480 110 {}
N 4440 140 4440 210 {}
N 4480 140 4590 140 {}
N 4590 140 4590 250 {}
N 4480 170 4480 250 {}
T {bit 4, half b} 4690 -460 0 0 0.3 0.3 {}
T {dac_n when set on a positive code, else dac_p} 4690 -420 0 0 0.2 0.2 {}
T {size 1: loads are one switch
gate and one inverter at most} 4850 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4860 0 0 0 {name=M28
L=0.15
W=1.0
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
T {W 1.0: switch, 16 half LSB} 4890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5060 0 0 0 {name=M29
L=0.15
W=1.0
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
T {W 1.0: twin} 5090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4960 140 0 0 {name=M30
L=0.5
W=0.67
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {16 x 0.67/0.5: half of bit 4, 99.2 uA} 5100 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4970 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 5180 0 0 1 {name=l20 lab=vss}
N 4660 -660 4660 -300 {}
N 4660 -300 4680 -300 {}
N 4640 -480 4640 -260 {}
N 4640 -260 4680 -260 {}
N 4800 -280 4840 -280 {}
N 4840 -280 4960 -280 {}
N 4840 -280 4840 0 {}
N 5040 -280 5040 0 {}
N 4880 -30 4880 -90 {}
N 5080 -30 5080 -120 {}
N 4880 0 4970 0 {}
N 5080 0 5180 0 {}
N 4880 30 4880 70 {}
N 5080 30 5080 70 {}
N 4880 70 4980 70 {}
N 4980 70 5080 70 {}
N 4980 70 4980 110 {}
N 4940 140 4940 210 {}
N 4980 140 5090 140 {}
N 5090 140 5090 250 {}
N 4980 170 4980 250 {}
