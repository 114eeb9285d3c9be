v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=M11
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -390 0 1 {name=l1 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 20 -450 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -420 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -420 0 0 {name=l4 sig_type=std_logic lab=LATCHP}
C {sky130_fd_pr/pfet_01v8.sym} 160 -420 0 0 {name=M12
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -390 0 1 {name=l5 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 180 -450 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -420 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -420 0 0 {name=l8 sig_type=std_logic lab=LATCHN}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=M9
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -390 0 1 {name=l9 sig_type=std_logic lab=DP}
C {lab_pin.sym} 420 -450 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -420 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -420 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 560 -420 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -390 0 1 {name=l13 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 580 -450 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -420 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -420 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 720 -420 0 0 {name=M5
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
C {lab_pin.sym} 740 -390 0 1 {name=l17 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 740 -450 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -420 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -420 0 0 {name=l20 sig_type=std_logic lab=LATCHP}
C {sky130_fd_pr/pfet_01v8.sym} 880 -420 0 0 {name=M6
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
C {lab_pin.sym} 900 -390 0 1 {name=l21 sig_type=std_logic lab=LATCHP}
C {lab_pin.sym} 900 -450 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -420 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -420 0 0 {name=l24 sig_type=std_logic lab=LATCHN}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -420 0 0 {name=M8
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -390 0 1 {name=l25 sig_type=std_logic lab=LATCHP}
C {lab_pin.sym} 1060 -450 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -420 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -420 0 0 {name=l28 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -420 0 0 {name=M10
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -390 0 1 {name=l29 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1220 -450 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -420 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -420 0 0 {name=l32 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 80 -240 0 0 {name=M13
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
C {lab_pin.sym} 100 -270 0 1 {name=l33 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 100 -210 0 1 {name=l34 sig_type=std_logic lab=MID}
C {lab_pin.sym} 100 -240 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -240 0 0 {name=l36 sig_type=std_logic lab=LATCHP}
C {sky130_fd_pr/nfet_01v8.sym} 720 -240 0 0 {name=M3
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
C {lab_pin.sym} 740 -270 0 1 {name=l37 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 740 -210 0 1 {name=l38 sig_type=std_logic lab=DP}
C {lab_pin.sym} 740 -240 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -240 0 0 {name=l40 sig_type=std_logic lab=LATCHP}
C {sky130_fd_pr/nfet_01v8.sym} 880 -240 0 0 {name=M4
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
C {lab_pin.sym} 900 -270 0 1 {name=l41 sig_type=std_logic lab=LATCHP}
C {lab_pin.sym} 900 -210 0 1 {name=l42 sig_type=std_logic lab=DN}
C {lab_pin.sym} 900 -240 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -240 0 0 {name=l44 sig_type=std_logic lab=LATCHN}
C {sky130_fd_pr/nfet_01v8.sym} 80 -100 0 0 {name=M14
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
C {lab_pin.sym} 100 -130 0 1 {name=l45 sig_type=std_logic lab=MID}
C {lab_pin.sym} 100 -70 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -100 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -100 0 0 {name=l48 sig_type=std_logic lab=LATCHN}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 0 {name=M1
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
C {lab_pin.sym} 740 -130 0 1 {name=l49 sig_type=std_logic lab=DP}
C {lab_pin.sym} 740 -70 0 1 {name=l50 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 740 -100 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -100 0 0 {name=l52 sig_type=std_logic lab=INP}
C {sky130_fd_pr/nfet_01v8.sym} 880 -100 0 0 {name=M2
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
C {lab_pin.sym} 900 -130 0 1 {name=l53 sig_type=std_logic lab=DN}
C {lab_pin.sym} 900 -70 0 1 {name=l54 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 900 -100 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -100 0 0 {name=l56 sig_type=std_logic lab=INN}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MT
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
C {lab_pin.sym} 820 10 0 1 {name=l57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 70 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 40 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 40 0 0 {name=l60 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -100 0 0 {name=M15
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
C {lab_pin.sym} 1380 -130 0 1 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1380 -70 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -100 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 -100 0 0 {name=l64 sig_type=std_logic lab=LATCHN}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -100 0 0 {name=M16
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
C {lab_pin.sym} 1540 -130 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1540 -70 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -100 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -100 0 0 {name=l68 sig_type=std_logic lab=LATCHP}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -420 0 0 {name=M17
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
C {lab_pin.sym} 1700 -450 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -390 0 1 {name=l70 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1700 -420 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 -420 0 0 {name=l72 sig_type=std_logic lab=LATCHN}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -420 0 0 {name=M18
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
C {lab_pin.sym} 1860 -450 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 -390 0 1 {name=l74 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1860 -420 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -420 0 0 {name=l76 sig_type=std_logic lab=LATCHP}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=M19
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -130 0 1 {name=l77 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 2020 -70 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -100 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 -100 0 0 {name=l80 sig_type=std_logic lab=DONE}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -420 0 0 {name=M20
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
C {lab_pin.sym} 2180 -450 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -390 0 1 {name=l82 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 2180 -420 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 -420 0 0 {name=l84 sig_type=std_logic lab=DONE}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -100 0 0 {name=M21
W=0.84
L=0.15
nf=1
mult=2
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2340 -130 0 1 {name=l85 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2340 -70 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 -100 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -100 0 0 {name=l88 sig_type=std_logic lab=DONEB}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -420 0 0 {name=M22
W=0.84
L=0.15
nf=1
mult=4
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2500 -450 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 -390 0 1 {name=l90 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2500 -420 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2460 -420 0 0 {name=l92 sig_type=std_logic lab=DONEB}
C {ipin.sym} -240 -420 0 0 {name=p1 lab=CLK}
C {ipin.sym} -240 -380 0 0 {name=p2 lab=INP}
C {ipin.sym} -240 -340 0 0 {name=p3 lab=INN}
C {opin.sym} -240 -300 0 0 {name=p4 lab=OUTP}
C {opin.sym} -240 -260 0 0 {name=p5 lab=OUTN}
C {opin.sym} -240 -220 0 0 {name=p6 lab=VALID}
C {iopin.sym} -240 -180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -240 -140 0 0 {name=p8 lab=VSS}
T {StrongARM comparator with inverting output buffers. Each device is drawn as mult single-finger devices of width W in parallel.} -260 120 0 0 0.3 0.3 {}
