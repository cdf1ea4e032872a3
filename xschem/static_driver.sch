v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STATIC PAIR DRIVER} -400 -400 0 0 0.4 0.4 {}
T {trim and half-step lines change only between decisions, so two inverters serve} -400 -350 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -280 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -250 0 0 {name=p2 lab=p}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=n}
C {devices/iopin.sym} -400 -190 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p5 lab=vss}

T {N = NOT IN} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P L=0.15 W=1.3 nf=1 mult=1 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0.22 nrs=0.22 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=n}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1N L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=n}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {1 um trim gates are a light load} 40 60 0 0 0.2 0.2 {}

T {P = NOT N} 300 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2P L=0.15 W=1.3 nf=1 mult=1 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0.22 nrs=0.22 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=p}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M2N L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l13 lab=p}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=n}
C {devices/lab_pin.sym} 320 180 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 150 0 0 {name=l16 lab=vss}

T {WIRE LOADS (ESTIMATED)} 0 300 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 400 0 0 {name=CW1 m=1 value=10f}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 lab=p}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 150 400 0 0 {name=CW2 m=1 value=10f}
C {devices/lab_pin.sym} 150 370 0 0 {name=l19 lab=n}
C {devices/lab_pin.sym} 150 430 0 0 {name=l20 lab=vss}
