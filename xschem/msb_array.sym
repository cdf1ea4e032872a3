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
L 4 100 -10 100 170 {}
L 4 100 170 -100 170 {}
L 4 -100 170 -100 -10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vref dir=inout}
L 4 -120 10 -100 10 {}
T {vref} -95 5 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=sum dir=inout}
L 4 100 10 120 10 {}
T {sum} 95 5 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=dum dir=inout}
L 4 100 30 120 30 {}
T {dum} 95 25 0 1 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=msbp[14:0] dir=in}
L 4 -120 30 -100 30 {}
T {msbp[14:0]} -95 25 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=msbn[14:0] dir=in}
L 4 -120 50 -100 50 {}
T {msbn[14:0]} -95 45 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=trimp[74:0] dir=in}
L 4 -120 70 -100 70 {}
T {trimp[74:0]} -95 65 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=trimn[74:0] dir=in}
L 4 -120 90 -100 90 {}
T {trimn[74:0]} -95 85 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=halfp dir=in}
L 4 -120 110 -100 110 {}
T {halfp} -95 105 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=halfn dir=in}
L 4 -120 130 -100 130 {}
T {halfn} -95 125 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=vss dir=inout}
L 4 -120 150 -100 150 {}
T {vss} -95 145 0 0 0.2 0.2 {}
T {@name} -100 -30 0 0 0.25 0.25 {}
T {@symname} -100 175 0 0 0.25 0.25 {}
