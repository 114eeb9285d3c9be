v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN
W=2
L=0.15
nf=1
mult=8
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l4 sig_type=std_logic lab=CLKS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP
W=4
L=0.15
nf=1
mult=8
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -370 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -400 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l8 sig_type=std_logic lab=CLKSB}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=MND
W=2
L=0.15
nf=1
mult=4
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 -230 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 260 -170 0 1 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 260 -200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l12 sig_type=std_logic lab=CLKSB}
C {sky130_fd_pr/pfet_01v8.sym} 240 -400 0 0 {name=MPD
W=4
L=0.15
nf=1
mult=4
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 -430 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 260 -370 0 1 {name=l14 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 260 -400 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -400 0 0 {name=l16 sig_type=std_logic lab=CLKS}
C {ipin.sym} -240 -440 0 0 {name=p1 lab=CLKS}
C {ipin.sym} -240 -400 0 0 {name=p2 lab=CLKSB}
C {ipin.sym} -240 -360 0 0 {name=p3 lab=IN}
C {opin.sym} -240 -320 0 0 {name=p4 lab=OUT}
C {iopin.sym} -240 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -240 -240 0 0 {name=p6 lab=VSS}
T {Transmission gate from IN to OUT, closed while CLKS is high. MND and MPD cancel the channel charge
that MN and MP release onto OUT when CLKS falls: each is half the size of its switch, has drain and
source on OUT and is gated by the opposite phase. Each device is mult single-finger devices of width W.} -260 -100 0 0 0.3 0.3 {}
