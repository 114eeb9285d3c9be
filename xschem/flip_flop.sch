v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 160 -300 0 0 {name=M2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 320 -100 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=M5
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M6
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 -100 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 1120 -100 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=M9
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -100 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 1760 -100 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 1920 -300 0 0 {name=M13
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -100 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 2240 -100 0 0 {name=M15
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M16
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -100 0 0 {name=M17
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
C {sky130_fd_pr/pfet_01v8.sym} 2720 -300 0 0 {name=M18
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l2 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l4 sig_type=std_logic lab=D}
C {lab_pin.sym} 180 -330 0 1 {name=l5 sig_type=std_logic lab=X1}
C {lab_pin.sym} 180 -270 0 1 {name=l6 sig_type=std_logic lab=S1}
C {lab_pin.sym} 180 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -300 0 0 {name=l8 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 340 -130 0 1 {name=l9 sig_type=std_logic lab=S1}
C {lab_pin.sym} 340 -70 0 1 {name=l10 sig_type=std_logic lab=X2}
C {lab_pin.sym} 340 -100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -100 0 0 {name=l12 sig_type=std_logic lab=D}
C {lab_pin.sym} 500 -130 0 1 {name=l13 sig_type=std_logic lab=X2}
C {lab_pin.sym} 500 -70 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -100 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -100 0 0 {name=l16 sig_type=std_logic lab=RB}
C {lab_pin.sym} 660 -330 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -270 0 1 {name=l18 sig_type=std_logic lab=S1}
C {lab_pin.sym} 660 -300 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -300 0 0 {name=l20 sig_type=std_logic lab=RB}
C {lab_pin.sym} 820 -330 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l22 sig_type=std_logic lab=S2}
C {lab_pin.sym} 820 -300 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l24 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 980 -130 0 1 {name=l25 sig_type=std_logic lab=S2}
C {lab_pin.sym} 980 -70 0 1 {name=l26 sig_type=std_logic lab=X3}
C {lab_pin.sym} 980 -100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -100 0 0 {name=l28 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1140 -130 0 1 {name=l29 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1140 -70 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -100 0 0 {name=l32 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1300 -330 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -270 0 1 {name=l34 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1300 -300 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -300 0 0 {name=l36 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1460 -130 0 1 {name=l37 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1460 -70 0 1 {name=l38 sig_type=std_logic lab=X4}
C {lab_pin.sym} 1460 -100 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=l40 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1620 -130 0 1 {name=l41 sig_type=std_logic lab=X4}
C {lab_pin.sym} 1620 -70 0 1 {name=l42 sig_type=std_logic lab=X5}
C {lab_pin.sym} 1620 -100 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -100 0 0 {name=l44 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1780 -130 0 1 {name=l45 sig_type=std_logic lab=X5}
C {lab_pin.sym} 1780 -70 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -100 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 -100 0 0 {name=l48 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1940 -330 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 -270 0 1 {name=l50 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1940 -300 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -300 0 0 {name=l52 sig_type=std_logic lab=RB}
C {lab_pin.sym} 2100 -130 0 1 {name=l53 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2100 -70 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 -100 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 -100 0 0 {name=l56 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2260 -130 0 1 {name=l57 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2260 -70 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -100 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -100 0 0 {name=l60 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 -330 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -270 0 1 {name=l62 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 -300 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l64 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2580 -130 0 1 {name=l65 sig_type=std_logic lab=RB}
C {lab_pin.sym} 2580 -70 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -100 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 -100 0 0 {name=l68 sig_type=std_logic lab=R}
C {lab_pin.sym} 2740 -330 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2740 -270 0 1 {name=l70 sig_type=std_logic lab=RB}
C {lab_pin.sym} 2740 -300 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 -300 0 0 {name=l72 sig_type=std_logic lab=R}
C {ipin.sym} -240 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -240 -360 0 0 {name=p2 lab=CLK}
C {ipin.sym} -240 -320 0 0 {name=p3 lab=R}
C {opin.sym} -240 -280 0 0 {name=p4 lab=Q}
C {iopin.sym} -240 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -240 -200 0 0 {name=p6 lab=VSS}
T {True single-phase clocked flip-flop, rising edge. M1 to M3 pass not D to S1 while CLK is low, M6 to M8 precharge S2 and evaluate it on the rising edge, and M9 to M11 drive QB, which M15 and M16 invert to Q. R high pulls S1 and QB high through M5 and M13 and opens M4 and M12, so Q falls at once and stays low across a clock edge. M14 (0.42/1) holds QB low while Q is high, because with CLK low QB floats and M9 leaks it towards VDD at ff_hot. M9 and M13 are 0.84 um wide, because a 0.42 um pfet does not overcome M14 at ss_cold.} -260 40 0 0 0.3 0.3 {}
