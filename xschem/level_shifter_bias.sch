v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1200 0 0 {name=p1 lab=in}
C {devices/opin.sym} 40 -1160 0 0 {name=p2 lab=q}
C {devices/opin.sym} 40 -1120 0 0 {name=p3 lab=qb}
C {devices/iopin.sym} 40 -1080 0 0 {name=p4 lab=vddh}
C {devices/iopin.sym} 40 -1040 0 0 {name=p5 lab=vddl}
C {devices/iopin.sym} 40 -1000 0 0 {name=p6 lab=vss}
T {Bias and boost shifter: level_shifter without the held-back qb. Its qb drives} 160 -1420 0 0 0.35 0.35 {}
T {the divider's enable and the boost pfets, which must turn on as soon as bias_en or boost rises.} 160 -1380 0 0 0.35 0.35 {}
T {input inverter on VDDL} 160 -1300 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1120 0 0 {name=Minput_p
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
N 320 -1090 320 -1070 {lab=inverted}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=l1 sig_type=std_logic lab=inverted}
N 280 -1120 260 -1120 {lab=in}
C {devices/lab_pin.sym} 260 -1120 0 0 {name=l2 sig_type=std_logic lab=in}
N 320 -1150 320 -1170 {lab=vddl}
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l3 sig_type=std_logic lab=vddl}
N 320 -1120 340 -1120 {lab=vddl}
C {devices/lab_pin.sym} 340 -1120 0 1 {name=l4 sig_type=std_logic lab=vddl}
T {thick oxide for 1.98 V} 410 -1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -980 0 0 {name=Minput_n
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
N 320 -1010 320 -1030 {lab=inverted}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l5 sig_type=std_logic lab=inverted}
N 280 -980 260 -980 {lab=in}
C {devices/lab_pin.sym} 260 -980 0 0 {name=l6 sig_type=std_logic lab=in}
N 320 -950 320 -930 {lab=vss}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l7 sig_type=std_logic lab=vss}
N 320 -980 340 -980 {lab=vss}
C {devices/lab_pin.sym} 340 -980 0 1 {name=l8 sig_type=std_logic lab=vss}
T {drives one pull-down} 410 -990 0 0 0.25 0.25 {}
T {VDDH latch} 760 -1300 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -1120 0 0 {name=Mkeep_set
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
N 920 -1090 920 -1070 {lab=latch_set}
C {devices/lab_pin.sym} 920 -1070 0 1 {name=l9 sig_type=std_logic lab=latch_set}
N 880 -1120 860 -1120 {lab=latch_reset}
C {devices/lab_pin.sym} 860 -1120 0 0 {name=l10 sig_type=std_logic lab=latch_reset}
N 920 -1150 920 -1170 {lab=vddh}
C {devices/lab_pin.sym} 920 -1170 0 1 {name=l11 sig_type=std_logic lab=vddh}
N 920 -1120 940 -1120 {lab=vddh}
C {devices/lab_pin.sym} 940 -1120 0 1 {name=l12 sig_type=std_logic lab=vddh}
T {weak keeper, as Mkeep_reset: qb falls 2.6 ns after in, q rises 1.7 ns (tt)} 1010 -1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -980 0 0 {name=Mpull_set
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
N 920 -1010 920 -1030 {lab=latch_set}
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l13 sig_type=std_logic lab=latch_set}
N 880 -980 860 -980 {lab=inverted}
C {devices/lab_pin.sym} 860 -980 0 0 {name=l14 sig_type=std_logic lab=inverted}
N 920 -950 920 -930 {lab=vss}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l15 sig_type=std_logic lab=vss}
N 920 -980 940 -980 {lab=vss}
C {devices/lab_pin.sym} 940 -980 0 1 {name=l16 sig_type=std_logic lab=vss}
T {ten times the keeper} 1010 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -1120 0 0 {name=Mkeep_reset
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
N 1520 -1090 1520 -1070 {lab=latch_reset}
C {devices/lab_pin.sym} 1520 -1070 0 1 {name=l17 sig_type=std_logic lab=latch_reset}
N 1480 -1120 1460 -1120 {lab=latch_set}
C {devices/lab_pin.sym} 1460 -1120 0 0 {name=l18 sig_type=std_logic lab=latch_set}
N 1520 -1150 1520 -1170 {lab=vddh}
C {devices/lab_pin.sym} 1520 -1170 0 1 {name=l19 sig_type=std_logic lab=vddh}
N 1520 -1120 1540 -1120 {lab=vddh}
C {devices/lab_pin.sym} 1540 -1120 0 1 {name=l20 sig_type=std_logic lab=vddh}
T {weak keeper} 1610 -1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -980 0 0 {name=Mpull_reset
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
N 1520 -1010 1520 -1030 {lab=latch_reset}
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=l21 sig_type=std_logic lab=latch_reset}
N 1480 -980 1460 -980 {lab=in}
C {devices/lab_pin.sym} 1460 -980 0 0 {name=l22 sig_type=std_logic lab=in}
N 1520 -950 1520 -930 {lab=vss}
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l23 sig_type=std_logic lab=vss}
N 1520 -980 1540 -980 {lab=vss}
C {devices/lab_pin.sym} 1540 -980 0 1 {name=l24 sig_type=std_logic lab=vss}
T {ten times the keeper} 1610 -990 0 0 0.25 0.25 {}
T {VDDL sense} 160 -860 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -700 0 0 {name=Msense_p1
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
N 320 -670 320 -650 {lab=sense_mid}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l25 sig_type=std_logic lab=sense_mid}
N 280 -700 260 -700 {lab=vddl}
C {devices/lab_pin.sym} 260 -700 0 0 {name=l26 sig_type=std_logic lab=vddl}
N 320 -730 320 -750 {lab=vddh}
C {devices/lab_pin.sym} 320 -750 0 1 {name=l27 sig_type=std_logic lab=vddh}
N 320 -700 340 -700 {lab=vddh}
C {devices/lab_pin.sym} 340 -700 0 1 {name=l28 sig_type=std_logic lab=vddh}
T {Two L 15 in series: the models stop at L 20.} 410 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -560 0 0 {name=Msense_p2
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
N 320 -530 320 -510 {lab=absent}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l29 sig_type=std_logic lab=absent}
N 280 -560 260 -560 {lab=vddl}
C {devices/lab_pin.sym} 260 -560 0 0 {name=l30 sig_type=std_logic lab=vddl}
N 320 -590 320 -610 {lab=sense_mid}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l31 sig_type=std_logic lab=sense_mid}
N 320 -560 340 -560 {lab=vddh}
C {devices/lab_pin.sym} 340 -560 0 1 {name=l32 sig_type=std_logic lab=vddh}
T {second half; 0.07 uA while VDDL is up} 410 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -420 0 0 {name=Msense_n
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
N 320 -390 320 -370 {lab=vss}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l33 sig_type=std_logic lab=vss}
N 280 -420 260 -420 {lab=vddl}
C {devices/lab_pin.sym} 260 -420 0 0 {name=l34 sig_type=std_logic lab=vddl}
N 320 -450 320 -470 {lab=absent}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l35 sig_type=std_logic lab=absent}
N 320 -420 340 -420 {lab=vss}
C {devices/lab_pin.sym} 340 -420 0 1 {name=l36 sig_type=std_logic lab=vss}
T {trips at VDDL 0.95 V} 410 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -700 0 0 {name=Mdefault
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
N 920 -730 920 -750 {lab=latch_set}
C {devices/lab_pin.sym} 920 -750 0 1 {name=l37 sig_type=std_logic lab=latch_set}
N 880 -700 860 -700 {lab=absent}
C {devices/lab_pin.sym} 860 -700 0 0 {name=l38 sig_type=std_logic lab=absent}
N 920 -670 920 -650 {lab=vss}
C {devices/lab_pin.sym} 920 -650 0 1 {name=l39 sig_type=std_logic lab=vss}
N 920 -700 940 -700 {lab=vss}
C {devices/lab_pin.sym} 940 -700 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Without VDDL this clears latch_set: q = 0, qb = VDDH.} 1010 -710 0 0 0.25 0.25 {}
T {output inverters, 0.5 pF lines} 2000 -1300 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2140 -1120 0 0 {name=Mq_p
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
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 2160 -1090 2160 -1070 {lab=q}
C {devices/lab_pin.sym} 2160 -1070 0 1 {name=l41 sig_type=std_logic lab=q}
N 2120 -1120 2100 -1120 {lab=latch_reset}
C {devices/lab_pin.sym} 2100 -1120 0 0 {name=l42 sig_type=std_logic lab=latch_reset}
N 2160 -1150 2160 -1170 {lab=vddh}
C {devices/lab_pin.sym} 2160 -1170 0 1 {name=l43 sig_type=std_logic lab=vddh}
N 2160 -1120 2180 -1120 {lab=vddh}
C {devices/lab_pin.sym} 2180 -1120 0 1 {name=l44 sig_type=std_logic lab=vddh}
T {twice the nfet} 2250 -1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2140 -980 0 0 {name=Mq_n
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
N 2160 -1010 2160 -1030 {lab=q}
C {devices/lab_pin.sym} 2160 -1030 0 1 {name=l45 sig_type=std_logic lab=q}
N 2120 -980 2100 -980 {lab=latch_reset}
C {devices/lab_pin.sym} 2100 -980 0 0 {name=l46 sig_type=std_logic lab=latch_reset}
N 2160 -950 2160 -930 {lab=vss}
C {devices/lab_pin.sym} 2160 -930 0 1 {name=l47 sig_type=std_logic lab=vss}
N 2160 -980 2180 -980 {lab=vss}
C {devices/lab_pin.sym} 2180 -980 0 1 {name=l48 sig_type=std_logic lab=vss}
T {3 ns edges} 2250 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 -1120 0 0 {name=Mqb_p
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
model=pfet_g5v0d10v5
spiceprefix=X
mult=1}
N 2760 -1090 2760 -1070 {lab=qb}
C {devices/lab_pin.sym} 2760 -1070 0 1 {name=l49 sig_type=std_logic lab=qb}
N 2720 -1120 2700 -1120 {lab=latch_set}
C {devices/lab_pin.sym} 2700 -1120 0 0 {name=l50 sig_type=std_logic lab=latch_set}
N 2760 -1150 2760 -1170 {lab=vddh}
C {devices/lab_pin.sym} 2760 -1170 0 1 {name=l51 sig_type=std_logic lab=vddh}
N 2760 -1120 2780 -1120 {lab=vddh}
C {devices/lab_pin.sym} 2780 -1120 0 1 {name=l52 sig_type=std_logic lab=vddh}
T {twice the nfet} 2850 -1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 -980 0 0 {name=Mqb_n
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
N 2760 -1010 2760 -1030 {lab=qb}
C {devices/lab_pin.sym} 2760 -1030 0 1 {name=l53 sig_type=std_logic lab=qb}
N 2720 -980 2700 -980 {lab=latch_set}
C {devices/lab_pin.sym} 2700 -980 0 0 {name=l54 sig_type=std_logic lab=latch_set}
N 2760 -950 2760 -930 {lab=vss}
C {devices/lab_pin.sym} 2760 -930 0 1 {name=l55 sig_type=std_logic lab=vss}
N 2760 -980 2780 -980 {lab=vss}
C {devices/lab_pin.sym} 2780 -980 0 1 {name=l56 sig_type=std_logic lab=vss}
T {3 ns edges} 2850 -990 0 0 0.25 0.25 {}
