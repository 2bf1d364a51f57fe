v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -60 40 60 {}
T {@symname} -35 -80 0 0 0.2 0.2 {}
T {@name} -35 65 0 0 0.2 0.2 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=D dir=in}
T {D} -35 -46 0 0 0.2 0.2 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=GATE dir=in}
T {GATE} -35 -6 0 0 0.2 0.2 {}
L 4 40 -40 60 -40 {}
B 5 57.5 -42.5 62.5 -37.5 {name=Q dir=out}
T {Q} 35 -46 0 1 0.2 0.2 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=VDD dir=inout}
T {VDD} 35 -6 0 1 0.2 0.2 {}
L 4 40 40 60 40 {}
B 5 57.5 37.5 62.5 42.5 {name=VSS dir=inout}
T {VSS} 35 34 0 1 0.2 0.2 {}
