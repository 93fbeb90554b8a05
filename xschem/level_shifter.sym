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
L 4 -60 90 60 90 {}
L 4 -60 -10 -60 90 {}
L 4 60 -10 60 90 {}
T {@symname} -55 95 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=in dir=in}
T {in} -55 5 0 0 0.2 0.2 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=q dir=out}
T {q} 55 5 0 1 0.2 0.2 {}
L 7 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=qb dir=out}
T {qb} 55 25 0 1 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vddh dir=inout}
T {vddh} -55 45 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vddl dir=inout}
T {vddl} -55 25 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vss dir=inout}
T {vss} -55 65 0 0 0.2 0.2 {}
