v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIFTEEN MSB CELLS} -600 -560 0 0 0.4 0.4 {}
T {cell k carries msbp[k], msbn[k] and trimp[5k+4:5k], trimn[5k+4:5k]} -600 -510 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=sum}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=dum}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=msbp[14:0]}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=msbn[14:0]}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=trimp[74:0]}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=trimn[74:0]}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=halfp}
C {devices/ipin.sym} -600 -160 0 0 {name=p9 lab=halfn}
C {devices/iopin.sym} -600 -130 0 0 {name=p10 lab=vss}

C {msb_cell.sym} 200 0 0 0 {name=xcell[14:0]}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l1 lab=vref}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l2 lab=sum}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l3 lab=dum}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l4 lab=msbp[14:0]}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l5 lab=msbn[14:0]}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l6 lab=trimp[74:0]}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l7 lab=trimn[74:0]}
C {devices/lab_pin.sym} 100 0 0 0 {name=l8 lab=halfp}
C {devices/lab_pin.sym} 100 20 0 0 {name=l9 lab=halfn}
C {devices/lab_pin.sym} 100 120 0 0 {name=l10 lab=vss}

T {EDGE DUMMIES} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RD1 L=32.53 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 0 0 0 {name=RD2 L=32.53 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 750 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 730 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=RD3 L=501.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 900 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 0 0 0 {name=RD4 L=501.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1050 30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l22 lab=vss}
T {a main-leg strip and a ladder-length strip at each end of the row, shorted to vss; wire loads come from the extracted layout} 600 50 0 0 0.2 0.2 {}
