v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MAKE-BEFORE-BREAK PAIR DRIVER} -400 -400 0 0 0.4 0.4 {}
T {cross-coupled NANDs hold the on-going gate high before the off-going one falls, so the switch node never floats toward vref} -400 -350 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -280 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -250 0 0 {name=p2 lab=p}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=n}
C {devices/iopin.sym} -400 -190 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p5 lab=vss}

T {INPUT INVERTER} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP L=0.15 W=1.3 nf=1 mult=1 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0.22 nrs=0.22 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MIN L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=inb}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {minimum inverter: it sets the overlap} 40 60 0 0 0.2 0.2 {}

T {P = NAND(INB, N)} 300 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MAP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=inb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=p}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MAP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 430 0 0 0 {name=l14 lab=n}
C {devices/lab_pin.sym} 470 30 0 0 {name=l15 lab=p}
C {devices/lab_pin.sym} 470 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MAN1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l17 lab=p}
C {devices/lab_pin.sym} 280 150 0 0 {name=l18 lab=inb}
C {devices/lab_pin.sym} 320 180 0 0 {name=l19 lab=stacka}
C {devices/lab_pin.sym} 320 150 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MAN2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l21 lab=stacka}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=n}
C {devices/lab_pin.sym} 320 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l24 lab=vss}
T {2 um: edges of a few ns into the 92 um MSB pair gates} 340 360 0 0 0.2 0.2 {}

T {N = NAND(IN, P)} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MBP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 720 30 0 0 {name=l27 lab=n}
C {devices/lab_pin.sym} 720 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MBP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 830 0 0 0 {name=l30 lab=p}
C {devices/lab_pin.sym} 870 30 0 0 {name=l31 lab=n}
C {devices/lab_pin.sym} 870 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MBN1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 0 {name=l33 lab=n}
C {devices/lab_pin.sym} 680 150 0 0 {name=l34 lab=in}
C {devices/lab_pin.sym} 720 180 0 0 {name=l35 lab=stackb}
C {devices/lab_pin.sym} 720 150 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MBN2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l37 lab=stackb}
C {devices/lab_pin.sym} 680 300 0 0 {name=l38 lab=p}
C {devices/lab_pin.sym} 720 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 300 0 0 {name=l40 lab=vss}

T {WIRE LOADS (ESTIMATED)} 0 450 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 550 0 0 {name=CW1 m=1 value=2f}
C {devices/lab_pin.sym} 0 520 0 0 {name=l41 lab=inb}
C {devices/lab_pin.sym} 0 580 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 150 550 0 0 {name=CW2 m=1 value=15f}
C {devices/lab_pin.sym} 150 520 0 0 {name=l43 lab=p}
C {devices/lab_pin.sym} 150 580 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 300 550 0 0 {name=CW3 m=1 value=15f}
C {devices/lab_pin.sym} 300 520 0 0 {name=l45 lab=n}
C {devices/lab_pin.sym} 300 580 0 0 {name=l46 lab=vss}
T {gate line run to the array} 340 580 0 0 0.2 0.2 {}
