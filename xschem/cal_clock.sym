v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 7 0 -60 0 -40 {}
T {VLOG} 5 -36 0 0 0.2 0.2 {}
L 7 60 0 80 0 {}
T {CLK} 55 -6 0 1 0.2 0.2 {}
L 7 0 40 0 60 {}
T {VSS} 5 24 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VLOG dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=CLK dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -50 -70 0 0 0.3 0.3 {}
T {@name} 50 -70 0 1 0.3 0.3 {}
