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
L 4 -60 150 60 150 {}
L 4 -60 -10 -60 150 {}
L 4 60 -10 60 150 {}
T {@symname} -55 155 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=a dir=inout}
T {a} -55 5 0 0 0.2 0.2 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=b dir=inout}
T {b} 55 5 0 1 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=g dir=inout}
T {g} -55 25 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=mid dir=inout}
T {mid} -55 45 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vddh dir=inout}
T {vddh} -55 65 0 0 0.2 0.2 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vss dir=inout}
T {vss} -55 85 0 0 0.2 0.2 {}
L 7 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=tub1 dir=inout}
T {tub1} 55 25 0 1 0.2 0.2 {}
L 7 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=tub2 dir=inout}
T {tub2} 55 45 0 1 0.2 0.2 {}
L 7 80 90 60 90 {}
B 5 77.5 87.5 82.5 92.5 {name=body1 dir=inout}
T {body1} 55 85 0 1 0.2 0.2 {}
L 7 80 110 60 110 {}
B 5 77.5 107.5 82.5 112.5 {name=body2 dir=inout}
T {body2} 55 105 0 1 0.2 0.2 {}
