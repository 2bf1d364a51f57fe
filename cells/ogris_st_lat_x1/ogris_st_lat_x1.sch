v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 0 -340 0 {lab=D}
C {ipin.sym} -400 0 0 0 {name=p0 lab=D}
C {lab_pin.sym} -340 0 0 1 {name=lp0 lab=D}
N -400 40 -340 40 {lab=GATE}
C {ipin.sym} -400 40 0 0 {name=p1 lab=GATE}
C {lab_pin.sym} -340 40 0 1 {name=lp1 lab=GATE}
N -400 80 -340 80 {lab=Q}
C {opin.sym} -400 80 0 0 {name=p2 lab=Q}
C {lab_pin.sym} -340 80 0 1 {name=lp2 lab=Q}
N -400 120 -340 120 {lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {lab_pin.sym} -340 120 0 1 {name=lp3 lab=VDD}
N -400 160 -340 160 {lab=VSS}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {lab_pin.sym} -340 160 0 1 {name=lp4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCKN0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MCKP0 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 -230 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MCKN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l8 sig_type=std_logic lab=clk}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MCKP1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l12 sig_type=std_logic lab=clk}
C {lab_pin.sym} 180 -200 0 0 {name=l13 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 -230 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MTG1N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l16 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l18 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MTG1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l20 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 -200 0 0 {name=l21 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 -230 0 1 {name=l22 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 -200 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MI1_MP1 l=0.13u w=2.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l24 sig_type=std_logic lab=nx}
C {lab_pin.sym} 580 -200 0 0 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 -230 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MI1_MP2 l=0.13u w=2.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l28 sig_type=std_logic lab=nq}
C {lab_pin.sym} 780 -200 0 0 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 -230 0 1 {name=l30 sig_type=std_logic lab=nx}
C {lab_pin.sym} 820 -200 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MI1_MN3 l=0.13u w=1.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l32 sig_type=std_logic lab=nq}
C {lab_pin.sym} 580 0 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 30 0 1 {name=l34 sig_type=std_logic lab=ny}
C {lab_pin.sym} 620 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MI1_MN4 l=0.13u w=1.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l36 sig_type=std_logic lab=ny}
C {lab_pin.sym} 780 0 0 0 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 30 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MI1_MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l41 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1020 30 0 1 {name=l42 sig_type=std_logic lab=ny}
C {lab_pin.sym} 1020 0 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MI1_MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -200 0 0 {name=l45 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1020 -230 0 1 {name=l46 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1020 -200 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MI2N l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l48 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1180 0 0 0 {name=l49 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1220 30 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MI2P l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l52 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1180 -200 0 0 {name=l53 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1220 -230 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -200 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MTG2N l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l56 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1380 0 0 0 {name=l57 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 30 0 1 {name=l58 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 0 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MTG2P l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l60 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1380 -200 0 0 {name=l61 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 -230 0 1 {name=l62 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 -200 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MI3N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l64 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1580 0 0 0 {name=l65 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1620 30 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MI3P l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l68 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1580 -200 0 0 {name=l69 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1620 -230 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -200 0 1 {name=l71 sig_type=std_logic lab=VDD}
