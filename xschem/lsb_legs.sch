v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BINARY LSB LEGS AND EXTRA UNIT} -600 -560 0 0 0.4 0.4 {}
T {every leg is built from U = 250 kOhm (250.3 um of 0.35 um strip) and runs from vref, so no leg depends on another} -600 -510 0 0 0.25 0.25 {}
T {pairs scale at 1.35 um per LSB, Ron 0.2% of every leg at 1.62 V, -40 C} -600 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=sum}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=dum}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=lsbp[5:0]}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=lsbn[5:0]}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=extrap}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=extran}
C {devices/iopin.sym} -600 -190 0 0 {name=p8 lab=vss}

T {32 LSB: 4 U IN PARALLEL} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R5A L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vref}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=sw5}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 0 0 0 {name=R5B L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l4 lab=vref}
C {devices/lab_pin.sym} 80 30 0 0 {name=l5 lab=sw5}
C {devices/lab_pin.sym} 60 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 0 0 0 {name=R5C L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l7 lab=vref}
C {devices/lab_pin.sym} 160 30 0 0 {name=l8 lab=sw5}
C {devices/lab_pin.sym} 140 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 0 0 0 {name=R5D L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l10 lab=vref}
C {devices/lab_pin.sym} 240 30 0 0 {name=l11 lab=sw5}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MP5 L=0.15 W=43.2 nf=8 mult=1 ad=6.264 pd=45.52 as=7.83 ps=56.9 nrd=0.0067 nrs=0.0067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=sum}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=lsbp[5]}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=sw5}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=MN5 L=0.15 W=43.2 nf=8 mult=1 ad=6.264 pd=45.52 as=7.83 ps=56.9 nrd=0.0067 nrs=0.0067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 170 0 0 {name=l17 lab=dum}
C {devices/lab_pin.sym} 130 200 0 0 {name=l18 lab=lsbn[5]}
C {devices/lab_pin.sym} 170 230 0 0 {name=l19 lab=sw5}
C {devices/lab_pin.sym} 170 200 0 0 {name=l20 lab=vss}

