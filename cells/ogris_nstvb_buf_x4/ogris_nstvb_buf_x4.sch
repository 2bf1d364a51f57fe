v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 0 -340 0 {lab=A}
C {ipin.sym} -400 0 0 0 {name=p0 lab=A}
C {lab_pin.sym} -340 0 0 1 {name=lp0 lab=A}
N -400 40 -340 40 {lab=X}
C {opin.sym} -400 40 0 0 {name=p1 lab=X}
C {lab_pin.sym} -340 40 0 1 {name=lp1 lab=X}
N -400 80 -340 80 {lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p2 lab=VDD}
C {lab_pin.sym} -340 80 0 1 {name=lp2 lab=VDD}
N -400 120 -340 120 {lab=VSS}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} -340 120 0 1 {name=lp3 lab=VSS}
N -400 160 -340 160 {lab=VDD1}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VDD1}
C {lab_pin.sym} -340 160 0 1 {name=lp4 lab=VDD1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.13u w=3.84u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP0 l=0.13u w=4.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -230 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=10.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 30 0 1 {name=l10 sig_type=std_logic lab=nx}
C {lab_pin.sym} 220 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=10.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l12 sig_type=std_logic lab=nx}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 30 0 1 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 l=0.13u w=3.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l16 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 30 0 1 {name=l18 sig_type=std_logic lab=ny}
C {lab_pin.sym} 620 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN4 l=0.13u w=3.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l20 sig_type=std_logic lab=ny}
C {lab_pin.sym} 780 0 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN5 l=0.13u w=10.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 30 0 1 {name=l26 sig_type=std_logic lab=ny}
C {lab_pin.sym} 1020 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN6 l=0.13u w=3.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l28 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1180 0 0 0 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1220 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN7 l=0.13u w=3.6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l32 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1380 0 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l34 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1420 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN8 l=0.13u w=1.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l36 sig_type=std_logic lab=b}
C {lab_pin.sym} 1580 0 0 0 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1620 30 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP9 l=0.13u w=1.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l40 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 -200 0 0 {name=l41 sig_type=std_logic lab=bb}
C {lab_pin.sym} 220 -230 0 1 {name=l42 sig_type=std_logic lab=VDD1}
C {lab_pin.sym} 220 -200 0 1 {name=l43 sig_type=std_logic lab=VDD1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP10 l=0.13u w=1.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l44 sig_type=std_logic lab=bb}
C {lab_pin.sym} 380 -200 0 0 {name=l45 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 -230 0 1 {name=l46 sig_type=std_logic lab=VDD1}
C {lab_pin.sym} 420 -200 0 1 {name=l47 sig_type=std_logic lab=VDD1}
