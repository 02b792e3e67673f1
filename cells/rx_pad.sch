v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Receiver pad: ESD to both rails and the series damping resistor Rd} -600 -400 0 0 0.5 0.5 {}
T {pad and route load} -520 -310 0 0 0.35 0.35 {}
T {ESD diodes to both rails} -300 -310 0 0 0.35 0.35 {}
T {ESD variants: the plain pd2nw model leaks about 2 uA to ground in ngspice} -300 -270 0 0 0.2 0.2 {}
T {damping resistor Rd} 120 -310 0 0 0.35 0.35 {}
C {devices/iopin.sym} -600 0 0 1 {name=p1 lab=pad}
C {devices/iopin.sym} 440 80 0 0 {name=p2 lab=core}
C {devices/iopin.sym} -600 -200 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 200 0 1 {name=p4 lab=vss}
N -600 -200 -200 -200 {lab=vdd}
N -200 -200 -200 -130 {lab=vdd}
N -600 0 -440 0 {lab=pad}
N -440 0 -200 0 {lab=pad}
N -200 0 -40 0 {lab=pad}
N -40 0 220 0 {lab=pad}
N 220 60 220 80 {lab=core}
N 220 80 440 80 {lab=core}
N -600 200 -440 200 {lab=vss}
N -440 200 -40 200 {lab=vss}
C {devices/capa.sym} -440 100 0 0 {name=Cw1
m=1
value=120f
footprint=1206
device="ceramic capacitor"}
N -440 0 -440 70 {lab=pad}
N -440 130 -440 200 {lab=vss}
T {est. wire load: 60 um pad
on met5 plus route} -380 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} -200 -100 0 0 {name=D2
model=diode_pd2nw_05v5_esd
area=50
perim=30
spiceprefix=X
}
N -200 -70 -200 0 {lab=pad}
T {50 fF, total with plate
0.22 pF tt, 0.24 pF ss} -180 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} -40 100 0 0 {name=D1
model=diode_pw2nd_05v5_esd
area=40
perim=26
spiceprefix=X
}
N -40 0 -40 70 {lab=pad}
N -40 130 -40 200 {lab=vss}
T {55 fF} -20 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 220 30 0 0 {name=R1
W=5
L=1.0
model=res_generic_po
spiceprefix=X
mult=1}
T {9.8 ohm tt: damps the
9 GHz bond-wire mode} 240 100 0 0 0.2 0.2 {}
