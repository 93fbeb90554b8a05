v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1400 0 0 {name=p1 lab=vddh}
C {devices/ipin.sym} 40 -1360 0 0 {name=p2 lab=en_hb}
C {devices/ipin.sym} 40 -1280 0 0 {name=p4 lab=boost_hb}
C {devices/iopin.sym} 40 -1240 0 0 {name=p5 lab=mid}
C {devices/iopin.sym} 40 -1200 0 0 {name=p6 lab=vss}
T {main divider, 124 kohm legs} 160 -1500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1320 0 0 {name=Menable
W=10
L=0.5
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 320 -1290 320 -1270 {lab=top}
C {devices/lab_pin.sym} 320 -1270 0 1 {name=l1 sig_type=std_logic lab=top}
N 280 -1320 260 -1320 {lab=en_hb}
C {devices/lab_pin.sym} 260 -1320 0 0 {name=l2 sig_type=std_logic lab=en_hb}
N 320 -1350 320 -1370 {lab=vddh}
C {devices/lab_pin.sym} 320 -1370 0 1 {name=l3 sig_type=std_logic lab=vddh}
N 320 -1320 340 -1320 {lab=vddh}
C {devices/lab_pin.sym} 340 -1320 0 1 {name=l4 sig_type=std_logic lab=vddh}
T {Its 0.8 kohm puts mid 0.3 % low.} 410 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 320 -1200 0 0 {name=Rupper1
W=0.35
L=31
model=res_high_po
spiceprefix=X
mult=1}
N 320 -1230 320 -1240 {lab=top}
C {devices/lab_pin.sym} 320 -1240 0 1 {name=l5 sig_type=std_logic lab=top}
N 320 -1170 320 -1160 {lab=upper1}
C {devices/lab_pin.sym} 320 -1160 0 1 {name=l6 sig_type=std_logic lab=upper1}
N 300 -1200 320 -1200 {lab=vss}
C {devices/lab_pin.sym} 320 -1200 0 1 {name=l7 sig_type=std_logic lab=vss}
T {31 kohm, W 0.35} 430 -1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 320 -1100 0 0 {name=Rupper2
W=0.35
L=31
model=res_high_po
spiceprefix=X
mult=1}
N 320 -1130 320 -1140 {lab=upper1}
C {devices/lab_pin.sym} 320 -1140 0 1 {name=l8 sig_type=std_logic lab=upper1}
N 320 -1070 320 -1060 {lab=upper2}
C {devices/lab_pin.sym} 320 -1060 0 1 {name=l9 sig_type=std_logic lab=upper2}
N 300 -1100 320 -1100 {lab=vss}
C {devices/lab_pin.sym} 320 -1100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -1000 0 0 {name=Rupper3
W=0.35
L=31
model=res_high_po
spiceprefix=X
mult=1}
N 320 -1030 320 -1040 {lab=upper2}
C {devices/lab_pin.sym} 320 -1040 0 1 {name=l11 sig_type=std_logic lab=upper2}
N 320 -970 320 -960 {lab=upper3}
C {devices/lab_pin.sym} 320 -960 0 1 {name=l12 sig_type=std_logic lab=upper3}
N 300 -1000 320 -1000 {lab=vss}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -900 0 0 {name=Rupper4
W=0.35
L=31
model=res_high_po
spiceprefix=X
mult=1}
N 320 -930 320 -940 {lab=upper3}
C {devices/lab_pin.sym} 320 -940 0 1 {name=l14 sig_type=std_logic lab=upper3}
N 320 -870 320 -860 {lab=mid}
C {devices/lab_pin.sym} 320 -860 0 1 {name=l15 sig_type=std_logic lab=mid}
N 300 -900 320 -900 {lab=vss}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -800 0 0 {name=Rlower1
W=0.35
L=31
model=res_high_po
spiceprefix=X
mult=1}
N 320 -830 320 -840 {lab=mid}
C {devices/lab_pin.sym} 320 -840 0 1 {name=l17 sig_type=std_logic lab=mid}
N 320 -770 320 -760 {lab=lower1}
C {devices/lab_pin.sym} 320 -760 0 1 {name=l18 sig_type=std_logic lab=lower1}
N 300 -800 320 -800 {lab=vss}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l19 sig_type=std_logic lab=vss}
T {same strips as upper} 430 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 320 -700 0 0 {name=Rlower2
W=0.35
L=31
model=res_high_po
spiceprefix=X
mult=1}
N 320 -730 320 -740 {lab=lower1}
C {devices/lab_pin.sym} 320 -740 0 1 {name=l20 sig_type=std_logic lab=lower1}
N 320 -670 320 -660 {lab=lower2}
C {devices/lab_pin.sym} 320 -660 0 1 {name=l21 sig_type=std_logic lab=lower2}
N 300 -700 320 -700 {lab=vss}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -600 0 0 {name=Rlower3
W=0.35
L=31
model=res_high_po
spiceprefix=X
mult=1}
N 320 -630 320 -640 {lab=lower2}
C {devices/lab_pin.sym} 320 -640 0 1 {name=l23 sig_type=std_logic lab=lower2}
N 320 -570 320 -560 {lab=lower3}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l24 sig_type=std_logic lab=lower3}
N 300 -600 320 -600 {lab=vss}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -500 0 0 {name=Rlower4
W=0.35
L=31
model=res_high_po
spiceprefix=X
mult=1}
N 320 -530 320 -540 {lab=lower3}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l26 sig_type=std_logic lab=lower3}
N 320 -470 320 -460 {lab=vss}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l27 sig_type=std_logic lab=vss}
N 300 -500 320 -500 {lab=vss}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wake boost leg} 960 -1500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -1320 0 0 {name=Mboost_p1
W=12
L=0.5
nf=1
ad=3.48
as=3.48
pd=24.58
ps=24.58
nrd=0.0242
nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 1120 -1290 1120 -1270 {lab=boost_top}
C {devices/lab_pin.sym} 1120 -1270 0 1 {name=l29 sig_type=std_logic lab=boost_top}
N 1080 -1320 1060 -1320 {lab=boost_hb}
C {devices/lab_pin.sym} 1060 -1320 0 0 {name=l30 sig_type=std_logic lab=boost_hb}
N 1120 -1350 1120 -1370 {lab=vddh}
C {devices/lab_pin.sym} 1120 -1370 0 1 {name=l31 sig_type=std_logic lab=vddh}
N 1120 -1320 1140 -1320 {lab=vddh}
C {devices/lab_pin.sym} 1140 -1320 0 1 {name=l32 sig_type=std_logic lab=vddh}
T {Two of W 12 match the two nfets, so boost settles on VDDH/2.} 1210 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -1320 0 0 {name=Mboost_p2
W=12
L=0.5
nf=1
ad=3.48
as=3.48
pd=24.58
ps=24.58
nrd=0.0242
nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 1720 -1290 1720 -1270 {lab=boost_top}
C {devices/lab_pin.sym} 1720 -1270 0 1 {name=l33 sig_type=std_logic lab=boost_top}
N 1680 -1320 1660 -1320 {lab=boost_hb}
C {devices/lab_pin.sym} 1660 -1320 0 0 {name=l34 sig_type=std_logic lab=boost_hb}
N 1720 -1350 1720 -1370 {lab=vddh}
C {devices/lab_pin.sym} 1720 -1370 0 1 {name=l35 sig_type=std_logic lab=vddh}
N 1720 -1320 1740 -1320 {lab=vddh}
C {devices/lab_pin.sym} 1740 -1320 0 1 {name=l36 sig_type=std_logic lab=vddh}
C {sky130_fd_pr/res_high_po.sym} 1120 -1200 0 0 {name=Rboost_upper
W=11.4
L=30
model=res_high_po
spiceprefix=X
mult=1}
N 1120 -1230 1120 -1240 {lab=boost_top}
C {devices/lab_pin.sym} 1120 -1240 0 1 {name=l37 sig_type=std_logic lab=boost_top}
N 1120 -1170 1120 -1160 {lab=mid}
C {devices/lab_pin.sym} 1120 -1160 0 1 {name=l38 sig_type=std_logic lab=mid}
N 1100 -1200 1120 -1200 {lab=vss}
C {devices/lab_pin.sym} 1120 -1200 0 1 {name=l39 sig_type=std_logic lab=vss}
T {0.9 kohm, 1.8 mA while on: mid charges four times faster at power-up} 1230 -1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 -1100 0 0 {name=Rboost_lower
W=11.4
L=30
model=res_high_po
spiceprefix=X
mult=1}
N 1120 -1130 1120 -1140 {lab=mid}
C {devices/lab_pin.sym} 1120 -1140 0 1 {name=l40 sig_type=std_logic lab=mid}
N 1120 -1070 1120 -1060 {lab=boost_bottom}
C {devices/lab_pin.sym} 1120 -1060 0 1 {name=l41 sig_type=std_logic lab=boost_bottom}
N 1100 -1100 1120 -1100 {lab=vss}
C {devices/lab_pin.sym} 1120 -1100 0 1 {name=l42 sig_type=std_logic lab=vss}
T {0.9 kohm} 1230 -1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -970 0 0 {name=Mboost_n1
W=4
L=0.5
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 1120 -1000 1120 -1020 {lab=boost_bottom}
C {devices/lab_pin.sym} 1120 -1020 0 1 {name=l43 sig_type=std_logic lab=boost_bottom}
N 1080 -970 1060 -970 {lab=boost_n}
C {devices/lab_pin.sym} 1060 -970 0 0 {name=l44 sig_type=std_logic lab=boost_n}
N 1120 -940 1120 -920 {lab=vss}
C {devices/lab_pin.sym} 1120 -920 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1120 -970 1140 -970 {lab=vss}
C {devices/lab_pin.sym} 1140 -970 0 1 {name=l46 sig_type=std_logic lab=vss}
T {two of W 4, gated from boost_hb: they follow the pfets} 1210 -980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -970 0 0 {name=Mboost_n2
W=4
L=0.5
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 1720 -1000 1720 -1020 {lab=boost_bottom}
C {devices/lab_pin.sym} 1720 -1020 0 1 {name=l47 sig_type=std_logic lab=boost_bottom}
N 1680 -970 1660 -970 {lab=boost_n}
C {devices/lab_pin.sym} 1660 -970 0 0 {name=l48 sig_type=std_logic lab=boost_n}
N 1720 -940 1720 -920 {lab=vss}
C {devices/lab_pin.sym} 1720 -920 0 1 {name=l49 sig_type=std_logic lab=vss}
N 1720 -970 1740 -970 {lab=vss}
C {devices/lab_pin.sym} 1740 -970 0 1 {name=l50 sig_type=std_logic lab=vss}
T {Cmid, 13 x 30 x 30 um} 960 -840 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -720 0 0 {name=Cmid1
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 1120 -750 1120 -760 {lab=mid}
C {devices/lab_pin.sym} 1120 -760 0 1 {name=l51 sig_type=std_logic lab=mid}
N 1120 -690 1120 -680 {lab=vss}
C {devices/lab_pin.sym} 1120 -680 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -720 0 0 {name=Cmid2
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 1320 -750 1320 -760 {lab=mid}
C {devices/lab_pin.sym} 1320 -760 0 1 {name=l53 sig_type=std_logic lab=mid}
N 1320 -690 1320 -680 {lab=vss}
C {devices/lab_pin.sym} 1320 -680 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -720 0 0 {name=Cmid3
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 1520 -750 1520 -760 {lab=mid}
C {devices/lab_pin.sym} 1520 -760 0 1 {name=l55 sig_type=std_logic lab=mid}
N 1520 -690 1520 -680 {lab=vss}
C {devices/lab_pin.sym} 1520 -680 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -720 0 0 {name=Cmid4
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 1720 -750 1720 -760 {lab=mid}
C {devices/lab_pin.sym} 1720 -760 0 1 {name=l57 sig_type=std_logic lab=mid}
N 1720 -690 1720 -680 {lab=vss}
C {devices/lab_pin.sym} 1720 -680 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -720 0 0 {name=Cmid5
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 1920 -750 1920 -760 {lab=mid}
C {devices/lab_pin.sym} 1920 -760 0 1 {name=l59 sig_type=std_logic lab=mid}
N 1920 -690 1920 -680 {lab=vss}
C {devices/lab_pin.sym} 1920 -680 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -720 0 0 {name=Cmid6
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 2120 -750 2120 -760 {lab=mid}
C {devices/lab_pin.sym} 2120 -760 0 1 {name=l61 sig_type=std_logic lab=mid}
N 2120 -690 2120 -680 {lab=vss}
C {devices/lab_pin.sym} 2120 -680 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -720 0 0 {name=Cmid7
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 2320 -750 2320 -760 {lab=mid}
C {devices/lab_pin.sym} 2320 -760 0 1 {name=l63 sig_type=std_logic lab=mid}
N 2320 -690 2320 -680 {lab=vss}
C {devices/lab_pin.sym} 2320 -680 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -720 0 0 {name=Cmid8
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 2520 -750 2520 -760 {lab=mid}
C {devices/lab_pin.sym} 2520 -760 0 1 {name=l65 sig_type=std_logic lab=mid}
N 2520 -690 2520 -680 {lab=vss}
C {devices/lab_pin.sym} 2520 -680 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -720 0 0 {name=Cmid9
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 2720 -750 2720 -760 {lab=mid}
C {devices/lab_pin.sym} 2720 -760 0 1 {name=l67 sig_type=std_logic lab=mid}
N 2720 -690 2720 -680 {lab=vss}
C {devices/lab_pin.sym} 2720 -680 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -720 0 0 {name=Cmid10
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 2920 -750 2920 -760 {lab=mid}
C {devices/lab_pin.sym} 2920 -760 0 1 {name=l69 sig_type=std_logic lab=mid}
N 2920 -690 2920 -680 {lab=vss}
C {devices/lab_pin.sym} 2920 -680 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 -720 0 0 {name=Cmid11
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 3120 -750 3120 -760 {lab=mid}
C {devices/lab_pin.sym} 3120 -760 0 1 {name=l71 sig_type=std_logic lab=mid}
N 3120 -690 3120 -680 {lab=vss}
C {devices/lab_pin.sym} 3120 -680 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 -720 0 0 {name=Cmid12
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 3320 -750 3320 -760 {lab=mid}
C {devices/lab_pin.sym} 3320 -760 0 1 {name=l73 sig_type=std_logic lab=mid}
N 3320 -690 3320 -680 {lab=vss}
C {devices/lab_pin.sym} 3320 -680 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 -720 0 0 {name=Cmid13
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 3520 -750 3520 -760 {lab=mid}
C {devices/lab_pin.sym} 3520 -760 0 1 {name=l75 sig_type=std_logic lab=mid}
N 3520 -690 3520 -680 {lab=vss}
C {devices/lab_pin.sym} 3520 -680 0 1 {name=l76 sig_type=std_logic lab=vss}
T {top plates on mid} 1140 -650 0 0 0.25 0.25 {}
T {boost nfet drive} 2400 -1500 0 0 0.35 0.35 {}
T {An inverter on VDDH from boost_hb, its threshold near 1 V against the boost pfets' VDDH - |Vtp|:} 2400 -1460 0 0 0.25 0.25 {}
T {as boost_hb falls the pfets turn on first, as it rises the nfets turn off first, so the leg never} 2400 -1435 0 0 0.25 0.25 {}
T {pulls a charged mid down alone. No delay from the shifter reaches one side only.} 2400 -1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -1320 0 0 {name=Mboost_inv_p
W=0.42
L=1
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
N 2520 -1290 2520 -1270 {lab=boost_n}
C {devices/lab_pin.sym} 2520 -1270 0 1 {name=l77 sig_type=std_logic lab=boost_n}
N 2480 -1320 2460 -1320 {lab=boost_hb}
C {devices/lab_pin.sym} 2460 -1320 0 0 {name=l78 sig_type=std_logic lab=boost_hb}
N 2520 -1350 2520 -1370 {lab=vddh}
C {devices/lab_pin.sym} 2520 -1370 0 1 {name=l79 sig_type=std_logic lab=vddh}
N 2520 -1320 2540 -1320 {lab=vddh}
C {devices/lab_pin.sym} 2540 -1320 0 1 {name=l80 sig_type=std_logic lab=vddh}
T {weak: charges the two gates in about 1 ns} 2610 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -1180 0 0 {name=Mboost_inv_n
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
model=nfet_g5v0d10v5
spiceprefix=X
mult=1}
N 2520 -1210 2520 -1230 {lab=boost_n}
C {devices/lab_pin.sym} 2520 -1230 0 1 {name=l81 sig_type=std_logic lab=boost_n}
N 2480 -1180 2460 -1180 {lab=boost_hb}
C {devices/lab_pin.sym} 2460 -1180 0 0 {name=l82 sig_type=std_logic lab=boost_hb}
N 2520 -1150 2520 -1130 {lab=vss}
C {devices/lab_pin.sym} 2520 -1130 0 1 {name=l83 sig_type=std_logic lab=vss}
N 2520 -1180 2540 -1180 {lab=vss}
C {devices/lab_pin.sym} 2540 -1180 0 1 {name=l84 sig_type=std_logic lab=vss}
T {strong: pulls the threshold down to about 1 V} 2610 -1190 0 0 0.25 0.25 {}
