v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=p dir=out}
B 5 77.5 17.5 82.5 22.5 {name=n dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
T {in} -55 -5 0 0 0.2 0.2 {}
T {p} 55 -25 0 1 0.2 0.2 {}
T {n} 55 15 0 1 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.25 0.25 {}
T {@symname} -60 65 0 0 0.25 0.25 {}
