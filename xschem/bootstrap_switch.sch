v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1
W=2.5
L=0.15
nf=1
mult=2
ad=0.725 as=0.725 pd=5.58 ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -370 0 1 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -400 0 1 {name=l3 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} -20 -400 0 0 {name=l4 sig_type=std_logic lab=GATE}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M2
W=12
L=2
nf=1
mult=5
ad=3.48 as=3.48 pd=24.58 ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 1 {name=l5 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 220 -370 0 1 {name=l6 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 220 -400 0 1 {name=l7 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 180 -400 0 0 {name=l8 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M3
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -430 0 1 {name=l9 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 420 -370 0 1 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 -400 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -400 0 0 {name=l12 sig_type=std_logic lab=CLKS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M4
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -370 0 1 {name=l13 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 620 -430 0 1 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 -400 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l16 sig_type=std_logic lab=CLKSB}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M5
W=1
L=0.15
nf=1
mult=8
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -430 0 1 {name=l17 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 820 -370 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -400 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -400 0 0 {name=l20 sig_type=std_logic lab=DELAY}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M6
W=2
L=0.15
nf=1
mult=2
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 1 {name=l21 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 -230 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l23 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -20 -200 0 0 {name=l24 sig_type=std_logic lab=GATE}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M7
W=2
L=0.15
nf=1
mult=4
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -170 0 1 {name=l25 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 220 -230 0 1 {name=l26 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 220 -200 0 1 {name=l27 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 180 -200 0 0 {name=l28 sig_type=std_logic lab=ON}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M8
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l29 sig_type=std_logic lab=ON}
C {lab_pin.sym} 420 -170 0 1 {name=l30 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 420 -200 0 1 {name=l31 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 380 -200 0 0 {name=l32 sig_type=std_logic lab=GATE}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M9
W=1
L=0.15
nf=1
mult=3
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l33 sig_type=std_logic lab=ON}
C {lab_pin.sym} 620 -170 0 1 {name=l34 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 620 -200 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -200 0 0 {name=l36 sig_type=std_logic lab=CLKS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M10
W=1
L=0.15
nf=1
mult=3
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -170 0 1 {name=l37 sig_type=std_logic lab=ON}
C {lab_pin.sym} 820 -230 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -200 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l40 sig_type=std_logic lab=CLKS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M11
W=2
L=0.15
nf=1
mult=2
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l41 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l42 sig_type=std_logic lab=UPPER}
C {lab_pin.sym} 20 0 0 1 {name=l43 sig_type=std_logic lab=UPPER}
C {lab_pin.sym} -20 0 0 0 {name=l44 sig_type=std_logic lab=GATE}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M12
W=2
L=0.15
nf=1
mult=2
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l45 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 220 30 0 1 {name=l46 sig_type=std_logic lab=UPPER}
C {lab_pin.sym} 220 0 0 1 {name=l47 sig_type=std_logic lab=UPPER}
C {lab_pin.sym} 180 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M13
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
C {lab_pin.sym} 420 -30 0 1 {name=l49 sig_type=std_logic lab=UPPER}
C {lab_pin.sym} 420 30 0 1 {name=l50 sig_type=std_logic lab=LOWER}
C {lab_pin.sym} 420 0 0 1 {name=l51 sig_type=std_logic lab=LOWER}
C {lab_pin.sym} 380 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M14
W=1
L=0.15
nf=1
mult=2
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l53 sig_type=std_logic lab=LOWER}
C {lab_pin.sym} 620 30 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l56 sig_type=std_logic lab=CLKSB}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M15
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 1 {name=l57 sig_type=std_logic lab=LOWER}
C {lab_pin.sym} 820 -30 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l59 sig_type=std_logic lab=LOWER}
C {lab_pin.sym} 780 0 0 0 {name=l60 sig_type=std_logic lab=UPPER}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M16
W=0.42
L=0.15
nf=1
mult=2
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l62 sig_type=std_logic lab=INVX}
C {lab_pin.sym} 20 200 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l64 sig_type=std_logic lab=CLKSB}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M17
W=0.42
L=0.15
nf=1
mult=2
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l65 sig_type=std_logic lab=INVX}
C {lab_pin.sym} 220 230 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l68 sig_type=std_logic lab=CLKSB}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M18
W=1
L=0.15
nf=1
mult=2
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 230 0 1 {name=l70 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 420 200 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l72 sig_type=std_logic lab=INVX}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M19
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
C {lab_pin.sym} 620 170 0 1 {name=l73 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 620 230 0 1 {name=l74 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 620 200 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l76 sig_type=std_logic lab=INVX}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M20
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l77 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 820 230 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M21
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -430 0 1 {name=l81 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 1020 -370 0 1 {name=l82 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1020 -400 0 1 {name=l83 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 980 -400 0 0 {name=l84 sig_type=std_logic lab=GATE}
C {ipin.sym} -240 -420 0 0 {name=p1 lab=CLKS}
C {ipin.sym} -240 -380 0 0 {name=p2 lab=CLKSB}
C {ipin.sym} -240 -340 0 0 {name=p3 lab=IN}
C {opin.sym} -240 -300 0 0 {name=p4 lab=OUT}
C {iopin.sym} -240 -260 0 0 {name=p5 lab=VDD}
C {iopin.sym} -240 -220 0 0 {name=p6 lab=VSS}
T {Bootstrapped NMOS sampling switch. Each device is drawn as mult single-finger devices of width W in parallel. M2 is the boost capacitor, a MOS capacitor with its gate on TOP. M1, M2, M8 and M21 stand in an isolated p-well on BOTTOM, M11 and M12 in one on UPPER, and M13 and M15 in one on LOWER. M16 to M20 delay CLKSB for M5. M21, driven by GATE, carries IN to BOTTOM once the gate has risen.} -260 240 0 0 0.3 0.3 {}
