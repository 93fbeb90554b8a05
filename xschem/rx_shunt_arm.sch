v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rx_shunt_arm: RX port shunt, one 0.77 mm device in its own deep n-well} -800 -350 0 0 0.4 0.4 {}
T {ad as pd ps nrd nrs: kit finger formulas, 0.29 um source and drain length} -800 -300 0 0 0.3 0.3 {}
T {0.77 mm (2 x 3 rows x 17 x 7.5 um): Ron about 15 ohm at ss 85 C, isolation 31 dB; wider costs RX loss in both tops} 40 -85 0 0 0.25 0.25 {}
T {61 kohm, twice the stack's for half the width: floats the gate at RF (w R C 120 when off)} -330 105 0 0 0.25 0.25 {}
T {61 kohm: floats the body at RF} 120 105 0 0 0.25 0.25 {}
T {tub and body are ports: their junctions sit in the level above} 420 30 0 0 0.25 0.25 {}
T {61 kohm: holds the tub at vddh, floats it at RF} 520 -135 0 0 0.25 0.25 {}
T {4.3 kohm: ret charge drains in 320 ns} -340 280 0 0 0.25 0.25 {}
T {72 pF: 2.4 ohm at 915 MHz} -740 280 0 0 0.25 0.25 {}
T {met3 plate (c1) on vss} -740 305 0 0 0.25 0.25 {}
C {devices/iopin.sym} -940 -340 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -940 -310 0 0 {name=p2 lab=ret}
C {devices/iopin.sym} -940 -280 0 0 {name=p3 lab=g}
C {devices/iopin.sym} -940 -250 0 0 {name=p4 lab=mid}
C {devices/iopin.sym} -940 -220 0 0 {name=p5 lab=vddh}
C {devices/iopin.sym} -940 -190 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} -940 -160 0 0 {name=p7 lab=tub1}
C {devices/iopin.sym} -940 -130 0 0 {name=p8 lab=body1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=0.5
W=765
nf=102
ad=110.925
as=113.1
pd=794.58
ps=810.16
nrd=0.000379085
nrs=0.000379085
sa=0
sb=0
sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 20 -30 20 -60 {}
N 20 30 20 60 {}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=top}
N -20 0 -120 0 {}
N -120 0 -120 10 {}
C {devices/lab_wire.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=gate1}
C {sky130_fd_pr/res_high_po.sym} -120 40 0 0 {name=Rgate1
W=0.35
L=65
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
L=65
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
L=65
model=res_high_po
spiceprefix=X
mult=1}
N 400 -150 400 -170 {}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l10 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l12 sig_type=std_logic lab=ret}
N 20 60 20 180 {}
N 20 180 -360 180 {}
N -360 180 -560 180 {}
C {sky130_fd_pr/res_high_po.sym} -360 210 2 0 {name=Rreturn
W=1
L=12.5
model=res_high_po
spiceprefix=X
mult=1}
N -360 240 -360 260 {}
C {devices/lab_pin.sym} -360 260 0 0 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -340 210 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 210 0 0 {name=Creturn
model=cap_mim_m3_1
W=30
L=30
MF=40
spiceprefix=X}
N -560 240 -560 260 {}
C {devices/lab_pin.sym} -560 260 0 0 {name=l15 sig_type=std_logic lab=vss}
