v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 70 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 100 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 130 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} 40 160 0 0 {name=p5 lab=clk}
C {devices/opin.sym} 40 190 0 0 {name=p6 lab=cmp}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=clkb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
T {evaluates while clk is low} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MCP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l7 lab=clkb}
C {devices/lab_pin.sym} 500 200 0 0 {name=l8 lab=clk}
C {devices/lab_pin.sym} 540 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 200 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l12 lab=tail}
C {devices/lab_pin.sym} 820 200 0 0 {name=l13 lab=clkb}
C {devices/lab_pin.sym} 860 230 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 860 200 0 1 {name=l15 lab=vss}
T {tail switch} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 200 0 0 {name=M1 L=0.5 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l18 lab=x1}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l20 lab=tail}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l21 lab=vss}
T {input pair: 4 um2 each for offset} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=M2 L=0.5 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l24 lab=x2}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l26 lab=tail}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l29 lab=q1}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l30 lab=q2}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l31 lab=x1}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l32 lab=vss}
T {cross-coupled nfets} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l35 lab=q2}
C {devices/lab_pin.sym} 180 460 0 0 {name=l36 lab=q1}
C {devices/lab_pin.sym} 220 490 0 1 {name=l37 lab=x2}
C {devices/lab_pin.sym} 220 460 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 460 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l40 lab=q1}
C {devices/lab_pin.sym} 500 460 0 0 {name=l41 lab=q2}
C {devices/lab_pin.sym} 540 430 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 540 460 0 1 {name=l43 lab=vdd}
T {cross-coupled pfets} 560 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 460 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l46 lab=q2}
C {devices/lab_pin.sym} 820 460 0 0 {name=l47 lab=q1}
C {devices/lab_pin.sym} 860 430 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 860 460 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 460 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 490 0 1 {name=l51 lab=q1}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l52 lab=clkb}
C {devices/lab_pin.sym} 1180 430 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1180 460 0 1 {name=l54 lab=vdd}
T {reset to vdd while clk is high} 1200 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 460 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l57 lab=q2}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l58 lab=clkb}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1500 460 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 460 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l62 lab=x1}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l63 lab=clkb}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MR4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 1 {name=l67 lab=x2}
C {devices/lab_pin.sym} 180 720 0 0 {name=l68 lab=clkb}
C {devices/lab_pin.sym} 220 690 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 220 720 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l72 lab=set}
C {devices/lab_pin.sym} 500 720 0 0 {name=l73 lab=q1}
C {devices/lab_pin.sym} 540 690 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 540 720 0 1 {name=l75 lab=vdd}
T {q buffers: state-independent load} 560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 690 0 1 {name=l78 lab=set}
C {devices/lab_pin.sym} 820 720 0 0 {name=l79 lab=q1}
C {devices/lab_pin.sym} 860 750 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 860 720 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 720 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 750 0 1 {name=l83 lab=rst}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l84 lab=q2}
C {devices/lab_pin.sym} 1180 690 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1180 720 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 720 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 690 0 1 {name=l88 lab=rst}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l89 lab=q2}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MS1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l93 lab=sp1}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l94 lab=rst}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l96 lab=vdd}
T {NOR pair: set raises cmp} 1840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=MS2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l99 lab=cmp}
C {devices/lab_pin.sym} 180 980 0 0 {name=l100 lab=cmpb}
C {devices/lab_pin.sym} 220 950 0 1 {name=l101 lab=sp1}
C {devices/lab_pin.sym} 220 980 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 980 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 950 0 1 {name=l104 lab=cmp}
C {devices/lab_pin.sym} 500 980 0 0 {name=l105 lab=rst}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 540 980 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 980 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 950 0 1 {name=l109 lab=cmp}
C {devices/lab_pin.sym} 820 980 0 0 {name=l110 lab=cmpb}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 860 980 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 980 0 0 {name=MS5 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1010 0 1 {name=l114 lab=sp2}
C {devices/lab_pin.sym} 1140 980 0 0 {name=l115 lab=set}
C {devices/lab_pin.sym} 1180 950 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 1180 980 0 1 {name=l117 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 980 0 0 {name=MS6 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l119 lab=cmpb}
C {devices/lab_pin.sym} 1460 980 0 0 {name=l120 lab=cmp}
C {devices/lab_pin.sym} 1500 950 0 1 {name=l121 lab=sp2}
C {devices/lab_pin.sym} 1500 980 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 980 0 0 {name=MS7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l124 lab=cmpb}
C {devices/lab_pin.sym} 1780 980 0 0 {name=l125 lab=set}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1820 980 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=MS8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l129 lab=cmpb}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l130 lab=cmp}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 220 1240 0 1 {name=l132 lab=vss}
C {devices/capa.sym} 520 1240 0 0 {name=CW_clkb m=1 value=3f}
C {devices/lab_pin.sym} 520 1210 0 0 {name=l134 lab=clkb}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l135 lab=vss}
C {devices/capa.sym} 840 1240 0 0 {name=CW_tail m=1 value=2f}
C {devices/lab_pin.sym} 840 1210 0 0 {name=l137 lab=tail}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 1160 1240 0 0 {name=CW_x1 m=1 value=2f}
C {devices/lab_pin.sym} 1160 1210 0 0 {name=l140 lab=x1}
C {devices/lab_pin.sym} 1160 1270 0 0 {name=l141 lab=vss}
C {devices/capa.sym} 1480 1240 0 0 {name=CW_x2 m=1 value=2f}
C {devices/lab_pin.sym} 1480 1210 0 0 {name=l143 lab=x2}
C {devices/lab_pin.sym} 1480 1270 0 0 {name=l144 lab=vss}
C {devices/capa.sym} 1800 1240 0 0 {name=CW_q1 m=1 value=2f}
C {devices/lab_pin.sym} 1800 1210 0 0 {name=l146 lab=q1}
C {devices/lab_pin.sym} 1800 1270 0 0 {name=l147 lab=vss}
C {devices/capa.sym} 200 1500 0 0 {name=CW_q2 m=1 value=2f}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l149 lab=q2}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l150 lab=vss}
C {devices/capa.sym} 520 1500 0 0 {name=CW_set m=1 value=1f}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l152 lab=set}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l153 lab=vss}
C {devices/capa.sym} 840 1500 0 0 {name=CW_rst m=1 value=1f}
C {devices/lab_pin.sym} 840 1470 0 0 {name=l155 lab=rst}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l156 lab=vss}
C {devices/capa.sym} 1160 1500 0 0 {name=CW_cmpb m=1 value=1f}
C {devices/lab_pin.sym} 1160 1470 0 0 {name=l158 lab=cmpb}
C {devices/lab_pin.sym} 1160 1530 0 0 {name=l159 lab=vss}
C {devices/capa.sym} 1480 1500 0 0 {name=CW_sp1 m=1 value=0.5f}
C {devices/lab_pin.sym} 1480 1470 0 0 {name=l161 lab=sp1}
C {devices/lab_pin.sym} 1480 1530 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 1800 1500 0 0 {name=CW_sp2 m=1 value=0.5f}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l164 lab=sp2}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l165 lab=vss}
T {wire loads: estimates} 200 1760 0 0 0.2 0.2 {}
