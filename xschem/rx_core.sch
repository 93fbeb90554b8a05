v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rx_core: the drawn RX core (layout/rx_core.tcl): series stack, shunt, blocking capacitor, gate shifter} -800 -350 0 0 0.4 0.4 {}
T {tubs and bodies are ports: Magic extracts no tub junction, so the level above places them at the drawn areas} -800 -300 0 0 0.3 0.3 {}
T {a: ANT side (ant_i), b: RX side (rx_i), rx: the RX pad} -800 -270 0 0 0.3 0.3 {}
T {q drives the series gates, the held-back qb the shunt: the shunt holds b until the stack is on} -100 440 0 0 0.25 0.25 {}
T {the RX port's 36 pF with its 4.3 kohm R_SD to mid} 400 380 0 0 0.25 0.25 {}
T {one 0.77 mm device: sinks what leaks through the off stack, and loads rx_i little when off} 400 -60 0 0 0.25 0.25 {}
T {two 2.5 mm devices, Ccomp across the ANT-side one: RX loss in both tops and the off-state share} -100 -60 0 0 0.25 0.25 {}
C {devices/iopin.sym} -940 -200 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -940 -170 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -940 -140 0 0 {name=p3 lab=rx}
C {devices/iopin.sym} -940 -110 0 0 {name=p4 lab=g_series}
C {devices/iopin.sym} -940 -80 0 0 {name=p5 lab=g_shunt}
C {devices/iopin.sym} -940 -50 0 0 {name=p6 lab=mid}
C {devices/iopin.sym} -940 -20 0 0 {name=p7 lab=vddh}
C {devices/iopin.sym} -940 10 0 0 {name=p8 lab=vddl}
C {devices/iopin.sym} -940 40 0 0 {name=p9 lab=vss}
C {devices/iopin.sym} -940 70 0 0 {name=p10 lab=rx_on}
C {devices/iopin.sym} -940 100 0 0 {name=p11 lab=tub1}
C {devices/iopin.sym} -940 130 0 0 {name=p12 lab=tub2}
C {devices/iopin.sym} -940 190 0 0 {name=p14 lab=tub_shunt}
C {devices/iopin.sym} -940 220 0 0 {name=p15 lab=body1}
C {devices/iopin.sym} -940 250 0 0 {name=p16 lab=body2}
C {devices/iopin.sym} -940 310 0 0 {name=p18 lab=body_shunt}
C {rx_series_arm.sym} 0 0 0 0 {name=xseries}
C {devices/lab_pin.sym} -80 10 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 80 10 0 1 {name=l2 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -80 30 0 0 {name=l3 sig_type=std_logic lab=g_series}
C {devices/lab_pin.sym} -80 50 0 0 {name=l4 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -80 70 0 0 {name=l5 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 90 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 30 0 1 {name=l7 sig_type=std_logic lab=tub1}
C {devices/lab_pin.sym} 80 50 0 1 {name=l8 sig_type=std_logic lab=tub2}
C {devices/lab_pin.sym} 80 90 0 1 {name=l10 sig_type=std_logic lab=body1}
C {devices/lab_pin.sym} 80 110 0 1 {name=l11 sig_type=std_logic lab=body2}
C {rx_shunt_arm.sym} 500 0 0 0 {name=xshunt}
C {devices/lab_pin.sym} 420 10 0 0 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 580 10 0 1 {name=l14 sig_type=std_logic lab=ret}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 sig_type=std_logic lab=g_shunt}
C {devices/lab_pin.sym} 420 50 0 0 {name=l16 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 70 0 0 {name=l17 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 420 90 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 30 0 1 {name=l19 sig_type=std_logic lab=tub_shunt}
C {devices/lab_pin.sym} 580 50 0 1 {name=l20 sig_type=std_logic lab=body_shunt}
C {dc_block.sym} 500 300 0 0 {name=xblock}
C {devices/lab_pin.sym} 420 310 0 0 {name=l21 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 580 310 0 1 {name=l22 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 580 330 0 1 {name=l23 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 330 0 0 {name=l24 sig_type=std_logic lab=vss}
C {level_shifter.sym} 0 300 0 0 {name=xshift}
C {devices/lab_pin.sym} -80 310 0 0 {name=l25 sig_type=std_logic lab=rx_on}
C {devices/lab_pin.sym} 80 310 0 1 {name=l26 sig_type=std_logic lab=g_series}
C {devices/lab_pin.sym} 80 330 0 1 {name=l27 sig_type=std_logic lab=g_shunt}
C {devices/lab_pin.sym} -80 350 0 0 {name=l28 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 330 0 0 {name=l29 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} -80 370 0 0 {name=l30 sig_type=std_logic lab=vss}
