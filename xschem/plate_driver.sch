v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN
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
C {sky130_fd_pr/pfet_01v8.sym} 160 -300 0 0 {name=MP
W=1.26
L=0.15
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -70 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -330 0 1 {name=l5 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 180 -270 0 1 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 -300 0 1 {name=l7 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 140 -300 0 0 {name=l8 sig_type=std_logic lab=A}
C {ipin.sym} -240 -400 0 0 {name=p1 lab=A}
C {opin.sym} -240 -360 0 0 {name=p2 lab=Y}
C {iopin.sym} -240 -320 0 0 {name=p3 lab=VREF}
C {iopin.sym} -240 -280 0 0 {name=p4 lab=VSS}
T {Bottom-plate driver: an inverter whose pfet source and body are on VREF.} -260 40 0 0 0.3 0.3 {}
