v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1400 0 0 {name=p1 lab=vddh}
C {devices/iopin.sym} 40 -1360 0 0 {name=p2 lab=vddl}
C {devices/iopin.sym} 40 -1320 0 0 {name=p3 lab=vss}
C {devices/opin.sym} 40 -1280 0 0 {name=p4 lab=pgood}
C {devices/opin.sym} 40 -1240 0 0 {name=p5 lab=present}
T {VDDH sense on VDDL} 160 -1860 0 0 0.35 0.35 {}
T {The diode pair conducts above |Vtp| + Vtn; its mirror must beat Mhold_high,} 160 -1810 0 0 0.25 0.25 {}
T {whose current follows the same corner, so the trip stays near 2.4 V.} 160 -1785 0 0 0.25 0.25 {}
T {Each L 40 is two of L 20 in series with one gate: the models stop at L 20.} 160 -1760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1620 0 0 {name=Mdrop_p1
W=0.42
L=20
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 320 -1590 320 -1570 {lab=drop_p}
C {devices/lab_pin.sym} 320 -1570 0 1 {name=l1 sig_type=std_logic lab=drop_p}
N 280 -1620 260 -1620 {lab=gate_high}
C {devices/lab_pin.sym} 260 -1620 0 0 {name=l2 sig_type=std_logic lab=gate_high}
N 320 -1650 320 -1670 {lab=vddh}
C {devices/lab_pin.sym} 320 -1670 0 1 {name=l3 sig_type=std_logic lab=vddh}
N 320 -1620 340 -1620 {lab=vddh}
C {devices/lab_pin.sym} 340 -1620 0 1 {name=l4 sig_type=std_logic lab=vddh}
T {diode, long} 410 -1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1480 0 0 {name=Mdrop_p2
W=0.42
L=20
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 320 -1450 320 -1430 {lab=gate_high}
C {devices/lab_pin.sym} 320 -1430 0 1 {name=l5 sig_type=std_logic lab=gate_high}
N 280 -1480 260 -1480 {lab=gate_high}
C {devices/lab_pin.sym} 260 -1480 0 0 {name=l6 sig_type=std_logic lab=gate_high}
N 320 -1510 320 -1530 {lab=drop_p}
C {devices/lab_pin.sym} 320 -1530 0 1 {name=l7 sig_type=std_logic lab=drop_p}
N 320 -1480 340 -1480 {lab=vddh}
C {devices/lab_pin.sym} 340 -1480 0 1 {name=l8 sig_type=std_logic lab=vddh}
T {second half of L 40} 410 -1490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -1340 0 0 {name=Mdrop_n1
W=0.42
L=20
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 320 -1310 320 -1290 {lab=drop_n}
C {devices/lab_pin.sym} 320 -1290 0 1 {name=l9 sig_type=std_logic lab=drop_n}
N 280 -1340 260 -1340 {lab=gate_high}
C {devices/lab_pin.sym} 260 -1340 0 0 {name=l10 sig_type=std_logic lab=gate_high}
N 320 -1370 320 -1390 {lab=gate_high}
C {devices/lab_pin.sym} 320 -1390 0 1 {name=l11 sig_type=std_logic lab=gate_high}
N 320 -1340 340 -1340 {lab=vss}
C {devices/lab_pin.sym} 340 -1340 0 1 {name=l12 sig_type=std_logic lab=vss}
T {diode, long} 410 -1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -1200 0 0 {name=Mdrop_n2
W=0.42
L=20
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 320 -1170 320 -1150 {lab=vss}
C {devices/lab_pin.sym} 320 -1150 0 1 {name=l13 sig_type=std_logic lab=vss}
N 280 -1200 260 -1200 {lab=gate_high}
C {devices/lab_pin.sym} 260 -1200 0 0 {name=l14 sig_type=std_logic lab=gate_high}
N 320 -1230 320 -1250 {lab=drop_n}
C {devices/lab_pin.sym} 320 -1250 0 1 {name=l15 sig_type=std_logic lab=drop_n}
N 320 -1200 340 -1200 {lab=vss}
C {devices/lab_pin.sym} 340 -1200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {second half of L 40} 410 -1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -1620 0 0 {name=Mhold_high1
W=0.42
L=20
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 920 -1590 920 -1570 {lab=hold_high}
C {devices/lab_pin.sym} 920 -1570 0 1 {name=l17 sig_type=std_logic lab=hold_high}
N 880 -1620 860 -1620 {lab=vss}
C {devices/lab_pin.sym} 860 -1620 0 0 {name=l18 sig_type=std_logic lab=vss}
N 920 -1650 920 -1670 {lab=vddl}
C {devices/lab_pin.sym} 920 -1670 0 1 {name=l19 sig_type=std_logic lab=vddl}
N 920 -1620 940 -1620 {lab=vddl}
C {devices/lab_pin.sym} 940 -1620 0 1 {name=l20 sig_type=std_logic lab=vddl}
T {weak hold, 0.12 uA} 1010 -1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -1480 0 0 {name=Mhold_high2
W=0.42
L=20
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 920 -1450 920 -1430 {lab=vddh_down}
C {devices/lab_pin.sym} 920 -1430 0 1 {name=l21 sig_type=std_logic lab=vddh_down}
N 880 -1480 860 -1480 {lab=vss}
C {devices/lab_pin.sym} 860 -1480 0 0 {name=l22 sig_type=std_logic lab=vss}
N 920 -1510 920 -1530 {lab=hold_high}
C {devices/lab_pin.sym} 920 -1530 0 1 {name=l23 sig_type=std_logic lab=hold_high}
N 920 -1480 940 -1480 {lab=vddl}
C {devices/lab_pin.sym} 940 -1480 0 1 {name=l24 sig_type=std_logic lab=vddl}
T {second half of L 40} 1010 -1490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -1340 0 0 {name=Msense_high1
W=1.68
L=20
nf=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
nrd=0.1726
nrs=0.1726
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 920 -1310 920 -1290 {lab=sense_high}
C {devices/lab_pin.sym} 920 -1290 0 1 {name=l25 sig_type=std_logic lab=sense_high}
N 880 -1340 860 -1340 {lab=gate_high}
C {devices/lab_pin.sym} 860 -1340 0 0 {name=l26 sig_type=std_logic lab=gate_high}
N 920 -1370 920 -1390 {lab=vddh_down}
C {devices/lab_pin.sym} 920 -1390 0 1 {name=l27 sig_type=std_logic lab=vddh_down}
N 920 -1340 940 -1340 {lab=vss}
C {devices/lab_pin.sym} 940 -1340 0 1 {name=l28 sig_type=std_logic lab=vss}
T {4x mirror of Mdrop_n} 1010 -1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -1200 0 0 {name=Msense_high2
W=1.68
L=20
nf=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
nrd=0.1726
nrs=0.1726
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 920 -1170 920 -1150 {lab=vss}
C {devices/lab_pin.sym} 920 -1150 0 1 {name=l29 sig_type=std_logic lab=vss}
N 880 -1200 860 -1200 {lab=gate_high}
C {devices/lab_pin.sym} 860 -1200 0 0 {name=l30 sig_type=std_logic lab=gate_high}
N 920 -1230 920 -1250 {lab=sense_high}
C {devices/lab_pin.sym} 920 -1250 0 1 {name=l31 sig_type=std_logic lab=sense_high}
N 920 -1200 940 -1200 {lab=vss}
C {devices/lab_pin.sym} 940 -1200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {second half of L 40} 1010 -1210 0 0 0.25 0.25 {}
T {VDDL sense on VDDH} 1360 -1860 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -1620 0 0 {name=Mhold_low1
W=0.42
L=20
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 1520 -1590 1520 -1570 {lab=hold_low}
C {devices/lab_pin.sym} 1520 -1570 0 1 {name=l33 sig_type=std_logic lab=hold_low}
N 1480 -1620 1460 -1620 {lab=vddl}
C {devices/lab_pin.sym} 1460 -1620 0 0 {name=l34 sig_type=std_logic lab=vddl}
N 1520 -1650 1520 -1670 {lab=vddh}
C {devices/lab_pin.sym} 1520 -1670 0 1 {name=l35 sig_type=std_logic lab=vddh}
N 1520 -1620 1540 -1620 {lab=vddh}
C {devices/lab_pin.sym} 1540 -1620 0 1 {name=l36 sig_type=std_logic lab=vddh}
T {gate on VDDL} 1610 -1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -1480 0 0 {name=Mhold_low2
W=0.42
L=20
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 1520 -1450 1520 -1430 {lab=vddl_down}
C {devices/lab_pin.sym} 1520 -1430 0 1 {name=l37 sig_type=std_logic lab=vddl_down}
N 1480 -1480 1460 -1480 {lab=vddl}
C {devices/lab_pin.sym} 1460 -1480 0 0 {name=l38 sig_type=std_logic lab=vddl}
N 1520 -1510 1520 -1530 {lab=hold_low}
C {devices/lab_pin.sym} 1520 -1530 0 1 {name=l39 sig_type=std_logic lab=hold_low}
N 1520 -1480 1540 -1480 {lab=vddh}
C {devices/lab_pin.sym} 1540 -1480 0 1 {name=l40 sig_type=std_logic lab=vddh}
T {second half of L 40} 1610 -1490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -1340 0 0 {name=Msense_low1
W=0.42
L=20
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 1520 -1310 1520 -1290 {lab=sense_low}
C {devices/lab_pin.sym} 1520 -1290 0 1 {name=l41 sig_type=std_logic lab=sense_low}
N 1480 -1340 1460 -1340 {lab=vddl}
C {devices/lab_pin.sym} 1460 -1340 0 0 {name=l42 sig_type=std_logic lab=vddl}
N 1520 -1370 1520 -1390 {lab=vddl_down}
C {devices/lab_pin.sym} 1520 -1390 0 1 {name=l43 sig_type=std_logic lab=vddl_down}
N 1520 -1340 1540 -1340 {lab=vss}
C {devices/lab_pin.sym} 1540 -1340 0 1 {name=l44 sig_type=std_logic lab=vss}
T {long: trip near 1.4 V} 1610 -1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -1200 0 0 {name=Msense_low2
W=0.42
L=20
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 1520 -1170 1520 -1150 {lab=vss}
C {devices/lab_pin.sym} 1520 -1150 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1480 -1200 1460 -1200 {lab=vddl}
C {devices/lab_pin.sym} 1460 -1200 0 0 {name=l46 sig_type=std_logic lab=vddl}
N 1520 -1230 1520 -1250 {lab=sense_low}
C {devices/lab_pin.sym} 1520 -1250 0 1 {name=l47 sig_type=std_logic lab=sense_low}
N 1520 -1200 1540 -1200 {lab=vss}
C {devices/lab_pin.sym} 1540 -1200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {second half of L 40} 1610 -1210 0 0 0.25 0.25 {}
T {power-on delay} 1960 -1860 0 0 0.35 0.35 {}
T {An RC from VDDL: the hold spreads less over corners than with a starved pfet.} 1960 -1810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -1620 0 0 {name=Mcharge
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 2120 -1590 2120 -1570 {lab=charge}
C {devices/lab_pin.sym} 2120 -1570 0 1 {name=l49 sig_type=std_logic lab=charge}
N 2080 -1620 2060 -1620 {lab=vddh_down}
C {devices/lab_pin.sym} 2060 -1620 0 0 {name=l50 sig_type=std_logic lab=vddh_down}
N 2120 -1650 2120 -1670 {lab=vddl}
C {devices/lab_pin.sym} 2120 -1670 0 1 {name=l51 sig_type=std_logic lab=vddl}
N 2120 -1620 2140 -1620 {lab=vddl}
C {devices/lab_pin.sym} 2140 -1620 0 1 {name=l52 sig_type=std_logic lab=vddl}
T {Off while VDDH is down, so the clear draws nothing from VDDL.} 2210 -1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -1340 0 0 {name=Mclear_high
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 2120 -1310 2120 -1290 {lab=vss}
C {devices/lab_pin.sym} 2120 -1290 0 1 {name=l53 sig_type=std_logic lab=vss}
N 2080 -1340 2060 -1340 {lab=vddh_down}
C {devices/lab_pin.sym} 2060 -1340 0 0 {name=l54 sig_type=std_logic lab=vddh_down}
N 2120 -1370 2120 -1390 {lab=delay}
C {devices/lab_pin.sym} 2120 -1390 0 1 {name=l55 sig_type=std_logic lab=delay}
N 2120 -1340 2140 -1340 {lab=vss}
C {devices/lab_pin.sym} 2140 -1340 0 1 {name=l56 sig_type=std_logic lab=vss}
T {clear while VDDH is down} 2210 -1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -1200 0 0 {name=Mclear_low
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 2120 -1170 2120 -1150 {lab=vss}
C {devices/lab_pin.sym} 2120 -1150 0 1 {name=l57 sig_type=std_logic lab=vss}
N 2080 -1200 2060 -1200 {lab=vddl_down}
C {devices/lab_pin.sym} 2060 -1200 0 0 {name=l58 sig_type=std_logic lab=vddl_down}
N 2120 -1230 2120 -1250 {lab=delay}
C {devices/lab_pin.sym} 2120 -1250 0 1 {name=l59 sig_type=std_logic lab=delay}
N 2120 -1200 2140 -1200 {lab=vss}
C {devices/lab_pin.sym} 2140 -1200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {clear while VDDL is down} 2210 -1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -1040 0 0 {name=Cdelay
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 2120 -1070 2120 -1080 {lab=delay}
C {devices/lab_pin.sym} 2120 -1080 0 1 {name=l61 sig_type=std_logic lab=delay}
N 2120 -1010 2120 -1000 {lab=vss}
C {devices/lab_pin.sym} 2120 -1000 0 1 {name=l62 sig_type=std_logic lab=vss}
T {1.8 pF; hold 1 to 2 us at tt} 2230 -1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -1650 0 0 {name=Rdelay1
W=0.35
L=64
model=res_high_po
spiceprefix=X
mult=1}
N 3000 -1680 3000 -1690 {lab=charge}
C {devices/lab_pin.sym} 3000 -1690 0 1 {name=l63 sig_type=std_logic lab=charge}
N 3000 -1620 3000 -1610 {lab=rdelay1}
C {devices/lab_pin.sym} 3000 -1610 0 1 {name=l64 sig_type=std_logic lab=rdelay1}
N 2980 -1650 3000 -1650 {lab=vss}
C {devices/lab_pin.sym} 3000 -1650 0 1 {name=l65 sig_type=std_logic lab=vss}
T {8 x 64 um, 0.5 Mohm in all} 3110 -1660 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -1550 0 0 {name=Rdelay2
W=0.35
L=64
model=res_high_po
spiceprefix=X
mult=1}
N 3000 -1580 3000 -1590 {lab=rdelay1}
C {devices/lab_pin.sym} 3000 -1590 0 1 {name=l66 sig_type=std_logic lab=rdelay1}
N 3000 -1520 3000 -1510 {lab=rdelay2}
C {devices/lab_pin.sym} 3000 -1510 0 1 {name=l67 sig_type=std_logic lab=rdelay2}
N 2980 -1550 3000 -1550 {lab=vss}
C {devices/lab_pin.sym} 3000 -1550 0 1 {name=l68 sig_type=std_logic lab=vss}
T {High-po, not xhigh-po, for its small tempco.} 3110 -1560 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -1450 0 0 {name=Rdelay3
W=0.35
L=64
model=res_high_po
spiceprefix=X
mult=1}
N 3000 -1480 3000 -1490 {lab=rdelay2}
C {devices/lab_pin.sym} 3000 -1490 0 1 {name=l69 sig_type=std_logic lab=rdelay2}
N 3000 -1420 3000 -1410 {lab=rdelay3}
C {devices/lab_pin.sym} 3000 -1410 0 1 {name=l70 sig_type=std_logic lab=rdelay3}
N 2980 -1450 3000 -1450 {lab=vss}
C {devices/lab_pin.sym} 3000 -1450 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 -1350 0 0 {name=Rdelay4
W=0.35
L=64
model=res_high_po
spiceprefix=X
mult=1}
N 3000 -1380 3000 -1390 {lab=rdelay3}
C {devices/lab_pin.sym} 3000 -1390 0 1 {name=l72 sig_type=std_logic lab=rdelay3}
N 3000 -1320 3000 -1310 {lab=rdelay4}
C {devices/lab_pin.sym} 3000 -1310 0 1 {name=l73 sig_type=std_logic lab=rdelay4}
N 2980 -1350 3000 -1350 {lab=vss}
C {devices/lab_pin.sym} 3000 -1350 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 -1250 0 0 {name=Rdelay5
W=0.35
L=64
model=res_high_po
spiceprefix=X
mult=1}
N 3000 -1280 3000 -1290 {lab=rdelay4}
C {devices/lab_pin.sym} 3000 -1290 0 1 {name=l75 sig_type=std_logic lab=rdelay4}
N 3000 -1220 3000 -1210 {lab=rdelay5}
C {devices/lab_pin.sym} 3000 -1210 0 1 {name=l76 sig_type=std_logic lab=rdelay5}
N 2980 -1250 3000 -1250 {lab=vss}
C {devices/lab_pin.sym} 3000 -1250 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 -1150 0 0 {name=Rdelay6
W=0.35
L=64
model=res_high_po
spiceprefix=X
mult=1}
N 3000 -1180 3000 -1190 {lab=rdelay5}
C {devices/lab_pin.sym} 3000 -1190 0 1 {name=l78 sig_type=std_logic lab=rdelay5}
N 3000 -1120 3000 -1110 {lab=rdelay6}
C {devices/lab_pin.sym} 3000 -1110 0 1 {name=l79 sig_type=std_logic lab=rdelay6}
N 2980 -1150 3000 -1150 {lab=vss}
C {devices/lab_pin.sym} 3000 -1150 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 -1050 0 0 {name=Rdelay7
W=0.35
L=64
model=res_high_po
spiceprefix=X
mult=1}
N 3000 -1080 3000 -1090 {lab=rdelay6}
C {devices/lab_pin.sym} 3000 -1090 0 1 {name=l81 sig_type=std_logic lab=rdelay6}
N 3000 -1020 3000 -1010 {lab=rdelay7}
C {devices/lab_pin.sym} 3000 -1010 0 1 {name=l82 sig_type=std_logic lab=rdelay7}
N 2980 -1050 3000 -1050 {lab=vss}
C {devices/lab_pin.sym} 3000 -1050 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 -950 0 0 {name=Rdelay8
W=0.35
L=64
model=res_high_po
spiceprefix=X
mult=1}
N 3000 -980 3000 -990 {lab=rdelay7}
C {devices/lab_pin.sym} 3000 -990 0 1 {name=l84 sig_type=std_logic lab=rdelay7}
N 3000 -920 3000 -910 {lab=delay}
C {devices/lab_pin.sym} 3000 -910 0 1 {name=l85 sig_type=std_logic lab=delay}
N 2980 -950 3000 -950 {lab=vss}
C {devices/lab_pin.sym} 3000 -950 0 1 {name=l86 sig_type=std_logic lab=vss}
T {Schmitt inverter on VDDL} 160 -880 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -760 0 0 {name=Mschmitt_p1
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 320 -730 320 -710 {lab=upper}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l87 sig_type=std_logic lab=upper}
N 280 -760 260 -760 {lab=delay}
C {devices/lab_pin.sym} 260 -760 0 0 {name=l88 sig_type=std_logic lab=delay}
N 320 -790 320 -810 {lab=vddl}
C {devices/lab_pin.sym} 320 -810 0 1 {name=l89 sig_type=std_logic lab=vddl}
N 320 -760 340 -760 {lab=vddl}
C {devices/lab_pin.sym} 340 -760 0 1 {name=l90 sig_type=std_logic lab=vddl}
T {Schmitt stack} 410 -770 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -620 0 0 {name=Mschmitt_p2
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 320 -590 320 -570 {lab=waiting}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l91 sig_type=std_logic lab=waiting}
N 280 -620 260 -620 {lab=delay}
C {devices/lab_pin.sym} 260 -620 0 0 {name=l92 sig_type=std_logic lab=delay}
N 320 -650 320 -670 {lab=upper}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l93 sig_type=std_logic lab=upper}
N 320 -620 340 -620 {lab=vddl}
C {devices/lab_pin.sym} 340 -620 0 1 {name=l94 sig_type=std_logic lab=vddl}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -480 0 0 {name=Mschmitt_n2
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 320 -510 320 -530 {lab=waiting}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l95 sig_type=std_logic lab=waiting}
N 280 -480 260 -480 {lab=delay}
C {devices/lab_pin.sym} 260 -480 0 0 {name=l96 sig_type=std_logic lab=delay}
N 320 -450 320 -430 {lab=lower}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l97 sig_type=std_logic lab=lower}
N 320 -480 340 -480 {lab=vss}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -340 0 0 {name=Mschmitt_n1
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 320 -370 320 -390 {lab=lower}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l99 sig_type=std_logic lab=lower}
N 280 -340 260 -340 {lab=delay}
C {devices/lab_pin.sym} 260 -340 0 0 {name=l100 sig_type=std_logic lab=delay}
N 320 -310 320 -290 {lab=vss}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l101 sig_type=std_logic lab=vss}
N 320 -340 340 -340 {lab=vss}
C {devices/lab_pin.sym} 340 -340 0 1 {name=l102 sig_type=std_logic lab=vss}
T {Schmitt stack} 410 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -690 0 0 {name=Mschmitt_pf
W=0.42
L=0.5
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 920 -660 920 -640 {lab=vss}
C {devices/lab_pin.sym} 920 -640 0 1 {name=l103 sig_type=std_logic lab=vss}
N 880 -690 860 -690 {lab=waiting}
C {devices/lab_pin.sym} 860 -690 0 0 {name=l104 sig_type=std_logic lab=waiting}
N 920 -720 920 -740 {lab=upper}
C {devices/lab_pin.sym} 920 -740 0 1 {name=l105 sig_type=std_logic lab=upper}
N 920 -690 940 -690 {lab=vddl}
C {devices/lab_pin.sym} 940 -690 0 1 {name=l106 sig_type=std_logic lab=vddl}
T {hysteresis feedback} 1010 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -410 0 0 {name=Mschmitt_nf
W=0.42
L=0.5
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 920 -440 920 -460 {lab=vddl}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l107 sig_type=std_logic lab=vddl}
N 880 -410 860 -410 {lab=waiting}
C {devices/lab_pin.sym} 860 -410 0 0 {name=l108 sig_type=std_logic lab=waiting}
N 920 -380 920 -360 {lab=lower}
C {devices/lab_pin.sym} 920 -360 0 1 {name=l109 sig_type=std_logic lab=lower}
N 920 -410 940 -410 {lab=vss}
C {devices/lab_pin.sym} 940 -410 0 1 {name=l110 sig_type=std_logic lab=vss}
T {hysteresis feedback} 1010 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -620 0 0 {name=Ccouple
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=X}
N 1520 -650 1520 -660 {lab=waiting}
C {devices/lab_pin.sym} 1520 -660 0 1 {name=l111 sig_type=std_logic lab=waiting}
N 1520 -590 1520 -580 {lab=vddl}
C {devices/lab_pin.sym} 1520 -580 0 1 {name=l112 sig_type=std_logic lab=vddl}
T {Holds waiting at VDDL while VDDL ramps,} 1380 -540 0 0 0.25 0.25 {}
T {so Mout_p stays off.} 1380 -515 0 0 0.25 0.25 {}
T {output on VDDL} 1960 -880 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -760 0 0 {name=Mout_p
W=2
L=0.5
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 2120 -730 2120 -710 {lab=pgood}
C {devices/lab_pin.sym} 2120 -710 0 1 {name=l113 sig_type=std_logic lab=pgood}
N 2080 -760 2060 -760 {lab=waiting}
C {devices/lab_pin.sym} 2060 -760 0 0 {name=l114 sig_type=std_logic lab=waiting}
N 2120 -790 2120 -810 {lab=vddl}
C {devices/lab_pin.sym} 2120 -810 0 1 {name=l115 sig_type=std_logic lab=vddl}
N 2120 -760 2140 -760 {lab=vddl}
C {devices/lab_pin.sym} 2140 -760 0 1 {name=l116 sig_type=std_logic lab=vddl}
T {output pull-up} 2210 -770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -620 0 0 {name=Mout_n
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 2120 -650 2120 -670 {lab=pgood}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l117 sig_type=std_logic lab=pgood}
N 2080 -620 2060 -620 {lab=waiting}
C {devices/lab_pin.sym} 2060 -620 0 0 {name=l118 sig_type=std_logic lab=waiting}
N 2120 -590 2120 -570 {lab=vss}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l119 sig_type=std_logic lab=vss}
N 2120 -620 2140 -620 {lab=vss}
C {devices/lab_pin.sym} 2140 -620 0 1 {name=l120 sig_type=std_logic lab=vss}
T {output pull-down} 2210 -630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -440 0 0 {name=Mforce_high
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 2120 -470 2120 -490 {lab=pgood}
C {devices/lab_pin.sym} 2120 -490 0 1 {name=l121 sig_type=std_logic lab=pgood}
N 2080 -440 2060 -440 {lab=vddh_down}
C {devices/lab_pin.sym} 2060 -440 0 0 {name=l122 sig_type=std_logic lab=vddh_down}
N 2120 -410 2120 -390 {lab=vss}
C {devices/lab_pin.sym} 2120 -390 0 1 {name=l123 sig_type=std_logic lab=vss}
N 2120 -440 2140 -440 {lab=vss}
C {devices/lab_pin.sym} 2140 -440 0 1 {name=l124 sig_type=std_logic lab=vss}
T {holds pgood low} 2210 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -440 0 0 {name=Mforce_low
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 2720 -470 2720 -490 {lab=pgood}
C {devices/lab_pin.sym} 2720 -490 0 1 {name=l125 sig_type=std_logic lab=pgood}
N 2680 -440 2660 -440 {lab=vddl_down}
C {devices/lab_pin.sym} 2660 -440 0 0 {name=l126 sig_type=std_logic lab=vddl_down}
N 2720 -410 2720 -390 {lab=vss}
C {devices/lab_pin.sym} 2720 -390 0 1 {name=l127 sig_type=std_logic lab=vss}
N 2720 -440 2740 -440 {lab=vss}
C {devices/lab_pin.sym} 2740 -440 0 1 {name=l128 sig_type=std_logic lab=vss}
T {holds pgood low} 2810 -450 0 0 0.25 0.25 {}
T {supplies present on VDDL, without the hold} 3360 -880 0 0 0.35 0.35 {}
T {NOR of two early senses: high once VDDL is over about 0.95 V and VDDH over about 1 V, where} 3360 -840 0 0 0.25 0.25 {}
T {the logic and the shifters work, well below the trips. The sequencer's power-on clear of its bias flop.} 3360 -815 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -700 0 0 {name=Mpresent_p1
W=2
L=0.5
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 3520 -670 3520 -650 {lab=present_mid}
C {devices/lab_pin.sym} 3520 -650 0 1 {name=l129 sig_type=std_logic lab=present_mid}
N 3480 -700 3460 -700 {lab=vddh_absent}
C {devices/lab_pin.sym} 3460 -700 0 0 {name=l130 sig_type=std_logic lab=vddh_absent}
N 3520 -730 3520 -750 {lab=vddl}
C {devices/lab_pin.sym} 3520 -750 0 1 {name=l131 sig_type=std_logic lab=vddl}
N 3520 -700 3540 -700 {lab=vddl}
C {devices/lab_pin.sym} 3540 -700 0 1 {name=l132 sig_type=std_logic lab=vddl}
T {series pull-up, twice the pull-downs} 3610 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -560 0 0 {name=Mpresent_p2
W=2
L=0.5
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 3520 -530 3520 -510 {lab=present}
C {devices/lab_pin.sym} 3520 -510 0 1 {name=l133 sig_type=std_logic lab=present}
N 3480 -560 3460 -560 {lab=vddl_absent}
C {devices/lab_pin.sym} 3460 -560 0 0 {name=l134 sig_type=std_logic lab=vddl_absent}
N 3520 -590 3520 -610 {lab=present_mid}
C {devices/lab_pin.sym} 3520 -610 0 1 {name=l135 sig_type=std_logic lab=present_mid}
N 3520 -560 3540 -560 {lab=vddl}
C {devices/lab_pin.sym} 3540 -560 0 1 {name=l136 sig_type=std_logic lab=vddl}
T {vddl_absent swings to VDDH: thick oxide} 3610 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4100 -700 0 0 {name=Mpresent_n1
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 4120 -730 4120 -750 {lab=present}
C {devices/lab_pin.sym} 4120 -750 0 1 {name=l137 sig_type=std_logic lab=present}
N 4080 -700 4060 -700 {lab=vddh_absent}
C {devices/lab_pin.sym} 4060 -700 0 0 {name=l138 sig_type=std_logic lab=vddh_absent}
N 4120 -670 4120 -650 {lab=vss}
C {devices/lab_pin.sym} 4120 -650 0 1 {name=l139 sig_type=std_logic lab=vss}
N 4120 -700 4140 -700 {lab=vss}
C {devices/lab_pin.sym} 4140 -700 0 1 {name=l140 sig_type=std_logic lab=vss}
T {low with VDDH absent} 4210 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4100 -560 0 0 {name=Mpresent_n2
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 4120 -590 4120 -610 {lab=present}
C {devices/lab_pin.sym} 4120 -610 0 1 {name=l141 sig_type=std_logic lab=present}
N 4080 -560 4060 -560 {lab=vddl_absent}
C {devices/lab_pin.sym} 4060 -560 0 0 {name=l142 sig_type=std_logic lab=vddl_absent}
N 4120 -530 4120 -510 {lab=vss}
C {devices/lab_pin.sym} 4120 -510 0 1 {name=l143 sig_type=std_logic lab=vss}
N 4120 -560 4140 -560 {lab=vss}
C {devices/lab_pin.sym} 4140 -560 0 1 {name=l144 sig_type=std_logic lab=vss}
T {low with VDDL absent} 4210 -570 0 0 0.25 0.25 {}
T {VDDH sense on VDDL, early} 3360 -460 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -340 0 0 {name=Mhabs_p1
W=0.42
L=15
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 3520 -310 3520 -290 {lab=habs_mid}
C {devices/lab_pin.sym} 3520 -290 0 1 {name=l145 sig_type=std_logic lab=habs_mid}
N 3480 -340 3460 -340 {lab=vss}
C {devices/lab_pin.sym} 3460 -340 0 0 {name=l146 sig_type=std_logic lab=vss}
N 3520 -370 3520 -390 {lab=vddl}
C {devices/lab_pin.sym} 3520 -390 0 1 {name=l147 sig_type=std_logic lab=vddl}
N 3520 -340 3540 -340 {lab=vddl}
C {devices/lab_pin.sym} 3540 -340 0 1 {name=l148 sig_type=std_logic lab=vddl}
T {weak pull-up, two L 15: 0.1 uA while VDDH is up} 3610 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -200 0 0 {name=Mhabs_p2
W=0.42
L=15
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 3520 -170 3520 -150 {lab=vddh_absent}
C {devices/lab_pin.sym} 3520 -150 0 1 {name=l149 sig_type=std_logic lab=vddh_absent}
N 3480 -200 3460 -200 {lab=vss}
C {devices/lab_pin.sym} 3460 -200 0 0 {name=l150 sig_type=std_logic lab=vss}
N 3520 -230 3520 -250 {lab=habs_mid}
C {devices/lab_pin.sym} 3520 -250 0 1 {name=l151 sig_type=std_logic lab=habs_mid}
N 3520 -200 3540 -200 {lab=vddl}
C {devices/lab_pin.sym} 3540 -200 0 1 {name=l152 sig_type=std_logic lab=vddl}
T {second half} 3610 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -60 0 0 {name=Mhabs_n
W=0.42
L=0.5
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 3520 -90 3520 -110 {lab=vddh_absent}
C {devices/lab_pin.sym} 3520 -110 0 1 {name=l153 sig_type=std_logic lab=vddh_absent}
N 3480 -60 3460 -60 {lab=vddh}
C {devices/lab_pin.sym} 3460 -60 0 0 {name=l154 sig_type=std_logic lab=vddh}
N 3520 -30 3520 -10 {lab=vss}
C {devices/lab_pin.sym} 3520 -10 0 1 {name=l155 sig_type=std_logic lab=vss}
N 3520 -60 3540 -60 {lab=vss}
C {devices/lab_pin.sym} 3540 -60 0 1 {name=l156 sig_type=std_logic lab=vss}
T {gate on VDDH: trips near its threshold, about 1 V} 3610 -70 0 0 0.25 0.25 {}
T {VDDL sense on VDDH, early (as in the level shifter)} 3960 -460 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4100 -340 0 0 {name=Mlabs_p1
W=0.42
L=15
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 4120 -310 4120 -290 {lab=labs_mid}
C {devices/lab_pin.sym} 4120 -290 0 1 {name=l157 sig_type=std_logic lab=labs_mid}
N 4080 -340 4060 -340 {lab=vddl}
C {devices/lab_pin.sym} 4060 -340 0 0 {name=l158 sig_type=std_logic lab=vddl}
N 4120 -370 4120 -390 {lab=vddh}
C {devices/lab_pin.sym} 4120 -390 0 1 {name=l159 sig_type=std_logic lab=vddh}
N 4120 -340 4140 -340 {lab=vddh}
C {devices/lab_pin.sym} 4140 -340 0 1 {name=l160 sig_type=std_logic lab=vddh}
T {two L 15: 0.07 uA while VDDL is up} 4210 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4100 -200 0 0 {name=Mlabs_p2
W=0.42
L=15
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 4120 -170 4120 -150 {lab=vddl_absent}
C {devices/lab_pin.sym} 4120 -150 0 1 {name=l161 sig_type=std_logic lab=vddl_absent}
N 4080 -200 4060 -200 {lab=vddl}
C {devices/lab_pin.sym} 4060 -200 0 0 {name=l162 sig_type=std_logic lab=vddl}
N 4120 -230 4120 -250 {lab=labs_mid}
C {devices/lab_pin.sym} 4120 -250 0 1 {name=l163 sig_type=std_logic lab=labs_mid}
N 4120 -200 4140 -200 {lab=vddh}
C {devices/lab_pin.sym} 4140 -200 0 1 {name=l164 sig_type=std_logic lab=vddh}
T {second half} 4210 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4100 -60 0 0 {name=Mlabs_n
W=0.42
L=2
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 4120 -90 4120 -110 {lab=vddl_absent}
C {devices/lab_pin.sym} 4120 -110 0 1 {name=l165 sig_type=std_logic lab=vddl_absent}
N 4080 -60 4060 -60 {lab=vddl}
C {devices/lab_pin.sym} 4060 -60 0 0 {name=l166 sig_type=std_logic lab=vddl}
N 4120 -30 4120 -10 {lab=vss}
C {devices/lab_pin.sym} 4120 -10 0 1 {name=l167 sig_type=std_logic lab=vss}
N 4120 -60 4140 -60 {lab=vss}
C {devices/lab_pin.sym} 4140 -60 0 1 {name=l168 sig_type=std_logic lab=vss}
T {trips at VDDL 0.95 V} 4210 -70 0 0 0.25 0.25 {}
