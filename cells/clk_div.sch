v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock divider: synchronous count of ck_e with asynchronous clear} -480 -440 0 0 0.5 0.5 {}
T {Word latency. E1 is the first ck_e rising edge after rst_b rises and E0 the edge before it.
rst_b must cross vdd/2 between 300 ps after E0 and 100 ps before E1. An edge is still counted
when rst_b rises up to 90 ps after it, and skipped when rst_b rises 290 ps or more after it.
After edge En the count is n mod 8. ck2 and wclk change at every ck_e rising edge they toggle on,
and lclk toggles where wclk rises, at E(4m+2) for m = 0, 1, 2 ..., first rising at E2.
Word w = 0, 1, 2 ... holds in d[2i] the even bit decided at E(4w+i), i = 0..3, and in d[2i+1]
the odd bit decided at the ck_o rising edge that follows it.
Word w is captured at the lclk edge made at E(4w+6), the falling edge for even w and the
rising edge for odd w, which is lclk edge number w+2 with the first rising edge as number 1.
Example: the even bit decided at E9 is w = 2, i = 1, so it lands in d[2] and is captured on
the falling lclk edge at E14, with the odd bit decided half a cycle later in d[3].} -480 440 0 0 0.25 0.25 {}
T {the standard cells take vdd and vss through their VPWR, VPB, VGND and VNB properties} -300 -320 0 0 0.2 0.2 {}

C {devices/ipin.sym} -480 -120 0 0 {name=p1 lab=ck_e}
C {devices/ipin.sym} -480 180 0 0 {name=p2 lab=rst_b}
C {devices/opin.sym} 2000 -260 0 0 {name=p3 lab=ck2}
C {devices/opin.sym} 2000 -220 0 0 {name=p4 lab=wclk}
C {devices/opin.sym} 2000 -20 0 0 {name=p5 lab=lclk}
C {devices/iopin.sym} -480 -330 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -480 380 0 1 {name=p7 lab=vss}

N -480 -330 1800 -330 {lab=vdd}
N -480 380 230 380 {lab=vss}
N 230 380 740 380 {lab=vss}
N 740 380 1800 380 {lab=vss}

N -480 -120 -110 -120 {lab=ck_e}
N -110 -120 510 -120 {lab=ck_e}
N 510 -120 1370 -120 {lab=ck_e}
N -110 -120 -110 -20 {lab=ck_e}
N -110 -20 -90 -20 {lab=ck_e}
N 510 -120 510 -20 {lab=ck_e}
N 510 -20 530 -20 {lab=ck_e}
N 1370 -120 1370 -20 {lab=ck_e}
N 1370 -20 1390 -20 {lab=ck_e}

N -480 180 -110 180 {lab=rst_b}
N -110 180 510 180 {lab=rst_b}
N 510 180 1370 180 {lab=rst_b}
N -110 180 -110 20 {lab=rst_b}
N -110 20 -90 20 {lab=rst_b}
N 510 180 510 20 {lab=rst_b}
N 510 20 530 20 {lab=rst_b}
N 1370 180 1370 20 {lab=rst_b}
N 1370 20 1390 20 {lab=rst_b}

T {divide by 2} -150 -175 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrbp_2.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 2: ck2 reaches both
demux load gates directly} -70 40 0 0 0.2 0.2 {}
N 90 0 110 0 {lab=ck2_b}
N 110 0 110 110 {lab=ck2_b}
N 110 110 -150 110 {lab=ck2_b}
N -150 110 -150 0 {lab=ck2_b}
N -150 0 -90 0 {lab=ck2_b}
N 110 110 140 110 {lab=ck2_b}
C {devices/lab_pin.sym} 140 110 0 1 {name=l1 lab=ck2_b}

N 90 -20 150 -20 {lab=ck2}
N 150 -20 230 -20 {lab=ck2}
N 230 -20 280 -20 {lab=ck2}
N 150 -20 150 -260 {lab=ck2}
N 150 -260 2000 -260 {lab=ck2}
N 230 -20 230 250 {lab=ck2}
C {devices/capa.sym} 230 280 0 0 {name=Cw1
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 110 270 0 0 0.2 0.2 {}
N 230 310 230 380 {lab=vss}

T {divide by 4} 280 -175 0 0 0.3 0.3 {}
C {sky130_stdcells/xor2_1.sym} 340 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1: one flop input} 290 40 0 0 0.2 0.2 {}
N 400 0 530 0 {lab=net1}
C {sky130_stdcells/dfrtp_2.sym} 620 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 2: same delay as ck2
into the load gates} 550 40 0 0 0.2 0.2 {}

N 710 -20 740 -20 {lab=wclk}
N 740 -20 740 0 {lab=wclk}
N 740 0 800 0 {lab=wclk}
N 800 0 920 0 {lab=wclk}
N 800 0 800 -220 {lab=wclk}
N 800 -220 2000 -220 {lab=wclk}
N 740 0 740 110 {lab=wclk}
N 740 110 260 110 {lab=wclk}
N 260 110 260 20 {lab=wclk}
N 260 20 280 20 {lab=wclk}
N 740 110 740 250 {lab=wclk}
C {devices/capa.sym} 740 280 0 0 {name=Cw2
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 620 270 0 0 0.2 0.2 {}
N 740 310 740 380 {lab=vss}

T {divide by 8, toggled as wclk rises} 880 -175 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l2 lab=ck2_b}
N 900 -40 920 -40 {lab=ck2_b}
C {sky130_stdcells/nor2_1.sym} 980 -20 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1: one gate input} 930 20 0 0 0.2 0.2 {}
N 1040 -20 1140 -20 {lab=net2}
C {sky130_stdcells/xor2_1.sym} 1200 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1: one flop input} 1150 40 0 0 0.2 0.2 {}
N 1260 0 1390 0 {lab=net3}
C {sky130_stdcells/dfrtp_1.sym} 1480 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drive 1: only the clock buffer} 1410 40 0 0 0.2 0.2 {}

N 1570 -20 1600 -20 {lab=net4}
N 1600 -20 1660 -20 {lab=net4}
N 1600 -20 1600 110 {lab=net4}
N 1600 110 1120 110 {lab=net4}
N 1120 110 1120 20 {lab=net4}
N 1120 20 1140 20 {lab=net4}
C {sky130_stdcells/clkbuf_4.sym} 1700 -20 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drives the 16 input flops
of the logic} 1640 -110 0 0 0.2 0.2 {}

N 1740 -20 1800 -20 {lab=lclk}
N 1800 -20 2000 -20 {lab=lclk}
N 1800 -20 1800 250 {lab=lclk}
C {devices/capa.sym} 1800 280 0 0 {name=Cw3
m=1
value=60f
footprint=1206
device="ceramic capacitor"}
T {est. wire load} 1680 270 0 0 0.2 0.2 {}
N 1800 310 1800 380 {lab=vss}
