v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 50 60 50 {}
L 4 -60 -10 -60 50 {}
L 4 60 -10 60 50 {}
T {@symname} -55 55 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=p dir=inout}
T {p} -55 5 0 0 0.2 0.2 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=n dir=inout}
T {n} 55 5 0 1 0.2 0.2 {}
L 7 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=mid dir=inout}
T {mid} 55 25 0 1 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
T {vss} -55 25 0 0 0.2 0.2 {}
