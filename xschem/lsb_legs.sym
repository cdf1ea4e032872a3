v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 100 -10 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vref dir=inout}
L 4 -120 10 -100 10 {}
T {vref} -95 5 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=sum dir=inout}
L 4 100 10 120 10 {}
T {sum} 95 5 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=dum dir=inout}
L 4 100 30 120 30 {}
T {dum} 95 25 0 1 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=lsbp[5:0] dir=in}
L 4 -120 30 -100 30 {}
T {lsbp[5:0]} -95 25 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=lsbn[5:0] dir=in}
L 4 -120 50 -100 50 {}
T {lsbn[5:0]} -95 45 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=extrap dir=in}
L 4 -120 70 -100 70 {}
T {extrap} -95 65 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=extran dir=in}
L 4 -120 90 -100 90 {}
T {extran} -95 85 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=vss dir=inout}
L 4 -120 110 -100 110 {}
T {vss} -95 105 0 0 0.2 0.2 {}
T {@name} -100 -30 0 0 0.25 0.25 {}
T {@symname} -100 135 0 0 0.25 0.25 {}
