v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rx_series_arm: antenna to RX series switch, two 2.5 mm devices stacked, each in its own deep n-well} -800 -350 0 0 0.4 0.4 {}
T {ad as pd ps nrd nrs: kit finger formulas, 0.29 um source and drain length} -800 -300 0 0 0.3 0.3 {}
T {2.5 mm each: stack Ron about 9 ohm at ss 85 C; two, not three, to keep the SP3T within loss} 40 -85 0 0 0.25 0.25 {}
T {31 kohm: floats the gate at RF (w R C 200 when off)} -330 105 0 0 0.25 0.25 {}
T {31 kohm: floats the body at RF} 120 105 0 0 0.25 0.25 {}
T {tub and body are ports: their junctions sit in the level above} 420 30 0 0 0.25 0.25 {}
T {31 kohm: holds the tub at vddh, floats it at RF} 520 -135 0 0 0.25 0.25 {}
T {2.5 mm each: stack Ron about 9 ohm at ss 85 C} 40 215 0 0 0.25 0.25 {}
T {31 kohm: floats the gate at RF (w R C 200 when off)} -330 405 0 0 0.25 0.25 {}
T {31 kohm: floats the body at RF} 120 405 0 0 0.25 0.25 {}
T {tub and body are ports: their junctions sit in the level above} 420 330 0 0 0.25 0.25 {}
T {31 kohm: holds the tub at vddh, floats it at RF} 520 165 0 0 0.25 0.25 {}
T {21 kohm: sets the node to mid, floats it at RF} -340 240 0 0 0.25 0.25 {}
T {8x8 um: Ccomp across the ANT-side device, off-state Vds share 0.99 and 1.01} -940 120 0 0 0.25 0.25 {}
T {met3 plate (c1) toward the outer node} -940 145 0 0 0.25 0.25 {}
C {devices/iopin.sym} -940 -340 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -940 -310 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -940 -280 0 0 {name=p3 lab=g}
C {devices/iopin.sym} -940 -250 0 0 {name=p4 lab=mid}
C {devices/iopin.sym} -940 -220 0 0 {name=p5 lab=vddh}
C {devices/iopin.sym} -940 -190 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} -940 -160 0 0 {name=p7 lab=tub1}
C {devices/iopin.sym} -940 -130 0 0 {name=p8 lab=tub2}
C {devices/iopin.sym} -940 -70 0 0 {name=p10 lab=body1}
C {devices/iopin.sym} -940 -40 0 0 {name=p11 lab=body2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=0.5
W=2496
nf=312
ad=361.92
as=364.24
pd=2586.48
ps=2603.06
nrd=0.0001161859
nrs=0.0001161859
sa=0
sb=0
sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 20 -30 20 -60 {}
N 20 30 20 60 {}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=a}
N -20 0 -120 0 {}
N -120 0 -120 10 {}
C {devices/lab_wire.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=gate1}
C {sky130_fd_pr/res_high_po.sym} -120 40 0 0 {name=Rgate1
W=0.35
L=33
model=res_high_po
spiceprefix=X
mult=1}
N -120 70 -120 90 {}
C {devices/lab_pin.sym} -120 90 0 0 {name=l3 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -140 40 0 0 {name=l4 sig_type=std_logic lab=vss}
N 20 0 240 0 {}
N 240 0 240 10 {}
C {devices/lab_wire.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=body1}
C {sky130_fd_pr/res_high_po.sym} 240 40 2 0 {name=Rbody1
W=0.35
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 240 70 240 90 {}
C {devices/lab_pin.sym} 240 90 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 40 0 1 {name=l7 sig_type=std_logic lab=vss}
N 240 0 400 0 {}
N 400 -60 520 -60 {}
C {devices/lab_wire.sym} 520 -60 0 0 {name=l9 sig_type=std_logic lab=tub1}
N 400 -90 400 -60 {}
C {sky130_fd_pr/res_high_po.sym} 400 -120 0 0 {name=Rwell1
W=0.35
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 400 -150 400 -170 {}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l10 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M2
L=0.5
W=2496
nf=312
ad=361.92
as=364.24
pd=2586.48
ps=2603.06
nrd=0.0001161859
nrs=0.0001161859
sa=0
sb=0
sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 20 270 20 240 {}
N 20 330 20 360 {}
N -20 300 -120 300 {}
N -120 300 -120 310 {}
C {devices/lab_wire.sym} -120 300 0 0 {name=l12 sig_type=std_logic lab=gate2}
C {sky130_fd_pr/res_high_po.sym} -120 340 0 0 {name=Rgate2
W=0.35
L=33
model=res_high_po
spiceprefix=X
mult=1}
N -120 370 -120 390 {}
C {devices/lab_pin.sym} -120 390 0 0 {name=l13 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -140 340 0 0 {name=l14 sig_type=std_logic lab=vss}
N 20 300 240 300 {}
N 240 300 240 310 {}
C {devices/lab_wire.sym} 240 300 0 0 {name=l15 sig_type=std_logic lab=body2}
C {sky130_fd_pr/res_high_po.sym} 240 340 2 0 {name=Rbody2
W=0.35
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 240 370 240 390 {}
C {devices/lab_pin.sym} 240 390 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 340 0 1 {name=l17 sig_type=std_logic lab=vss}
N 240 300 400 300 {}
N 400 240 520 240 {}
C {devices/lab_wire.sym} 520 240 0 0 {name=l19 sig_type=std_logic lab=tub2}
N 400 210 400 240 {}
C {sky130_fd_pr/res_high_po.sym} 400 180 0 0 {name=Rwell2
W=0.35
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 400 150 400 130 {}
C {devices/lab_pin.sym} 400 130 0 0 {name=l20 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 380 180 0 0 {name=l21 sig_type=std_logic lab=vss}
N 20 150 20 240 {}
C {devices/lab_pin.sym} 20 150 0 0 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l33 sig_type=std_logic lab=b}
N 20 60 20 150 {}
N 20 360 20 450 {}
C {sky130_fd_pr/res_high_po.sym} -360 180 2 0 {name=Rdrain1
W=0.35
L=22
model=res_high_po
spiceprefix=X
mult=1}
N -360 150 -360 130 {}
C {devices/lab_pin.sym} -360 130 0 0 {name=l35 sig_type=std_logic lab=n1}
N -360 210 -360 230 {}
C {devices/lab_pin.sym} -360 230 0 0 {name=l36 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -340 180 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 45 2 0 {name=Ccomp1
model=cap_mim_m3_1
W=8
L=8
MF=1
spiceprefix=X}
N -760 75 -760 95 {}
C {devices/lab_pin.sym} -760 95 0 0 {name=l41 sig_type=std_logic lab=n1}
N -760 15 -760 -5 {}
C {devices/lab_pin.sym} -760 -5 0 0 {name=l42 sig_type=std_logic lab=a}
