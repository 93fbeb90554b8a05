v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tx_shunt_arm: TX port shunt, three 750 um devices stacked, each in its own deep n-well} -800 -350 0 0 0.4 0.4 {}
T {ad as pd ps nrd nrs: kit finger formulas, 0.29 um source and drain length} -800 -300 0 0 0.3 0.3 {}
T {750 um each: on, holds TX against the 2.52 mm series gate's edge at power-up; stack Coff about 0.19 pF} 40 -85 0 0 0.25 0.25 {}
T {31 kohm: floats the gate at RF (w R C 56 when off)} -330 105 0 0 0.25 0.25 {}
T {31 kohm: floats the body at RF} 120 105 0 0 0.25 0.25 {}
T {tub area and perimeter of the drawn deep n-well} 420 30 0 0 0.25 0.25 {}
T {31 kohm: holds the tub at vddh, floats it at RF} 520 -135 0 0 0.25 0.25 {}
T {750 um each: on, holds TX against the 2.52 mm series gate's edge at power-up; stack Coff about 0.19 pF} 40 215 0 0 0.25 0.25 {}
T {31 kohm: floats the gate at RF (w R C 56 when off)} -330 405 0 0 0.25 0.25 {}
T {31 kohm: floats the body at RF} 120 405 0 0 0.25 0.25 {}
T {tub area and perimeter of the drawn deep n-well} 420 330 0 0 0.25 0.25 {}
T {31 kohm: holds the tub at vddh, floats it at RF} 520 165 0 0 0.25 0.25 {}
T {750 um each: on, holds TX against the 2.52 mm series gate's edge at power-up; stack Coff about 0.19 pF} 40 515 0 0 0.25 0.25 {}
T {31 kohm: floats the gate at RF (w R C 56 when off)} -330 705 0 0 0.25 0.25 {}
T {31 kohm: floats the body at RF} 120 705 0 0 0.25 0.25 {}
T {tub area and perimeter of the drawn deep n-well} 420 630 0 0 0.25 0.25 {}
T {31 kohm: holds the tub at vddh, floats it at RF} 520 465 0 0 0.25 0.25 {}
T {21 kohm: sets the node to mid, floats it at RF} -340 240 0 0 0.25 0.25 {}
T {21 kohm: sets the node to mid, floats it at RF} -340 540 0 0 0.25 0.25 {}
T {12.3x12.3 um: Ccomp graded with the device width} -940 120 0 0 0.25 0.25 {}
T {met3 plate (c1) toward the outer node} -940 145 0 0 0.25 0.25 {}
T {6.7x6.7 um: second step of the grading} -940 420 0 0 0.25 0.25 {}
T {0.55 kohm: ret follows mid in 40 ns, so at power-up the on shunt holds TX near mid} -340 880 0 0 0.25 0.25 {}
T {72 pF: 2.4 ohm, a thirteenth of the stack's Ron} -740 880 0 0 0.25 0.25 {}
T {met3 plate (c1) on vss} -740 905 0 0 0.25 0.25 {}
T {sub1: substrate under this tub, a pin of its own} 660 15 0 0 0.25 0.25 {}
T {one substrate pin a tub: each tub's return to vss sets the stack's share} 660 40 0 0 0.25 0.25 {}
T {sub2: substrate under this tub, a pin of its own} 660 315 0 0 0.25 0.25 {}
T {sub3: substrate under this tub, a pin of its own} 660 615 0 0 0.25 0.25 {}
C {devices/iopin.sym} -940 -340 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -940 -310 0 0 {name=p2 lab=ret}
C {devices/iopin.sym} -940 -280 0 0 {name=p3 lab=g}
C {devices/iopin.sym} -940 -250 0 0 {name=p4 lab=mid}
C {devices/iopin.sym} -940 -220 0 0 {name=p5 lab=vddh}
C {devices/iopin.sym} -940 -190 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} -940 -160 0 0 {name=p7 lab=sub1}
C {devices/iopin.sym} -940 -130 0 0 {name=p8 lab=sub2}
C {devices/iopin.sym} -940 -100 0 0 {name=p9 lab=sub3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=0.5
W=750
nf=96
ad=108.75
as=111.02
pd=777.84
ps=794.05
nrd=0.000387
nrs=0.000387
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
C {sky130_fd_pr/diode.sym} 400 -30 0 0 {name=Dbody1
model=model__parasitic__diode_pw2dn
area=1413
perim=150
spiceprefix=X}
C {sky130_fd_pr/diode.sym} 640 -30 0 0 {name=Dsubstrate1
model=model__parasitic__diode_ps2dn
area=1768
perim=168
spiceprefix=X}
C {devices/lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=sub1}
N 400 -60 520 -60 {}
N 520 -60 640 -60 {}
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
W=750
nf=96
ad=108.75
as=111.02
pd=777.84
ps=794.05
nrd=0.000387
nrs=0.000387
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
C {sky130_fd_pr/diode.sym} 400 270 0 0 {name=Dbody2
model=model__parasitic__diode_pw2dn
area=1413
perim=150
spiceprefix=X}
C {sky130_fd_pr/diode.sym} 640 270 0 0 {name=Dsubstrate2
model=model__parasitic__diode_ps2dn
area=1768
perim=168
spiceprefix=X}
C {devices/lab_pin.sym} 640 300 0 0 {name=l18 sig_type=std_logic lab=sub2}
N 400 240 520 240 {}
N 520 240 640 240 {}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M3
L=0.5
W=750
nf=96
ad=108.75
as=111.02
pd=777.84
ps=794.05
nrd=0.000387
nrs=0.000387
sa=0
sb=0
sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 20 570 20 540 {}
N 20 630 20 660 {}
N -20 600 -120 600 {}
N -120 600 -120 610 {}
C {devices/lab_wire.sym} -120 600 0 0 {name=l23 sig_type=std_logic lab=gate3}
C {sky130_fd_pr/res_high_po.sym} -120 640 0 0 {name=Rgate3
W=0.35
L=33
model=res_high_po
spiceprefix=X
mult=1}
N -120 670 -120 690 {}
C {devices/lab_pin.sym} -120 690 0 0 {name=l24 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -140 640 0 0 {name=l25 sig_type=std_logic lab=vss}
N 20 600 240 600 {}
N 240 600 240 610 {}
C {devices/lab_wire.sym} 240 600 0 0 {name=l26 sig_type=std_logic lab=body3}
C {sky130_fd_pr/res_high_po.sym} 240 640 2 0 {name=Rbody3
W=0.35
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 240 670 240 690 {}
C {devices/lab_pin.sym} 240 690 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 640 0 1 {name=l28 sig_type=std_logic lab=vss}
N 240 600 400 600 {}
C {sky130_fd_pr/diode.sym} 400 570 0 0 {name=Dbody3
model=model__parasitic__diode_pw2dn
area=1413
perim=150
spiceprefix=X}
C {sky130_fd_pr/diode.sym} 640 570 0 0 {name=Dsubstrate3
model=model__parasitic__diode_ps2dn
area=1768
perim=168
spiceprefix=X}
C {devices/lab_pin.sym} 640 600 0 0 {name=l29 sig_type=std_logic lab=sub3}
N 400 540 520 540 {}
N 520 540 640 540 {}
C {devices/lab_wire.sym} 520 540 0 0 {name=l30 sig_type=std_logic lab=tub3}
N 400 510 400 540 {}
C {sky130_fd_pr/res_high_po.sym} 400 480 0 0 {name=Rwell3
W=0.35
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 400 450 400 430 {}
C {devices/lab_pin.sym} 400 430 0 0 {name=l31 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 380 480 0 0 {name=l32 sig_type=std_logic lab=vss}
N 20 450 20 540 {}
C {devices/lab_pin.sym} 20 450 0 0 {name=l33 sig_type=std_logic lab=n2}
N 20 60 20 150 {}
N 20 360 20 450 {}
C {devices/lab_pin.sym} 20 660 0 0 {name=l34 sig_type=std_logic lab=ret}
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
C {sky130_fd_pr/res_high_po.sym} -360 480 2 0 {name=Rdrain2
W=0.35
L=22
model=res_high_po
spiceprefix=X
mult=1}
N -360 450 -360 430 {}
C {devices/lab_pin.sym} -360 430 0 0 {name=l38 sig_type=std_logic lab=n2}
N -360 510 -360 530 {}
C {devices/lab_pin.sym} -360 530 0 0 {name=l39 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -340 480 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 45 2 0 {name=Ccomp1
model=cap_mim_m3_1
W=12.3
L=12.3
MF=1
spiceprefix=X}
N -760 75 -760 95 {}
C {devices/lab_pin.sym} -760 95 0 0 {name=l41 sig_type=std_logic lab=n1}
N -760 15 -760 -5 {}
C {devices/lab_pin.sym} -760 -5 0 0 {name=l42 sig_type=std_logic lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 345 2 0 {name=Ccomp2
model=cap_mim_m3_1
W=6.7
L=6.7
MF=1
spiceprefix=X}
N -760 375 -760 395 {}
C {devices/lab_pin.sym} -760 395 0 0 {name=l43 sig_type=std_logic lab=n2}
N -760 315 -760 295 {}
C {devices/lab_pin.sym} -760 295 0 0 {name=l44 sig_type=std_logic lab=n1}
N 20 660 20 780 {}
N 20 780 -360 780 {}
N -360 780 -560 780 {}
C {sky130_fd_pr/res_high_po.sym} -360 810 2 0 {name=Rreturn
W=8
L=12.5
model=res_high_po
spiceprefix=X
mult=1}
N -360 840 -360 860 {}
C {devices/lab_pin.sym} -360 860 0 0 {name=l45 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -340 810 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 810 0 0 {name=Creturn
model=cap_mim_m3_1
W=30
L=30
MF=40
spiceprefix=X}
N -560 840 -560 860 {}
C {devices/lab_pin.sym} -560 860 0 0 {name=l47 sig_type=std_logic lab=vss}
T {WIRE LOADS, estimates until the TX core is drawn} 800 -350 0 0 0.3 0.3 {}
T {finger metal across each device: 0.20 fF/um, as across the drawn 765 um RX shunt} 800 -320 0 0 0.25 0.25 {}
T {gate wiring to drain and to source: 0.058 fF/um each, as on the drawn RX shunt} 800 -295 0 0 0.25 0.25 {}
C {devices/capa.sym} 820 -200 0 0 {name=Cds1
m=1
value=0.150p
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l48 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l49 sig_type=std_logic lab=n1}
C {devices/capa.sym} 960 -200 0 0 {name=Cgd1
m=1
value=0.044p
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 960 -230 0 0 {name=l50 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 960 -170 0 0 {name=l51 sig_type=std_logic lab=top}
C {devices/capa.sym} 1100 -200 0 0 {name=Cgs1
m=1
value=0.044p
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l52 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l53 sig_type=std_logic lab=n1}
C {devices/capa.sym} 820 -60 0 0 {name=Cds2
m=1
value=0.150p
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l54 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l55 sig_type=std_logic lab=n2}
C {devices/capa.sym} 960 -60 0 0 {name=Cgd2
m=1
value=0.044p
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 960 -90 0 0 {name=l56 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l57 sig_type=std_logic lab=n1}
C {devices/capa.sym} 1100 -60 0 0 {name=Cgs2
m=1
value=0.044p
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1100 -90 0 0 {name=l58 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l59 sig_type=std_logic lab=n2}
C {devices/capa.sym} 820 80 0 0 {name=Cds3
m=1
value=0.150p
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 820 50 0 0 {name=l60 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 110 0 0 {name=l61 sig_type=std_logic lab=ret}
C {devices/capa.sym} 960 80 0 0 {name=Cgd3
m=1
value=0.044p
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 960 50 0 0 {name=l62 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 960 110 0 0 {name=l63 sig_type=std_logic lab=n2}
C {devices/capa.sym} 1100 80 0 0 {name=Cgs3
m=1
value=0.044p
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1100 50 0 0 {name=l64 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1100 110 0 0 {name=l65 sig_type=std_logic lab=ret}
