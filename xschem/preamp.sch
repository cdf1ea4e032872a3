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
T {BIAS} 200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MB L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 220 170 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vdd}
T {5 uA diode, unit 2/1 for the mirrors} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MT1 L=1 W=26 nf=13 mult=1 ad=4.06 as=4.06 pd=32.06 ps=32.06 nrd=0.01115 nrs=0.01115 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l5 lab=t1}
C {devices/lab_pin.sym} 500 200 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 540 170 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 540 200 0 1 {name=l8 lab=vdd}
T {stage 1 tail: 13 units, about 64 uA} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MT2 L=1 W=6.4 nf=4 mult=1 ad=0.928 as=1.392 pd=7.56 ps=11.34 nrd=0.04531 nrs=0.04531 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l9 lab=t2}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 860 170 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 lab=vdd}
T {stage 2 tail: 3.2 units, about 16 uA} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 200 0 0 {name=MTB L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l13 lab=vb}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l16 lab=vdd}
T {clamp bias, about 1 uA} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=MVB L=4 W=1 nf=2 mult=1 ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l17 lab=vb}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l18 lab=vb}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l20 lab=vss}
T {clamp level: nfet Vgs tracks the latch pair} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=CVB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l21 lab=vb}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l22 lab=vss}
T {vb decoupling, 0.2 pF} 1840 240 0 0 0.2 0.2 {}
T {STAGE 1} 200 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 460 0 0 {name=M1P L=1 W=640 nf=64 mult=1 ad=92.8 as=95.7 pd=658.56 ps=679.14 nrd=0.0004531 nrs=0.0004531 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l23 lab=s1n}
C {devices/lab_pin.sym} 180 460 0 0 {name=l24 lab=inp}
C {devices/lab_pin.sym} 220 430 0 1 {name=l25 lab=t1}
C {devices/lab_pin.sym} 220 460 0 1 {name=l26 lab=vdd}
T {well on vdd: body effect keeps the drains in saturation at ff and 85 C} 240 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 460 0 0 {name=M1N L=1 W=640 nf=64 mult=1 ad=92.8 as=95.7 pd=658.56 ps=679.14 nrd=0.0004531 nrs=0.0004531 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l27 lab=s1p}
C {devices/lab_pin.sym} 500 460 0 0 {name=l28 lab=inn}
C {devices/lab_pin.sym} 540 430 0 1 {name=l29 lab=t1}
C {devices/lab_pin.sym} 540 460 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 460 0 0 {name=R1P L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 430 0 0 {name=l31 lab=s1p}
C {devices/lab_pin.sym} 840 490 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 820 460 0 0 {name=l33 lab=vss}
T {stage 1 load: about 20 kOhm} 880 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 460 0 0 {name=R1N L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l34 lab=s1n}
C {devices/lab_pin.sym} 1160 490 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 460 0 0 {name=MC1P L=12 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l38 lab=s1p}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1500 460 0 1 {name=l40 lab=vdd}
T {stage 1 pole: lvt gate capacitance} 1520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 460 0 0 {name=MC1N L=12 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l42 lab=s1n}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l44 lab=vdd}
T {STAGE 2} 200 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 720 0 0 {name=M2P L=2 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 1 {name=l45 lab=s2p}
C {devices/lab_pin.sym} 180 720 0 0 {name=l46 lab=s1n}
C {devices/lab_pin.sym} 220 690 0 1 {name=l47 lab=t2}
C {devices/lab_pin.sym} 220 720 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 720 0 0 {name=M2N L=2 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l49 lab=s2n}
C {devices/lab_pin.sym} 500 720 0 0 {name=l50 lab=s1p}
C {devices/lab_pin.sym} 540 690 0 1 {name=l51 lab=t2}
C {devices/lab_pin.sym} 540 720 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=MKP L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 690 0 1 {name=l53 lab=s2p}
C {devices/lab_pin.sym} 820 720 0 0 {name=l54 lab=cm2}
C {devices/lab_pin.sym} 860 750 0 1 {name=l55 lab=ks2p}
C {devices/lab_pin.sym} 860 720 0 1 {name=l56 lab=vss}
T {sinks: gates on the load midpoint set the output level} 880 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 720 0 0 {name=MKN L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 690 0 1 {name=l57 lab=s2n}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l58 lab=cm2}
C {devices/lab_pin.sym} 1180 750 0 1 {name=l59 lab=ks2n}
C {devices/lab_pin.sym} 1180 720 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 720 0 0 {name=RKP L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 690 0 0 {name=l61 lab=ks2p}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l63 lab=vss}
T {sink degeneration} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 720 0 0 {name=RKN L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 690 0 0 {name=l64 lab=ks2n}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 980 0 0 {name=R2P L=324 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 950 0 0 {name=l67 lab=s2p}
C {devices/lab_pin.sym} 200 1010 0 0 {name=l68 lab=cm2}
C {devices/lab_pin.sym} 180 980 0 0 {name=l69 lab=vss}
T {stage 2 load: 2 x 300 kOhm, no DC current} 240 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 980 0 0 {name=R2N L=324 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 950 0 0 {name=l70 lab=s2n}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l71 lab=cm2}
C {devices/lab_pin.sym} 500 980 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 980 0 0 {name=MC2P L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 820 980 0 0 {name=l74 lab=s2p}
C {devices/lab_pin.sym} 860 950 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 860 980 0 1 {name=l76 lab=vdd}
T {stage 2 pole: gate capacitance shrinks where the threshold is high} 880 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 980 0 0 {name=MC2N L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1010 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1140 980 0 0 {name=l78 lab=s2n}
C {devices/lab_pin.sym} 1180 950 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1180 980 0 1 {name=l80 lab=vdd}
T {OFFSET STORAGE} 200 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1240 0 0 {name=CCP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1210 0 0 {name=l81 lab=outp}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l82 lab=s2p}
T {coupling, 1 pF: top plate on the latch side} 240 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1240 0 0 {name=CCN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1210 0 0 {name=l83 lab=outn}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l84 lab=s2n}
C {sky130_fd_pr/nfet_01v8.sym} 840 1240 0 0 {name=MZP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1210 0 1 {name=l85 lab=outp}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l86 lab=az}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l87 lab=vb}
C {devices/lab_pin.sym} 860 1240 0 1 {name=l88 lab=vss}
T {az clamps} 880 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1240 0 0 {name=MZN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1210 0 1 {name=l89 lab=outn}
C {devices/lab_pin.sym} 1140 1240 0 0 {name=l90 lab=az}
C {devices/lab_pin.sym} 1180 1270 0 1 {name=l91 lab=vb}
C {devices/lab_pin.sym} 1180 1240 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1240 0 0 {name=MZE L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1210 0 1 {name=l93 lab=outp}
C {devices/lab_pin.sym} 1460 1240 0 0 {name=l94 lab=az}
C {devices/lab_pin.sym} 1500 1270 0 1 {name=l95 lab=outn}
C {devices/lab_pin.sym} 1500 1240 0 1 {name=l96 lab=vss}
T {az equalizer} 1520 1280 0 0 0.2 0.2 {}
T {WIRE LOADS (ESTIMATED)} 200 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1500 0 0 {name=CW_ib m=1 value=3f}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l97 lab=ib}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 520 1500 0 0 {name=CW_t1 m=1 value=10f}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l99 lab=t1}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 840 1500 0 0 {name=CW_s1p m=1 value=5f}
C {devices/lab_pin.sym} 840 1470 0 0 {name=l101 lab=s1p}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 1160 1500 0 0 {name=CW_s1n m=1 value=5f}
C {devices/lab_pin.sym} 1160 1470 0 0 {name=l103 lab=s1n}
C {devices/lab_pin.sym} 1160 1530 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 1480 1500 0 0 {name=CW_t2 m=1 value=3f}
C {devices/lab_pin.sym} 1480 1470 0 0 {name=l105 lab=t2}
C {devices/lab_pin.sym} 1480 1530 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 1800 1500 0 0 {name=CW_s2p m=1 value=3f}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l107 lab=s2p}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 200 1760 0 0 {name=CW_s2n m=1 value=3f}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l109 lab=s2n}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 520 1760 0 0 {name=CW_cm2 m=1 value=2f}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l111 lab=cm2}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 840 1760 0 0 {name=CW_ks2p m=1 value=1f}
C {devices/lab_pin.sym} 840 1730 0 0 {name=l113 lab=ks2p}
C {devices/lab_pin.sym} 840 1790 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 1160 1760 0 0 {name=CW_ks2n m=1 value=1f}
C {devices/lab_pin.sym} 1160 1730 0 0 {name=l115 lab=ks2n}
C {devices/lab_pin.sym} 1160 1790 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 1480 1760 0 0 {name=CW_outp m=1 value=2f}
C {devices/lab_pin.sym} 1480 1730 0 0 {name=l117 lab=outp}
C {devices/lab_pin.sym} 1480 1790 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 1800 1760 0 0 {name=CW_outn m=1 value=2f}
C {devices/lab_pin.sym} 1800 1730 0 0 {name=l119 lab=outn}
C {devices/lab_pin.sym} 1800 1790 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 200 2020 0 0 {name=CW_vb m=1 value=3f}
C {devices/lab_pin.sym} 200 1990 0 0 {name=l121 lab=vb}
C {devices/lab_pin.sym} 200 2050 0 0 {name=l122 lab=vss}
