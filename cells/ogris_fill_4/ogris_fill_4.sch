v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 0 -340 0 {lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {lab_pin.sym} -340 0 0 1 {name=lp0 lab=VDD}
N -400 40 -340 40 {lab=VSS}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {lab_pin.sym} -340 40 0 1 {name=lp1 lab=VSS}
