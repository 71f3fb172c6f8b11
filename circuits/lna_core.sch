v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA core, the four drawn leaves. The inductors stay outside, with a pin at each of their ends} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=rfin}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=rfout}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=feed}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=base}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=emit}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=coll}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=coll3}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vbias}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=iref}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=d0}
C {iopin.sym} -400 0 0 0 {name=p11 lab=d1}
C {iopin.sym} -400 40 0 0 {name=p12 lab=d2}
C {iopin.sym} -400 80 0 0 {name=p13 lab=d3}
C {iopin.sym} -400 120 0 0 {name=p14 lab=d4}
C {iopin.sym} -400 280 0 0 {name=p18 lab=gl}
C {iopin.sym} -400 160 0 0 {name=p15 lab=vdd1}
C {iopin.sym} -400 200 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p17 lab=vss}
C {lna_stage1.sym} 200 -400 0 0 {name=xs1}
C {lab_pin.sym} 50 -400 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 50 -380 0 0 {name=l2 sig_type=std_logic lab=feed}
C {lab_pin.sym} 50 -360 0 0 {name=l3 sig_type=std_logic lab=base}
C {lab_pin.sym} 50 -340 0 0 {name=l4 sig_type=std_logic lab=emit}
C {lab_pin.sym} 50 -320 0 0 {name=l5 sig_type=std_logic lab=coll}
C {lab_pin.sym} 50 -300 0 0 {name=l6 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 50 -280 0 0 {name=l7 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 50 -260 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lna_stage2.sym} 700 -400 0 0 {name=xs2}
C {lab_pin.sym} 550 -400 0 0 {name=l9 sig_type=std_logic lab=coll}
C {lab_pin.sym} 550 -380 0 0 {name=l10 sig_type=std_logic lab=coll3}
C {lab_pin.sym} 550 -360 0 0 {name=l11 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 550 -340 0 0 {name=l12 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 550 -320 0 0 {name=l27 sig_type=std_logic lab=gl}
C {lab_pin.sym} 550 -300 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 550 -280 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lna_bias.sym} 200 0 0 0 {name=xbias}
C {lab_pin.sym} 50 0 0 0 {name=l15 sig_type=std_logic lab=idac}
C {lab_pin.sym} 50 20 0 0 {name=l16 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 50 40 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 50 60 0 0 {name=l18 sig_type=std_logic lab=vss}
C {trim_dac.sym} 700 0 0 0 {name=xdac}
C {lab_pin.sym} 550 0 0 0 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 550 20 0 0 {name=l20 sig_type=std_logic lab=idac}
C {lab_pin.sym} 550 40 0 0 {name=l21 sig_type=std_logic lab=d0}
C {lab_pin.sym} 550 60 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 550 80 0 0 {name=l23 sig_type=std_logic lab=d2}
C {lab_pin.sym} 550 100 0 0 {name=l24 sig_type=std_logic lab=d3}
C {lab_pin.sym} 550 120 0 0 {name=l25 sig_type=std_logic lab=d4}
C {lab_pin.sym} 550 140 0 0 {name=l26 sig_type=std_logic lab=vss}
