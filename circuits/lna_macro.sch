v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA macro, the drawn core with its four spirals. Each spiral is a black box of its own drawn cell, la on its LA pin} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=rfin}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=rfout}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=d0}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=d1}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=d2}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=d3}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=d4}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=gl}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vdd1}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p12 lab=vss}
C {lna_core.sym} 200 -400 0 0 {name=xcore}
C {lab_pin.sym} 50 -400 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 50 -380 0 0 {name=l2 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 50 -360 0 0 {name=l3 sig_type=std_logic lab=feed}
C {lab_pin.sym} 50 -340 0 0 {name=l4 sig_type=std_logic lab=base}
C {lab_pin.sym} 50 -320 0 0 {name=l5 sig_type=std_logic lab=emit}
C {lab_pin.sym} 50 -300 0 0 {name=l6 sig_type=std_logic lab=coll}
C {lab_pin.sym} 50 -280 0 0 {name=l7 sig_type=std_logic lab=coll3}
C {lab_pin.sym} 50 -260 0 0 {name=l8 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 50 -240 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 50 -220 0 0 {name=l10 sig_type=std_logic lab=d0}
C {lab_pin.sym} 50 -200 0 0 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} 50 -180 0 0 {name=l12 sig_type=std_logic lab=d2}
C {lab_pin.sym} 50 -160 0 0 {name=l13 sig_type=std_logic lab=d3}
C {lab_pin.sym} 50 -140 0 0 {name=l14 sig_type=std_logic lab=d4}
C {lab_pin.sym} 50 -120 0 0 {name=l15 sig_type=std_logic lab=gl}
C {lab_pin.sym} 50 -100 0 0 {name=l16 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 50 -80 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 50 -60 0 0 {name=l18 sig_type=std_logic lab=vss}
C {spiral.sym} 600 -300 0 0 {name=xlin cell=spiral_lin w=2u s=2.1u d=44.0u nr_r=2}
C {lab_pin.sym} 620 -260 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -340 0 0 {name=l19 sig_type=std_logic lab=base}
C {lab_pin.sym} 600 -260 0 0 {name=l20 sig_type=std_logic lab=feed}
C {spiral.sym} 750 -300 0 0 {name=xls1 cell=spiral_ls1 w=2u s=2.1u d=17.5u nr_r=1}
C {lab_pin.sym} 770 -260 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 -340 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 -260 0 0 {name=l22 sig_type=std_logic lab=emit}
C {spiral.sym} 900 -300 0 0 {name=xld1 cell=spiral_ld1 w=2u s=2.1u d=41.4u nr_r=1}
C {lab_pin.sym} 920 -260 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -340 0 0 {name=l23 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 900 -260 0 0 {name=l24 sig_type=std_logic lab=coll}
C {spiral.sym} 1050 -300 0 0 {name=xld2 cell=spiral_ld2 w=2u s=2.1u d=40.55u nr_r=2}
C {lab_pin.sym} 1070 -260 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 -340 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1050 -260 0 0 {name=l26 sig_type=std_logic lab=coll3}
