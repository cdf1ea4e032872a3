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
C {devices/opin.sym} 40 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 40 190 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 40 220 0 0 {name=p7 lab=az}
C {devices/ipin.sym} 40 250 0 0 {name=p8 lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MB L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 220 170 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vdd}
T {5 uA diode, unit 2/1 for the mirrors} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MT1 L=1 W=26 nf=13 mult=1 ad=4.06 as=4.06 pd=32.06 ps=32.06 nrd=0.01115 nrs=0.01115 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l7 lab=t1}
C {devices/lab_pin.sym} 500 200 0 0 {name=l8 lab=ib}
C {devices/lab_pin.sym} 540 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 200 0 1 {name=l10 lab=vdd}
T {stage 1 tail: 13 units, about 64 uA} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MT2 L=1 W=3.6 nf=2 mult=1 ad=0.522 as=1.044 pd=4.18 ps=8.36 nrd=0.08056 nrs=0.08056 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l13 lab=t2}
C {devices/lab_pin.sym} 820 200 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 860 170 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 860 200 0 1 {name=l16 lab=vdd}
T {stage 2 tail: 1.8 units, about 9 uA} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 200 0 0 {name=MTB L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l19 lab=vb}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l20 lab=ib}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l22 lab=vdd}
T {clamp bias, about 1 uA} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=MVB L=4 W=1 nf=2 mult=1 ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l25 lab=vb}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l26 lab=vb}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l28 lab=vss}
T {clamp level: nfet Vgs tracks the latch pair} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=CVB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l31 lab=vb}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l32 lab=vss}
T {vb decoupling, 0.2 pF} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 460 0 0 {name=M1P L=1 W=640 nf=64 mult=1 ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l35 lab=s1n}
C {devices/lab_pin.sym} 180 460 0 0 {name=l36 lab=inp}
C {devices/lab_pin.sym} 220 430 0 1 {name=l37 lab=t1}
C {devices/lab_pin.sym} 220 460 0 1 {name=l38 lab=t1}
T {input pair: weak inversion and 32 uA for noise, large area for 1/f and offset} 240 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 460 0 0 {name=M1N L=1 W=640 nf=64 mult=1 ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l41 lab=s1p}
C {devices/lab_pin.sym} 500 460 0 0 {name=l42 lab=inn}
C {devices/lab_pin.sym} 540 430 0 1 {name=l43 lab=t1}
C {devices/lab_pin.sym} 540 460 0 1 {name=l44 lab=t1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 460 0 0 {name=R1P L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 430 0 0 {name=l46 lab=s1p}
C {devices/lab_pin.sym} 840 490 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 460 0 0 {name=l48 lab=vss}
T {stage 1 load: about 20k, gain 10, low noise} 880 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 460 0 0 {name=R1N L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l51 lab=s1n}
C {devices/lab_pin.sym} 1160 490 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 460 0 0 {name=M2P L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l55 lab=s2p}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l56 lab=s1n}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l57 lab=t2}
C {devices/lab_pin.sym} 1500 460 0 1 {name=l58 lab=t2}
T {stage 2 pair} 1520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 460 0 0 {name=M2N L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l61 lab=s2n}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l62 lab=s1p}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l63 lab=t2}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l64 lab=t2}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MKP L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l66 lab=s2p}
C {devices/lab_pin.sym} 180 720 0 0 {name=l67 lab=cm2}
C {devices/lab_pin.sym} 220 750 0 1 {name=l68 lab=ks2p}
C {devices/lab_pin.sym} 220 720 0 1 {name=l69 lab=vss}
T {sinks: gates on the load midpoint set the output level} 240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 720 0 0 {name=MKN L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 1 {name=l72 lab=s2n}
C {devices/lab_pin.sym} 500 720 0 0 {name=l73 lab=cm2}
C {devices/lab_pin.sym} 540 750 0 1 {name=l74 lab=ks2n}
C {devices/lab_pin.sym} 540 720 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 720 0 0 {name=RKP L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 690 0 0 {name=l77 lab=ks2p}
C {devices/lab_pin.sym} 840 750 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 820 720 0 0 {name=l79 lab=vss}
T {sink degeneration: lower noise at a low output level} 880 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 720 0 0 {name=RKN L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 690 0 0 {name=l82 lab=ks2n}
C {devices/lab_pin.sym} 1160 750 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 720 0 0 {name=R2P L=540 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 690 0 0 {name=l86 lab=s2p}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l87 lab=cm2}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l88 lab=vss}
T {stage 2 load: 2 x 500k, no DC current} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 720 0 0 {name=R2N L=540 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 690 0 0 {name=l91 lab=s2n}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l92 lab=cm2}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 980 0 0 {name=CBP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 950 0 0 {name=l95 lab=s2p}
C {devices/lab_pin.sym} 200 1010 0 0 {name=l96 lab=vss}
T {band limit: sets the 3.5 MHz pole with R2} 240 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 980 0 0 {name=CBN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 950 0 0 {name=l99 lab=s2n}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 980 0 0 {name=CCP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 950 0 0 {name=l102 lab=outp}
C {devices/lab_pin.sym} 840 1010 0 0 {name=l103 lab=s2p}
T {coupling, 1 pF: top plate on the latch side} 880 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 980 0 0 {name=CCN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 950 0 0 {name=l106 lab=outn}
C {devices/lab_pin.sym} 1160 1010 0 0 {name=l107 lab=s2n}
C {sky130_fd_pr/nfet_01v8.sym} 1480 980 0 0 {name=MZP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 950 0 1 {name=l109 lab=outp}
C {devices/lab_pin.sym} 1460 980 0 0 {name=l110 lab=az}
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l111 lab=vb}
C {devices/lab_pin.sym} 1500 980 0 1 {name=l112 lab=vss}
T {az clamps} 1520 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 980 0 0 {name=MZN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l115 lab=outn}
C {devices/lab_pin.sym} 1780 980 0 0 {name=l116 lab=az}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l117 lab=vb}
C {devices/lab_pin.sym} 1820 980 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=MZE L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l120 lab=outp}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l121 lab=az}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l122 lab=outn}
C {devices/lab_pin.sym} 220 1240 0 1 {name=l123 lab=vss}
T {az equalizer} 240 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1240 0 0 {name=CW_ib m=1 value=3f}
C {devices/lab_pin.sym} 520 1210 0 0 {name=l126 lab=ib}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l127 lab=vss}
C {devices/capa.sym} 840 1240 0 0 {name=CW_t1 m=1 value=10f}
C {devices/lab_pin.sym} 840 1210 0 0 {name=l129 lab=t1}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 1160 1240 0 0 {name=CW_s1p m=1 value=5f}
C {devices/lab_pin.sym} 1160 1210 0 0 {name=l132 lab=s1p}
C {devices/lab_pin.sym} 1160 1270 0 0 {name=l133 lab=vss}
C {devices/capa.sym} 1480 1240 0 0 {name=CW_s1n m=1 value=5f}
C {devices/lab_pin.sym} 1480 1210 0 0 {name=l135 lab=s1n}
C {devices/lab_pin.sym} 1480 1270 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 1800 1240 0 0 {name=CW_t2 m=1 value=3f}
C {devices/lab_pin.sym} 1800 1210 0 0 {name=l138 lab=t2}
C {devices/lab_pin.sym} 1800 1270 0 0 {name=l139 lab=vss}
C {devices/capa.sym} 200 1500 0 0 {name=CW_s2p m=1 value=3f}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l141 lab=s2p}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l142 lab=vss}
C {devices/capa.sym} 520 1500 0 0 {name=CW_s2n m=1 value=3f}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l144 lab=s2n}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l145 lab=vss}
C {devices/capa.sym} 840 1500 0 0 {name=CW_cm2 m=1 value=2f}
C {devices/lab_pin.sym} 840 1470 0 0 {name=l147 lab=cm2}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l148 lab=vss}
C {devices/capa.sym} 1160 1500 0 0 {name=CW_ks2p m=1 value=1f}
C {devices/lab_pin.sym} 1160 1470 0 0 {name=l150 lab=ks2p}
C {devices/lab_pin.sym} 1160 1530 0 0 {name=l151 lab=vss}
C {devices/capa.sym} 1480 1500 0 0 {name=CW_ks2n m=1 value=1f}
C {devices/lab_pin.sym} 1480 1470 0 0 {name=l153 lab=ks2n}
C {devices/lab_pin.sym} 1480 1530 0 0 {name=l154 lab=vss}
C {devices/capa.sym} 1800 1500 0 0 {name=CW_outp m=1 value=2f}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l156 lab=outp}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l157 lab=vss}
C {devices/capa.sym} 200 1760 0 0 {name=CW_outn m=1 value=2f}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l159 lab=outn}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 520 1760 0 0 {name=CW_vb m=1 value=3f}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l162 lab=vb}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l163 lab=vss}
T {wire loads: estimates} 840 1760 0 0 0.2 0.2 {}
