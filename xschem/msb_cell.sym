v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vref dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=sum dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=dum dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=mp dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=mn dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=tp[4:0] dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=tn[4:0] dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=hp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=hn dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=vss dir=inout}
L 4 -100 -120 -80 -120 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 120 -80 120 {}
T {vref} -75 -125 0 0 0.2 0.2 {}
T {sum} 75 -125 0 1 0.2 0.2 {}
T {dum} 75 -105 0 1 0.2 0.2 {}
T {mp} -75 -85 0 0 0.2 0.2 {}
T {mn} -75 -65 0 0 0.2 0.2 {}
T {tp[4:0]} -75 -45 0 0 0.2 0.2 {}
T {tn[4:0]} -75 -25 0 0 0.2 0.2 {}
T {hp} -75 -5 0 0 0.2 0.2 {}
T {hn} -75 15 0 0 0.2 0.2 {}
T {vss} -75 115 0 0 0.2 0.2 {}
T {@name} -80 -160 0 0 0.25 0.25 {}
T {@symname} -80 145 0 0 0.25 0.25 {}
