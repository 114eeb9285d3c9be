v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 80 0 60 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=R dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -45 -7 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
T {D} -55 -47 0 0 0.2 0.2 {}
T {CLK} -55 -7 0 0 0.2 0.2 {}
T {R} -55 33 0 0 0.2 0.2 {}
T {Q} 55 -7 0 1 0.2 0.2 {}
T {VDD} 5 -77 0 0 0.2 0.2 {}
T {VSS} 5 65 0 0 0.2 0.2 {}
