v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MSB CELL: 60 LSB MAIN LEG AND 8 LSB R-2R TRIM} -600 -560 0 0 0.4 0.4 {}
T {U = 250 kOhm (250.3 um of 0.35 um strip), 2U = 501.6 um} -600 -510 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=sum}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=dum}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=mp}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=mn}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=tp[4:0]}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=tn[4:0]}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=hp}
C {devices/ipin.sym} -600 -160 0 0 {name=p9 lab=hn}
C {devices/iopin.sym} -600 -130 0 0 {name=p10 lab=vss}

T {MAIN LEG} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RM L=32.53 model=res_high_po_0p35 spiceprefix=X mult=1}
T {33.3 kOhm: 15 uA at 0.5 V} 20 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vref}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=sw}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MMP L=0.15 W=92 nf=16 mult=1 ad=13.34 pd=96.64 as=15.01 ps=108.72 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l4 lab=sum}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=mp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=sw}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MMN L=0.15 W=92 nf=16 mult=1 ad=13.34 pd=96.64 as=15.01 ps=108.72 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l8 lab=dum}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=mn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=sw}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 lab=vss}
T {pair sized 1.35 um per LSB of its 68 LSB peak, Ron 0.2% of the leg at 1.62 V, -40 C} 180 60 0 0 0.2 0.2 {}

T {TRIM LADDER} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=RL4 L=501.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l12 lab=vref}
C {devices/lab_pin.sym} 0 330 0 0 {name=l13 lab=leg4}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=MTP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 270 0 0 {name=l15 lab=sw}
C {devices/lab_pin.sym} 130 300 0 0 {name=l16 lab=tp[4]}
C {devices/lab_pin.sym} 170 330 0 0 {name=l17 lab=leg4}
C {devices/lab_pin.sym} 170 300 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MTN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l19 lab=dum}
C {devices/lab_pin.sym} 280 300 0 0 {name=l20 lab=tn[4]}
C {devices/lab_pin.sym} 320 330 0 0 {name=l21 lab=leg4}
C {devices/lab_pin.sym} 320 300 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=RS2 L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l23 lab=vref}
C {devices/lab_pin.sym} 0 630 0 0 {name=l24 lab=node2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l25 lab=vss}
T {4 LSB leg; switches equal in every leg, the ladder is trimmed by its own search} 0 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 500 300 0 0 {name=RL3 L=501.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l26 lab=node2}
C {devices/lab_pin.sym} 500 330 0 0 {name=l27 lab=leg3}
C {devices/lab_pin.sym} 480 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 300 0 0 {name=MTP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 270 0 0 {name=l29 lab=sw}
C {devices/lab_pin.sym} 630 300 0 0 {name=l30 lab=tp[3]}
C {devices/lab_pin.sym} 670 330 0 0 {name=l31 lab=leg3}
C {devices/lab_pin.sym} 670 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MTN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=dum}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=tn[3]}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=leg3}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 600 0 0 {name=RS3 L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 570 0 0 {name=l37 lab=node2}
C {devices/lab_pin.sym} 500 630 0 0 {name=l38 lab=node3}
C {devices/lab_pin.sym} 480 600 0 0 {name=l39 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} 1000 300 0 0 {name=RL2 L=501.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l40 lab=node3}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l41 lab=leg2}
C {devices/lab_pin.sym} 980 300 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 300 0 0 {name=MTP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 270 0 0 {name=l43 lab=sw}
C {devices/lab_pin.sym} 1130 300 0 0 {name=l44 lab=tp[2]}
C {devices/lab_pin.sym} 1170 330 0 0 {name=l45 lab=leg2}
C {devices/lab_pin.sym} 1170 300 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MTN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l47 lab=dum}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l48 lab=tn[2]}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l49 lab=leg2}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 600 0 0 {name=RS4 L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l51 lab=node3}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l52 lab=node4}
C {devices/lab_pin.sym} 980 600 0 0 {name=l53 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} 1500 300 0 0 {name=RL1 L=501.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l54 lab=node4}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l55 lab=leg1}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 300 0 0 {name=MTP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 270 0 0 {name=l57 lab=sw}
C {devices/lab_pin.sym} 1630 300 0 0 {name=l58 lab=tp[1]}
C {devices/lab_pin.sym} 1670 330 0 0 {name=l59 lab=leg1}
C {devices/lab_pin.sym} 1670 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MTN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l61 lab=dum}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l62 lab=tn[1]}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l63 lab=leg1}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 600 0 0 {name=RS5 L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l65 lab=node4}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l66 lab=node5}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l67 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} 2000 300 0 0 {name=RL0 L=501.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l68 lab=node5}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l69 lab=leg0}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 300 0 0 {name=MTP0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 270 0 0 {name=l71 lab=sw}
C {devices/lab_pin.sym} 2130 300 0 0 {name=l72 lab=tp[0]}
C {devices/lab_pin.sym} 2170 330 0 0 {name=l73 lab=leg0}
C {devices/lab_pin.sym} 2170 300 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MTN0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 0 {name=l75 lab=dum}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l76 lab=tn[0]}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l77 lab=leg0}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 600 0 0 {name=RS6 L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l79 lab=node5}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l80 lab=node6}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l81 lab=vss}

T {HALF STEP AND TERMINATION} 2500 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 300 0 0 {name=RLH L=501.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l82 lab=node6}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l83 lab=legh}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2650 300 0 0 {name=MHP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 270 0 0 {name=l85 lab=sw}
C {devices/lab_pin.sym} 2630 300 0 0 {name=l86 lab=hp}
C {devices/lab_pin.sym} 2670 330 0 0 {name=l87 lab=legh}
C {devices/lab_pin.sym} 2670 300 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MHN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l89 lab=dum}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l90 lab=hn}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l91 lab=legh}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 300 0 0 {name=RLT L=501.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l93 lab=node6}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l94 lab=dum}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l95 lab=vss}
T {termination: 0.125 LSB straight to dum} 2960 360 0 0 0.2 0.2 {}
