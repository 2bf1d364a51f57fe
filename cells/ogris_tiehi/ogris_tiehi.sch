v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 0 -340 0 {lab=HI}
C {opin.sym} -400 0 0 0 {name=p0 lab=HI}
C {lab_pin.sym} -340 0 0 1 {name=lp0 lab=HI}
N -400 40 -340 40 {lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -340 40 0 1 {name=lp1 lab=VDD}
N -400 80 -340 80 {lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -340 80 0 1 {name=lp2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=lo}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=HI}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP0 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=HI}
C {lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=lo}
C {lab_pin.sym} 20 -230 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
