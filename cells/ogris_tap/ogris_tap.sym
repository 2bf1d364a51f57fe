v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
T {@symname} -35 -60 0 0 0.2 0.2 {}
T {@name} -35 45 0 0 0.2 0.2 {}
L 4 40 -20 60 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=VDD dir=inout}
T {VDD} 35 -26 0 1 0.2 0.2 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
T {VSS} 35 14 0 1 0.2 0.2 {}
