v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=MN2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 0 {name=MP1
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=MP2
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -70 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -130 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 -70 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 -100 0 0 {name=l8 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -270 0 1 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 340 -300 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -300 0 0 {name=l12 sig_type=std_logic lab=A}
C {lab_pin.sym} 500 -330 0 1 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 500 -270 0 1 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 -300 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -300 0 0 {name=l16 sig_type=std_logic lab=B}
C {ipin.sym} -240 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -240 -360 0 0 {name=p2 lab=B}
C {opin.sym} -240 -320 0 0 {name=p3 lab=Y}
C {iopin.sym} -240 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -240 -240 0 0 {name=p5 lab=VSS}
T {Two-input NOR. The series pfets are twice the width of inverter_x1's pfet.} -260 40 0 0 0.3 0.3 {}
