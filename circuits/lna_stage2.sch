v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=coll3}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 -440 0 0 {name=p7 lab=gl}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {Second stage, cascode with divider-biased common base} -400 -520 0 0 0.4 0.4 {}
T {C_C, 1.13 pF coupling} 360 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -260 0 0 {name=CC model=cap_cmim w=27.3e-6 l=27.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -290 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 400 -230 0 0 {name=l6 sig_type=std_logic lab=base2}
T {R_FEED2 equals R_FEED1, since Q2 and Q1 have the same area} 560 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 -260 0 0 {name=RFEED2 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -290 0 0 {name=l7 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 600 -230 0 0 {name=l8 sig_type=std_logic lab=base2}
T {Q2, 4 x Nx=5, same area and current as Q1} -40 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=base2}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 180 -30 0 1 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 140 0 0 0 {name=l14 sig_type=std_logic lab=base2}
C {lab_pin.sym} 180 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 340 -30 0 1 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 300 0 0 0 {name=l18 sig_type=std_logic lab=base2}
C {lab_pin.sym} 340 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 500 -30 0 1 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 460 0 0 0 {name=l22 sig_type=std_logic lab=base2}
C {lab_pin.sym} 500 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Q3, common base, one Nx=10} 680 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 740 -30 0 1 {name=l25 sig_type=std_logic lab=coll3}
C {lab_pin.sym} 700 0 0 0 {name=l26 sig_type=std_logic lab=casc}
C {lab_pin.sym} 740 30 0 1 {name=l27 sig_type=std_logic lab=mid}
C {lab_pin.sym} 740 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Cascode base at 0.95 VDD, so Q2 keeps 0.45 V of Vce at the slow corner} -40 140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 230 0 0 {name=RDIV1 w=0.5e-6 l=1.674e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 200 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 260 0 0 {name=l30 sig_type=std_logic lab=casc}
C {sg13g2_pr/rppd.sym} 160 230 0 0 {name=RDIV2 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 200 0 0 {name=l31 sig_type=std_logic lab=casc}
C {lab_pin.sym} 160 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Cascode base bypass, 2 pF} 300 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 340 230 0 0 {name=CCASC model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 200 0 0 {name=l33 sig_type=std_logic lab=casc}
C {lab_pin.sym} 340 260 0 0 {name=l34 sig_type=std_logic lab=vss}
T {C_OUT, 86 fF series arm of the output L-section with L_D2} 520 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 560 230 0 0 {name=COUT model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 200 0 0 {name=l35 sig_type=std_logic lab=coll3}
C {lab_pin.sym} 560 260 0 0 {name=l36 sig_type=std_logic lab=out}
T {VDD decoupling, 1.36 pF} 720 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 760 230 0 0 {name=CDEC2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {R_LOAD, 229 ohm across L_D2. With the spiral's own 1.0 kohm it sets
190 ohm at coll3, which C_OUT and L_D2 match to 50 ohm. It carries only
the spiral's DC drop} 920 140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 960 230 0 0 {name=RLOAD w=2e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 200 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 260 0 0 {name=l40 sig_type=std_logic lab=coll3}
T {Gain step leg, about 25 ohm at the interstage node when GL is high.
C_STEP, 0.44 pF, keeps DC off the leg. R_STEP, 13.9 ohm, sets most of the
step, so the switch's drift with temperature moves it less} -40 360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 460 0 0 {name=CSTEP model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 430 0 0 {name=l41 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 490 0 0 {name=l42 sig_type=std_logic lab=step}
C {sg13g2_pr/rppd.sym} 160 460 0 0 {name=RSTEP w=20e-6 l=0.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 430 0 0 {name=l43 sig_type=std_logic lab=step}
C {lab_pin.sym} 160 490 0 0 {name=l44 sig_type=std_logic lab=sw}
T {Switch, 48 um in twelve fingers, about 10 ohm on at 1.5 V.
Its off drain adds about 20 fF to the leg, taken up in L_D1} 300 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 460 0 0 {name=MSTEP l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.12p as=10.32p pd=52.56u ps=61.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 360 430 0 1 {name=l45 sig_type=std_logic lab=sw}
C {lab_pin.sym} 320 460 0 0 {name=l46 sig_type=std_logic lab=gl}
C {lab_pin.sym} 360 490 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 460 0 1 {name=l48 sig_type=std_logic lab=vss}
T {R_DRAIN, 15 kohm, holds the off drain at VSS, so that the high gain
does not depend on what a power-up left on the leg} 600 360 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 640 460 0 0 {name=RDRAIN w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 430 0 0 {name=l49 sig_type=std_logic lab=sw}
C {lab_pin.sym} 640 490 0 0 {name=l50 sig_type=std_logic lab=vss}
