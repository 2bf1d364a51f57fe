v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -80 40 80 {}
T {@symname} -35 -100 0 0 0.2 0.2 {}
T {@name} -35 85 0 0 0.2 0.2 {}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=D dir=in}
T {D} -35 -66 0 0 0.2 0.2 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=GATE dir=in}
T {GATE} -35 -26 0 0 0.2 0.2 {}
L 4 40 -60 60 -60 {}
B 5 57.5 -62.5 62.5 -57.5 {name=Q dir=out}
T {Q} 35 -66 0 1 0.2 0.2 {}
L 4 40 -20 60 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=VDD dir=inout}
T {VDD} 35 -26 0 1 0.2 0.2 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
T {VSS} 35 14 0 1 0.2 0.2 {}
L 4 40 60 60 60 {}
B 5 57.5 57.5 62.5 62.5 {name=VDD1 dir=inout}
T {VDD1} 35 54 0 1 0.2 0.2 {}