T {16 LSB: 2 U IN PARALLEL} 500 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=R4A L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l21 lab=vref}
C {devices/lab_pin.sym} 500 30 0 0 {name=l22 lab=sw4}
C {devices/lab_pin.sym} 480 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 0 0 0 {name=R4B L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l24 lab=vref}
C {devices/lab_pin.sym} 580 30 0 0 {name=l25 lab=sw4}
C {devices/lab_pin.sym} 560 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MP4 L=0.15 W=21.6 nf=4 mult=1 ad=3.132 pd=22.76 as=4.698 ps=34.14 nrd=0.0134 nrs=0.0134 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l27 lab=sum}
C {devices/lab_pin.sym} 480 200 0 0 {name=l28 lab=lsbp[4]}
C {devices/lab_pin.sym} 520 230 0 0 {name=l29 lab=sw4}
C {devices/lab_pin.sym} 520 200 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 200 0 0 {name=MN4 L=0.15 W=21.6 nf=4 mult=1 ad=3.132 pd=22.76 as=4.698 ps=34.14 nrd=0.0134 nrs=0.0134 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 170 0 0 {name=l31 lab=dum}
C {devices/lab_pin.sym} 630 200 0 0 {name=l32 lab=lsbn[4]}
C {devices/lab_pin.sym} 670 230 0 0 {name=l33 lab=sw4}
C {devices/lab_pin.sym} 670 200 0 0 {name=l34 lab=vss}

T {8 LSB: 1 U} 1000 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R3A L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l35 lab=vref}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l36 lab=sw3}
C {devices/lab_pin.sym} 980 0 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MP3 L=0.15 W=10.8 nf=2 mult=1 ad=1.566 pd=11.38 as=3.132 ps=22.76 nrd=0.027 nrs=0.027 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l38 lab=sum}
C {devices/lab_pin.sym} 980 200 0 0 {name=l39 lab=lsbp[3]}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l40 lab=sw3}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 200 0 0 {name=MN3 L=0.15 W=10.8 nf=2 mult=1 ad=1.566 pd=11.38 as=3.132 ps=22.76 nrd=0.027 nrs=0.027 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 170 0 0 {name=l42 lab=dum}
C {devices/lab_pin.sym} 1130 200 0 0 {name=l43 lab=lsbn[3]}
C {devices/lab_pin.sym} 1170 230 0 0 {name=l44 lab=sw3}
C {devices/lab_pin.sym} 1170 200 0 0 {name=l45 lab=vss}

T {4 LSB: 2 U IN SERIES} 1500 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R2A L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l46 lab=vref}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l47 lab=chain2a}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1580 0 0 0 {name=R2B L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l49 lab=chain2a}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l50 lab=sw2}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MP2 L=0.15 W=5.4 nf=1 mult=1 ad=1.566 pd=11.38 as=1.566 ps=11.38 nrd=0.054 nrs=0.054 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l52 lab=sum}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l53 lab=lsbp[2]}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l54 lab=sw2}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 200 0 0 {name=MN2 L=0.15 W=5.4 nf=1 mult=1 ad=1.566 pd=11.38 as=1.566 ps=11.38 nrd=0.054 nrs=0.054 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 170 0 0 {name=l56 lab=dum}
C {devices/lab_pin.sym} 1630 200 0 0 {name=l57 lab=lsbn[2]}
C {devices/lab_pin.sym} 1670 230 0 0 {name=l58 lab=sw2}
C {devices/lab_pin.sym} 1670 200 0 0 {name=l59 lab=vss}

T {2 LSB: 4 U IN SERIES} 2000 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=R1A L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l60 lab=vref}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l61 lab=chain1a}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 0 0 0 {name=R1B L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l63 lab=chain1a}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l64 lab=chain1b}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 0 0 0 {name=R1C L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l66 lab=chain1b}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l67 lab=chain1c}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 0 0 0 {name=R1D L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l69 lab=chain1c}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l70 lab=sw1}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MP1 L=0.15 W=2.7 nf=1 mult=1 ad=0.783 pd=5.98 as=0.783 ps=5.98 nrd=0.107 nrs=0.107 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l72 lab=sum}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l73 lab=lsbp[1]}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l74 lab=sw1}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 200 0 0 {name=MN1 L=0.15 W=2.7 nf=1 mult=1 ad=0.783 pd=5.98 as=0.783 ps=5.98 nrd=0.107 nrs=0.107 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 170 0 0 {name=l76 lab=dum}
C {devices/lab_pin.sym} 2130 200 0 0 {name=l77 lab=lsbn[1]}
C {devices/lab_pin.sym} 2170 230 0 0 {name=l78 lab=sw1}
C {devices/lab_pin.sym} 2170 200 0 0 {name=l79 lab=vss}

T {1 LSB: 8 U IN SERIES} 2500 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 0 0 0 {name=R0A L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l80 lab=vref}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l81 lab=chain0a}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2580 0 0 0 {name=R0B L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2580 -30 0 0 {name=l83 lab=chain0a}
C {devices/lab_pin.sym} 2580 30 0 0 {name=l84 lab=chain0b}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2660 0 0 0 {name=R0C L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2660 -30 0 0 {name=l86 lab=chain0b}
C {devices/lab_pin.sym} 2660 30 0 0 {name=l87 lab=chain0c}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2740 0 0 0 {name=R0D L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2740 -30 0 0 {name=l89 lab=chain0c}
C {devices/lab_pin.sym} 2740 30 0 0 {name=l90 lab=chain0d}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2820 0 0 0 {name=R0E L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l92 lab=chain0d}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l93 lab=chain0e}
C {devices/lab_pin.sym} 2800 0 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 0 0 0 {name=R0F L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l95 lab=chain0e}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l96 lab=chain0f}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2980 0 0 0 {name=R0G L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 -30 0 0 {name=l98 lab=chain0f}
C {devices/lab_pin.sym} 2980 30 0 0 {name=l99 lab=chain0g}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3060 0 0 0 {name=R0H L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3060 -30 0 0 {name=l101 lab=chain0g}
C {devices/lab_pin.sym} 3060 30 0 0 {name=l102 lab=sw0}
C {devices/lab_pin.sym} 3040 0 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MP0 L=0.15 W=1.35 nf=1 mult=1 ad=0.3915 pd=3.28 as=0.3915 ps=3.28 nrd=0.215 nrs=0.215 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l104 lab=sum}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l105 lab=lsbp[0]}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l106 lab=sw0}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2650 200 0 0 {name=MN0 L=0.15 W=1.35 nf=1 mult=1 ad=0.3915 pd=3.28 as=0.3915 ps=3.28 nrd=0.215 nrs=0.215 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 170 0 0 {name=l108 lab=dum}
C {devices/lab_pin.sym} 2630 200 0 0 {name=l109 lab=lsbn[0]}
C {devices/lab_pin.sym} 2670 230 0 0 {name=l110 lab=sw0}
C {devices/lab_pin.sym} 2670 200 0 0 {name=l111 lab=vss}

T {EXTRA UNIT: 8 U IN SERIES, ON ONLY IN THE REFERENCE CODE} 3500 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 0 0 0 {name=RXA L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l112 lab=vref}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l113 lab=chainxa}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3580 0 0 0 {name=RXB L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3580 -30 0 0 {name=l115 lab=chainxa}
C {devices/lab_pin.sym} 3580 30 0 0 {name=l116 lab=chainxb}
C {devices/lab_pin.sym} 3560 0 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3660 0 0 0 {name=RXC L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3660 -30 0 0 {name=l118 lab=chainxb}
C {devices/lab_pin.sym} 3660 30 0 0 {name=l119 lab=chainxc}
C {devices/lab_pin.sym} 3640 0 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3740 0 0 0 {name=RXD L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3740 -30 0 0 {name=l121 lab=chainxc}
C {devices/lab_pin.sym} 3740 30 0 0 {name=l122 lab=chainxd}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3820 0 0 0 {name=RXE L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l124 lab=chainxd}
C {devices/lab_pin.sym} 3820 30 0 0 {name=l125 lab=chainxe}
C {devices/lab_pin.sym} 3800 0 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3900 0 0 0 {name=RXF L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l127 lab=chainxe}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l128 lab=chainxf}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3980 0 0 0 {name=RXG L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3980 -30 0 0 {name=l130 lab=chainxf}
C {devices/lab_pin.sym} 3980 30 0 0 {name=l131 lab=chainxg}
C {devices/lab_pin.sym} 3960 0 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4060 0 0 0 {name=RXH L=250.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4060 -30 0 0 {name=l133 lab=chainxg}
C {devices/lab_pin.sym} 4060 30 0 0 {name=l134 lab=swx}
C {devices/lab_pin.sym} 4040 0 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MPX L=0.15 W=1.35 nf=1 mult=1 ad=0.3915 pd=3.28 as=0.3915 ps=3.28 nrd=0.215 nrs=0.215 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 170 0 0 {name=l136 lab=sum}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l137 lab=extrap}
C {devices/lab_pin.sym} 3520 230 0 0 {name=l138 lab=swx}
C {devices/lab_pin.sym} 3520 200 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3650 200 0 0 {name=MNX L=0.15 W=1.35 nf=1 mult=1 ad=0.3915 pd=3.28 as=0.3915 ps=3.28 nrd=0.215 nrs=0.215 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3670 170 0 0 {name=l140 lab=dum}
C {devices/lab_pin.sym} 3630 200 0 0 {name=l141 lab=extran}
C {devices/lab_pin.sym} 3670 230 0 0 {name=l142 lab=swx}
C {devices/lab_pin.sym} 3670 200 0 0 {name=l143 lab=vss}

T {WIRE LOADS (ESTIMATED)} 0 400 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 500 0 0 {name=CW1 m=1 value=10f}
C {devices/lab_pin.sym} 0 470 0 0 {name=l144 lab=sw5}
C {devices/lab_pin.sym} 0 530 0 0 {name=l145 lab=vss}
C {devices/capa.sym} 100 500 0 0 {name=CW2 m=1 value=8f}
C {devices/lab_pin.sym} 100 470 0 0 {name=l146 lab=sw4}
C {devices/lab_pin.sym} 100 530 0 0 {name=l147 lab=vss}
C {devices/capa.sym} 200 500 0 0 {name=CW3 m=1 value=6f}
C {devices/lab_pin.sym} 200 470 0 0 {name=l148 lab=sw3}
C {devices/lab_pin.sym} 200 530 0 0 {name=l149 lab=vss}
C {devices/capa.sym} 300 500 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} 300 470 0 0 {name=l150 lab=sw2}
C {devices/lab_pin.sym} 300 530 0 0 {name=l151 lab=vss}
C {devices/capa.sym} 400 500 0 0 {name=CW5 m=1 value=5f}
C {devices/lab_pin.sym} 400 470 0 0 {name=l152 lab=sw1}
C {devices/lab_pin.sym} 400 530 0 0 {name=l153 lab=vss}
C {devices/capa.sym} 500 500 0 0 {name=CW6 m=1 value=5f}
C {devices/lab_pin.sym} 500 470 0 0 {name=l154 lab=sw0}
C {devices/lab_pin.sym} 500 530 0 0 {name=l155 lab=vss}
C {devices/capa.sym} 600 500 0 0 {name=CW7 m=1 value=5f}
C {devices/lab_pin.sym} 600 470 0 0 {name=l156 lab=swx}
C {devices/lab_pin.sym} 600 530 0 0 {name=l157 lab=vss}
C {devices/capa.sym} 700 500 0 0 {name=CW8 m=1 value=150f}
C {devices/lab_pin.sym} 700 470 0 0 {name=l158 lab=sum}
C {devices/lab_pin.sym} 700 530 0 0 {name=l159 lab=vss}
C {devices/capa.sym} 800 500 0 0 {name=CW9 m=1 value=150f}
C {devices/lab_pin.sym} 800 470 0 0 {name=l160 lab=dum}
C {devices/lab_pin.sym} 800 530 0 0 {name=l161 lab=vss}
