v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:4 demultiplexer of one slicer phase} -500 -1040 0 0 0.4 0.4 {}
T {ck2 and wclk change shortly after ck_e rises. The even demux samples them half a cycle later} -500 -980 0 0 0.25 0.25 {}
T {and the odd demux just before, which gives both the same divider state at the same shift of their} -500 -958 0 0 0.25 0.25 {}
T {own phase. Plain flops take the sample, and the word enable then has a full cycle to reach DE.} -500 -936 0 0 0.25 0.25 {}
T {The standard cells reach vdd and vss through their power attributes, not through wires.} -500 -896 0 0 0.25 0.25 {}
C {devices/ipin.sym} -500 -390 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -500 -680 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -500 -190 0 0 {name=p3 lab=ck2}
C {devices/ipin.sym} -500 -50 0 0 {name=p4 lab=wclk}
C {devices/opin.sym} 3300 300 0 0 {name=p5 lab=q[3]}
C {devices/opin.sym} 3300 260 0 0 {name=p6 lab=q[2]}
C {devices/opin.sym} 3300 220 0 0 {name=p7 lab=q[1]}
C {devices/opin.sym} 3300 180 0 0 {name=p8 lab=q[0]}
C {devices/iopin.sym} -500 -800 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -500 520 0 1 {name=p10 lab=vss}

T {local clock} -340 -760 0 0 0.3 0.3 {}
C {sky130_stdcells/clkbuf_1.sym} -300 -680 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {175 ps at ss and 120 ps at ff with the inverter, which} -360 -650 0 0 0.2 0.2 {}
T {balances the even setup at ss against the odd hold at ff} -360 -634 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} 250 -680 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {every flop on the falling edge of ck} 190 -650 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 460 -680 0 0 {name=l1 sig_type=std_logic lab=shift_ck}

T {shift register} 860 -490 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 900 -400 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1: one flop input each} 830 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1400 -400 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1, as x3} 1330 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1900 -400 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1, as x3} 1830 -360 0 0 0.2 0.2 {}

T {divider state, one shift ahead of the load} -150 -320 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} -60 -200 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1: one gate input} -150 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -60 -60 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1: one gate input} -150 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 330 100 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {high after state 2 is sampled, and} 270 150 0 0 0.2 0.2 {}
T {the word loads at the next shift} 270 166 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 600 100 0 0 {name=l2 sig_type=std_logic lab=load}

T {word load, once every four ck cycles} 830 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/edfxtp_1.sym} 880 0 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1: two logic} 810 40 0 0 0.2 0.2 {}
T {flops and the route} 810 56 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 1380 0 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1, as x9} 1310 40 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 1880 0 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1, as x9} 1810 40 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 2380 0 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1, as x9} 2310 40 0 0 0.2 0.2 {}

T {wire loads} 2540 390 0 0 0.3 0.3 {}
C {devices/capa.sym} 2700 400 0 0 {name=Cw1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 2715 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2850 400 0 0 {name=Cw2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 2865 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 400 0 0 {name=Cw3
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 3015 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 3150 400 0 0 {name=Cw4
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 3165 440 0 0 0.2 0.2 {}

N -500 -800 3150 -800 {}

N -500 520 2700 520 {}
N 2700 520 2850 520 {}
N 2850 520 3000 520 {}
N 3000 520 3150 520 {}
N 2700 430 2700 520 {}
N 2850 430 2850 520 {}
N 3000 430 3000 520 {}
N 3150 430 3150 520 {}

N -500 -680 -340 -680 {}
N -260 -680 210 -680 {}

N 290 -680 460 -680 {}
N 460 -680 620 -680 {}
N 620 -680 620 -520 {}
N 620 -520 810 -520 {}
N 810 -520 810 -410 {}
N 810 -520 1310 -520 {}
N 1310 -520 1310 -410 {}
N 1310 -520 1810 -520 {}
N 1810 -520 1810 -410 {}
N 1810 -520 2600 -520 {}
N 2600 -520 2600 -200 {}
N 2600 -200 2290 -200 {}
N 2290 -200 2290 -20 {}
N 2290 -200 1790 -200 {}
N 1790 -200 1790 -20 {}
N 1790 -200 1290 -200 {}
N 1290 -200 1290 -20 {}
N 1290 -200 790 -200 {}
N 790 -200 790 -20 {}
N 620 -520 -200 -520 {}
N -200 -520 -200 -210 {}
N -200 -210 -150 -210 {}
N -200 -210 -200 -70 {}
N -200 -70 -150 -70 {}

N -500 -390 750 -390 {}
N 750 -390 810 -390 {}
N 750 -390 750 0 {}
N 750 0 790 0 {}

N 990 -410 1250 -410 {}
N 1250 -410 1250 -390 {}
N 1250 -390 1310 -390 {}
N 1250 -390 1250 0 {}
N 1250 0 1290 0 {}

N 1490 -410 1750 -410 {}
N 1750 -410 1750 -390 {}
N 1750 -390 1810 -390 {}
N 1750 -390 1750 0 {}
N 1750 0 1790 0 {}

N 1990 -410 2250 -410 {}
N 2250 -410 2250 0 {}
N 2250 0 2290 0 {}

N -500 -190 -150 -190 {}
N -500 -50 -150 -50 {}
N 30 -210 180 -210 {}
N 180 -210 180 80 {}
N 180 80 270 80 {}
N 30 -70 120 -70 {}
N 120 -70 120 120 {}
N 120 120 270 120 {}

N 390 100 600 100 {}
N 600 100 770 100 {}
N 770 100 770 20 {}
N 770 20 790 20 {}
N 770 100 1270 100 {}
N 1270 100 1270 20 {}
N 1270 20 1290 20 {}
N 1270 100 1770 100 {}
N 1770 100 1770 20 {}
N 1770 20 1790 20 {}
N 1770 100 2270 100 {}
N 2270 100 2270 20 {}
N 2270 20 2290 20 {}

N 970 -20 1010 -20 {}
N 1010 -20 1010 300 {}
N 1010 300 3150 300 {}
N 3150 300 3300 300 {}
N 3150 300 3150 370 {}

N 1470 -20 1510 -20 {}
N 1510 -20 1510 260 {}
N 1510 260 3000 260 {}
N 3000 260 3300 260 {}
N 3000 260 3000 370 {}

N 1970 -20 2010 -20 {}
N 2010 -20 2010 220 {}
N 2010 220 2850 220 {}
N 2850 220 3300 220 {}
N 2850 220 2850 370 {}

N 2470 -20 2510 -20 {}
N 2510 -20 2510 180 {}
N 2510 180 2700 180 {}
N 2700 180 3300 180 {}
N 2700 180 2700 370 {}
