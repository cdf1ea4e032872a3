v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 70 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 100 0 0 {name=p3 lab=in}
C {devices/opin.sym} 40 130 0 0 {name=p4 lab=hold}
C {devices/ipin.sym} 40 160 0 0 {name=p5 lab=sample}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=sample}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=hold}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
T {switch nfet: carries the track current} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l7 lab=in}
C {devices/lab_pin.sym} 500 200 0 0 {name=l8 lab=sample_b}
C {devices/lab_pin.sym} 540 170 0 1 {name=l9 lab=hold}
C {devices/lab_pin.sym} 540 200 0 1 {name=l10 lab=vdd}
T {switch pfet: nearly off at the sampled level, 0.35 uS at 0.63 V against 1.2 mS for MN at tt} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MND L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l13 lab=hold}
C {devices/lab_pin.sym} 820 200 0 0 {name=l14 lab=sample_b}
C {devices/lab_pin.sym} 860 230 0 1 {name=l15 lab=hold}
C {devices/lab_pin.sym} 860 200 0 1 {name=l16 lab=vss}
T {dummy: half of MN absorbs its hold-side charge} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 200 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l19 lab=hold}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l20 lab=sample}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l21 lab=hold}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l22 lab=vdd}
T {dummy: half of MP} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l25 lab=sample_b}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l26 lab=sample}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l28 lab=vss}
T {gate inverter} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l31 lab=sample_b}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l32 lab=sample}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 460 0 0 {name=CH1 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 430 0 0 {name=l36 lab=hold}
C {devices/lab_pin.sym} 200 490 0 0 {name=l37 lab=vss}
T {hold: 4 x 2.5 pF, bottom plate on vss} 240 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 460 0 0 {name=CH2 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 0 {name=l40 lab=hold}
C {devices/lab_pin.sym} 520 490 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 460 0 0 {name=CH3 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 430 0 0 {name=l43 lab=hold}
C {devices/lab_pin.sym} 840 490 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 460 0 0 {name=CH4 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l46 lab=hold}
C {devices/lab_pin.sym} 1160 490 0 0 {name=l47 lab=vss}
C {devices/capa.sym} 1480 460 0 0 {name=CW_sample_b m=1 value=2f}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l49 lab=sample_b}
C {devices/lab_pin.sym} 1480 490 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 1800 460 0 0 {name=CW_hold m=1 value=5f}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l52 lab=hold}
C {devices/lab_pin.sym} 1800 490 0 0 {name=l53 lab=vss}
T {wire loads: estimates} 200 720 0 0 0.2 0.2 {}
