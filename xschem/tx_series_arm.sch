v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tx_series_arm: TX to antenna series switch, one 2.52 mm device in its own deep n-well} -800 -350 0 0 0.4 0.4 {}
T {ad as pd ps nrd nrs: kit finger formulas, 0.29 um source and drain length} -800 -300 0 0 0.3 0.3 {}
T {2.52 mm (2 x 6 rows x 28 x 7.5 um): Ron about 4.7 ohm at ss 85 C, for the SP3T second receive core at ANT} 40 -85 0 0 0.25 0.25 {}
T {31 kohm: floats the gate at RF (w R C 200 when off)} -330 105 0 0 0.25 0.25 {}
T {31 kohm: floats the body at RF} 120 105 0 0 0.25 0.25 {}
T {tub area and perimeter of the drawn deep n-well} 420 30 0 0 0.25 0.25 {}
T {31 kohm: holds the tub at vddh, floats it at RF} 520 -135 0 0 0.25 0.25 {}
T {sub1: substrate under this tub, a pin of its own} 660 15 0 0 0.25 0.25 {}
C {devices/iopin.sym} -940 -340 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -940 -310 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -940 -280 0 0 {name=p3 lab=g}
C {devices/iopin.sym} -940 -250 0 0 {name=p4 lab=vddh}
C {devices/iopin.sym} -940 -220 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} -940 -190 0 0 {name=p6 lab=sub1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=0.5
W=2520
nf=336
ad=365.4
as=367.575
pd=2617.44
ps=2633.02
nrd=0.0001150794
nrs=0.0001150794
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
C {sky130_fd_pr/diode.sym} 400 -30 0 0 {name=Dbody1
model=model__parasitic__diode_pw2dn
area=4200
perim=261
spiceprefix=X}
C {sky130_fd_pr/diode.sym} 640 -30 0 0 {name=Dsubstrate1
model=model__parasitic__diode_ps2dn
area=4906
perim=281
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
C {devices/lab_pin.sym} 20 60 0 0 {name=l12 sig_type=std_logic lab=b}
T {WIRE LOADS, estimates until the TX core is drawn} 800 -350 0 0 0.3 0.3 {}
T {finger metal across the device: 0.18 fF/um, as across each 2.496 mm device of the drawn RX stack} 800 -320 0 0 0.25 0.25 {}
T {gate wiring to drain and to source: 0.058 fF/um each, as on the drawn RX stack} 800 -295 0 0 0.25 0.25 {}
C {devices/capa.sym} 820 -200 0 0 {name=Cds1
m=1
value=0.454p
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l14 sig_type=std_logic lab=b}
C {devices/capa.sym} 960 -200 0 0 {name=Cgd1
m=1
value=0.146p
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 960 -230 0 0 {name=l15 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 960 -170 0 0 {name=l16 sig_type=std_logic lab=a}
C {devices/capa.sym} 1100 -200 0 0 {name=Cgs1
m=1
value=0.146p
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l17 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l18 sig_type=std_logic lab=b}
