v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {inverter_x1.sym} 0 0 0 0 {name=xvalid1}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=validb}
C {lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {inverter_x2.sym} 400 0 0 0 {name=xvalid2}
C {lab_pin.sym} 320 0 0 0 {name=l5 sig_type=std_logic lab=validb}
C {lab_pin.sym} 480 0 0 1 {name=l6 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 400 -60 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 800 0 0 0 {name=xchain0}
C {lab_pin.sym} 720 0 0 0 {name=l9 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 880 0 0 1 {name=l10 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 800 -60 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 1200 0 0 0 {name=xchain1}
C {lab_pin.sym} 1120 0 0 0 {name=l13 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=valid_late}
C {lab_pin.sym} 1200 -60 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 1600 0 0 0 {name=xsample}
C {lab_pin.sym} 1520 0 0 0 {name=l17 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1680 0 0 1 {name=l18 sig_type=std_logic lab=clks_late}
C {lab_pin.sym} 1600 -60 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 60 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {nor2.sym} 2000 0 0 0 {name=xgo}
C {lab_pin.sym} 1920 -20 0 0 {name=l21 sig_type=std_logic lab=clks_late}
C {lab_pin.sym} 1920 20 0 0 {name=l22 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2080 0 0 1 {name=l23 sig_type=std_logic lab=go}
C {lab_pin.sym} 2000 -80 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 80 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 2400 0 0 0 {name=xlate}
C {lab_pin.sym} 2320 0 0 0 {name=l26 sig_type=std_logic lab=valid_late}
C {lab_pin.sym} 2480 0 0 1 {name=l27 sig_type=std_logic lab=valid_lateb}
C {lab_pin.sym} 2400 -60 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 60 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {nand2.sym} 2800 0 0 0 {name=xstrobe}
C {lab_pin.sym} 2720 -20 0 0 {name=l30 sig_type=std_logic lab=go}
C {lab_pin.sym} 2720 20 0 0 {name=l31 sig_type=std_logic lab=valid_lateb}
C {lab_pin.sym} 2880 0 0 1 {name=l32 sig_type=std_logic lab=clkcb}
C {lab_pin.sym} 2800 -80 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 80 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {inverter_x2.sym} 0 300 0 0 {name=xclkc}
C {lab_pin.sym} -80 300 0 0 {name=l35 sig_type=std_logic lab=clkcb}
C {lab_pin.sym} 80 300 0 1 {name=l36 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 0 240 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 360 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 400 300 0 0 {name=xstep1}
C {lab_pin.sym} 320 260 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 300 0 0 {name=l40 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 320 340 0 0 {name=l41 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 480 300 0 1 {name=l42 sig_type=std_logic lab=step1}
C {lab_pin.sym} 400 200 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 800 300 0 0 {name=xstep2}
C {lab_pin.sym} 720 260 0 0 {name=l45 sig_type=std_logic lab=step1}
C {lab_pin.sym} 720 300 0 0 {name=l46 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 720 340 0 0 {name=l47 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 880 300 0 1 {name=l48 sig_type=std_logic lab=step2}
C {lab_pin.sym} 800 200 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 400 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 1200 300 0 0 {name=xstep3}
C {lab_pin.sym} 1120 260 0 0 {name=l51 sig_type=std_logic lab=step2}
C {lab_pin.sym} 1120 300 0 0 {name=l52 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 1120 340 0 0 {name=l53 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1280 300 0 1 {name=l54 sig_type=std_logic lab=step3}
C {lab_pin.sym} 1200 200 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 1600 300 0 0 {name=xstep4}
C {lab_pin.sym} 1520 260 0 0 {name=l57 sig_type=std_logic lab=step3}
C {lab_pin.sym} 1520 300 0 0 {name=l58 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 1520 340 0 0 {name=l59 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1680 300 0 1 {name=l60 sig_type=std_logic lab=step4}
C {lab_pin.sym} 1600 200 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 2000 300 0 0 {name=xstep5}
C {lab_pin.sym} 1920 260 0 0 {name=l63 sig_type=std_logic lab=step4}
C {lab_pin.sym} 1920 300 0 0 {name=l64 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 1920 340 0 0 {name=l65 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 2080 300 0 1 {name=l66 sig_type=std_logic lab=step5}
C {lab_pin.sym} 2000 200 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 2400 300 0 0 {name=xstep6}
C {lab_pin.sym} 2320 260 0 0 {name=l69 sig_type=std_logic lab=step5}
C {lab_pin.sym} 2320 300 0 0 {name=l70 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 2320 340 0 0 {name=l71 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 2480 300 0 1 {name=l72 sig_type=std_logic lab=step6}
C {lab_pin.sym} 2400 200 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 400 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 2800 300 0 0 {name=xstep7}
C {lab_pin.sym} 2720 260 0 0 {name=l75 sig_type=std_logic lab=step6}
C {lab_pin.sym} 2720 300 0 0 {name=l76 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 2720 340 0 0 {name=l77 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 2880 300 0 1 {name=l78 sig_type=std_logic lab=step7}
C {lab_pin.sym} 2800 200 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 400 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 0 600 0 0 {name=xstep8}
C {lab_pin.sym} -80 560 0 0 {name=l81 sig_type=std_logic lab=step7}
C {lab_pin.sym} -80 600 0 0 {name=l82 sig_type=std_logic lab=vclk}
C {lab_pin.sym} -80 640 0 0 {name=l83 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 80 600 0 1 {name=l84 sig_type=std_logic lab=ready}
C {lab_pin.sym} 0 500 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 700 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 400 600 0 0 {name=xready1}
C {lab_pin.sym} 320 600 0 0 {name=l87 sig_type=std_logic lab=ready}
C {lab_pin.sym} 480 600 0 1 {name=l88 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 400 540 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 660 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {inverter_x2.sym} 800 600 0 0 {name=xready2}
C {lab_pin.sym} 720 600 0 0 {name=l91 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 880 600 0 1 {name=l92 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 800 540 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 660 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 1200 600 0 0 {name=xp7}
C {lab_pin.sym} 1120 560 0 0 {name=l95 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1120 600 0 0 {name=l96 sig_type=std_logic lab=step1}
C {lab_pin.sym} 1120 640 0 0 {name=l97 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1280 600 0 1 {name=l98 sig_type=std_logic lab=D7}
C {lab_pin.sym} 1200 500 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 700 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 1600 600 0 0 {name=xn7}
C {lab_pin.sym} 1520 560 0 0 {name=l101 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1520 600 0 0 {name=l102 sig_type=std_logic lab=step1}
C {lab_pin.sym} 1520 640 0 0 {name=l103 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1680 600 0 1 {name=l104 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1600 500 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 700 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 2000 600 0 0 {name=xpb7}
C {lab_pin.sym} 1920 600 0 0 {name=l107 sig_type=std_logic lab=D7}
C {lab_pin.sym} 2080 600 0 1 {name=l108 sig_type=std_logic lab=pb7}
C {lab_pin.sym} 2000 540 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 660 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 2400 600 0 0 {name=xnb7}
C {lab_pin.sym} 2320 600 0 0 {name=l111 sig_type=std_logic lab=n7}
C {lab_pin.sym} 2480 600 0 1 {name=l112 sig_type=std_logic lab=nb7}
C {lab_pin.sym} 2400 540 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 660 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 2800 600 0 0 {name=xp6}
C {lab_pin.sym} 2720 560 0 0 {name=l115 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2720 600 0 0 {name=l116 sig_type=std_logic lab=step2}
C {lab_pin.sym} 2720 640 0 0 {name=l117 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 2880 600 0 1 {name=l118 sig_type=std_logic lab=D6}
C {lab_pin.sym} 2800 500 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 700 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 0 900 0 0 {name=xn6}
C {lab_pin.sym} -80 860 0 0 {name=l121 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 900 0 0 {name=l122 sig_type=std_logic lab=step2}
C {lab_pin.sym} -80 940 0 0 {name=l123 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 80 900 0 1 {name=l124 sig_type=std_logic lab=n6}
C {lab_pin.sym} 0 800 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1000 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 400 900 0 0 {name=xpb6}
C {lab_pin.sym} 320 900 0 0 {name=l127 sig_type=std_logic lab=D6}
C {lab_pin.sym} 480 900 0 1 {name=l128 sig_type=std_logic lab=pb6}
C {lab_pin.sym} 400 840 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 960 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 800 900 0 0 {name=xnb6}
C {lab_pin.sym} 720 900 0 0 {name=l131 sig_type=std_logic lab=n6}
C {lab_pin.sym} 880 900 0 1 {name=l132 sig_type=std_logic lab=nb6}
C {lab_pin.sym} 800 840 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 960 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 1200 900 0 0 {name=xp5}
C {lab_pin.sym} 1120 860 0 0 {name=l135 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1120 900 0 0 {name=l136 sig_type=std_logic lab=step3}
C {lab_pin.sym} 1120 940 0 0 {name=l137 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1280 900 0 1 {name=l138 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1200 800 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1000 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 1600 900 0 0 {name=xn5}
C {lab_pin.sym} 1520 860 0 0 {name=l141 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1520 900 0 0 {name=l142 sig_type=std_logic lab=step3}
C {lab_pin.sym} 1520 940 0 0 {name=l143 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1680 900 0 1 {name=l144 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1600 800 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1000 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 2000 900 0 0 {name=xpb5}
C {lab_pin.sym} 1920 900 0 0 {name=l147 sig_type=std_logic lab=D5}
C {lab_pin.sym} 2080 900 0 1 {name=l148 sig_type=std_logic lab=pb5}
C {lab_pin.sym} 2000 840 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 960 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 2400 900 0 0 {name=xnb5}
C {lab_pin.sym} 2320 900 0 0 {name=l151 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2480 900 0 1 {name=l152 sig_type=std_logic lab=nb5}
C {lab_pin.sym} 2400 840 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 960 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 2800 900 0 0 {name=xp4}
C {lab_pin.sym} 2720 860 0 0 {name=l155 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2720 900 0 0 {name=l156 sig_type=std_logic lab=step4}
C {lab_pin.sym} 2720 940 0 0 {name=l157 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 2880 900 0 1 {name=l158 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2800 800 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 1000 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 0 1200 0 0 {name=xn4}
C {lab_pin.sym} -80 1160 0 0 {name=l161 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 1200 0 0 {name=l162 sig_type=std_logic lab=step4}
C {lab_pin.sym} -80 1240 0 0 {name=l163 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 80 1200 0 1 {name=l164 sig_type=std_logic lab=n4}
C {lab_pin.sym} 0 1100 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1300 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 400 1200 0 0 {name=xpb4}
C {lab_pin.sym} 320 1200 0 0 {name=l167 sig_type=std_logic lab=D4}
C {lab_pin.sym} 480 1200 0 1 {name=l168 sig_type=std_logic lab=pb4}
C {lab_pin.sym} 400 1140 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1260 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 800 1200 0 0 {name=xnb4}
C {lab_pin.sym} 720 1200 0 0 {name=l171 sig_type=std_logic lab=n4}
C {lab_pin.sym} 880 1200 0 1 {name=l172 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 800 1140 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1260 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 1200 1200 0 0 {name=xp3}
C {lab_pin.sym} 1120 1160 0 0 {name=l175 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1120 1200 0 0 {name=l176 sig_type=std_logic lab=step5}
C {lab_pin.sym} 1120 1240 0 0 {name=l177 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1280 1200 0 1 {name=l178 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1200 1100 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1300 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 1600 1200 0 0 {name=xn3}
C {lab_pin.sym} 1520 1160 0 0 {name=l181 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1520 1200 0 0 {name=l182 sig_type=std_logic lab=step5}
C {lab_pin.sym} 1520 1240 0 0 {name=l183 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1680 1200 0 1 {name=l184 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1600 1100 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1300 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 2000 1200 0 0 {name=xpb3}
C {lab_pin.sym} 1920 1200 0 0 {name=l187 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2080 1200 0 1 {name=l188 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 2000 1140 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 1260 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 2400 1200 0 0 {name=xnb3}
C {lab_pin.sym} 2320 1200 0 0 {name=l191 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2480 1200 0 1 {name=l192 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 2400 1140 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 1260 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 2800 1200 0 0 {name=xp2}
C {lab_pin.sym} 2720 1160 0 0 {name=l195 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2720 1200 0 0 {name=l196 sig_type=std_logic lab=step6}
C {lab_pin.sym} 2720 1240 0 0 {name=l197 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 2880 1200 0 1 {name=l198 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2800 1100 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 1300 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 0 1500 0 0 {name=xn2}
C {lab_pin.sym} -80 1460 0 0 {name=l201 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 1500 0 0 {name=l202 sig_type=std_logic lab=step6}
C {lab_pin.sym} -80 1540 0 0 {name=l203 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 80 1500 0 1 {name=l204 sig_type=std_logic lab=n2}
C {lab_pin.sym} 0 1400 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1600 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 400 1500 0 0 {name=xpb2}
C {lab_pin.sym} 320 1500 0 0 {name=l207 sig_type=std_logic lab=D2}
C {lab_pin.sym} 480 1500 0 1 {name=l208 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 400 1440 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1560 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 800 1500 0 0 {name=xnb2}
C {lab_pin.sym} 720 1500 0 0 {name=l211 sig_type=std_logic lab=n2}
C {lab_pin.sym} 880 1500 0 1 {name=l212 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 800 1440 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1560 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 1200 1500 0 0 {name=xp1}
C {lab_pin.sym} 1120 1460 0 0 {name=l215 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1120 1500 0 0 {name=l216 sig_type=std_logic lab=step7}
C {lab_pin.sym} 1120 1540 0 0 {name=l217 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1280 1500 0 1 {name=l218 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1200 1400 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1600 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 1600 1500 0 0 {name=xn1}
C {lab_pin.sym} 1520 1460 0 0 {name=l221 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1520 1500 0 0 {name=l222 sig_type=std_logic lab=step7}
C {lab_pin.sym} 1520 1540 0 0 {name=l223 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1680 1500 0 1 {name=l224 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1600 1400 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1600 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 2000 1500 0 0 {name=xpb1}
C {lab_pin.sym} 1920 1500 0 0 {name=l227 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2080 1500 0 1 {name=l228 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2000 1440 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 1560 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {inverter_x1.sym} 2400 1500 0 0 {name=xnb1}
C {lab_pin.sym} 2320 1500 0 0 {name=l231 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2480 1500 0 1 {name=l232 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 2400 1440 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 1560 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {flip_flop.sym} 2800 1500 0 0 {name=xp0}
C {lab_pin.sym} 2720 1460 0 0 {name=l235 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2720 1500 0 0 {name=l236 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2720 1540 0 0 {name=l237 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 2880 1500 0 1 {name=l238 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2800 1400 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 1600 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 0 1800 0 0 {name=xh64p}
C {lab_pin.sym} -80 1800 0 0 {name=l241 sig_type=std_logic lab=D7}
C {lab_pin.sym} 80 1800 0 1 {name=l242 sig_type=std_logic lab=B64HP}
C {lab_pin.sym} 0 1740 0 0 {name=l243 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 1860 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 400 1800 0 0 {name=xl64p}
C {lab_pin.sym} 320 1800 0 0 {name=l245 sig_type=std_logic lab=nb7}
C {lab_pin.sym} 480 1800 0 1 {name=l246 sig_type=std_logic lab=B64LP}
C {lab_pin.sym} 400 1740 0 0 {name=l247 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 400 1860 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 800 1800 0 0 {name=xh64n}
C {lab_pin.sym} 720 1800 0 0 {name=l249 sig_type=std_logic lab=n7}
C {lab_pin.sym} 880 1800 0 1 {name=l250 sig_type=std_logic lab=B64HN}
C {lab_pin.sym} 800 1740 0 0 {name=l251 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 1860 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 1200 1800 0 0 {name=xl64n}
C {lab_pin.sym} 1120 1800 0 0 {name=l253 sig_type=std_logic lab=pb7}
C {lab_pin.sym} 1280 1800 0 1 {name=l254 sig_type=std_logic lab=B64LN}
C {lab_pin.sym} 1200 1740 0 0 {name=l255 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1200 1860 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 1600 1800 0 0 {name=xh32p}
C {lab_pin.sym} 1520 1800 0 0 {name=l257 sig_type=std_logic lab=D6}
C {lab_pin.sym} 1680 1800 0 1 {name=l258 sig_type=std_logic lab=B32HP}
C {lab_pin.sym} 1600 1740 0 0 {name=l259 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1600 1860 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 2000 1800 0 0 {name=xl32p}
C {lab_pin.sym} 1920 1800 0 0 {name=l261 sig_type=std_logic lab=nb6}
C {lab_pin.sym} 2080 1800 0 1 {name=l262 sig_type=std_logic lab=B32LP}
C {lab_pin.sym} 2000 1740 0 0 {name=l263 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2000 1860 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 2400 1800 0 0 {name=xh32n}
C {lab_pin.sym} 2320 1800 0 0 {name=l265 sig_type=std_logic lab=n6}
C {lab_pin.sym} 2480 1800 0 1 {name=l266 sig_type=std_logic lab=B32HN}
C {lab_pin.sym} 2400 1740 0 0 {name=l267 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2400 1860 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 2800 1800 0 0 {name=xl32n}
C {lab_pin.sym} 2720 1800 0 0 {name=l269 sig_type=std_logic lab=pb6}
C {lab_pin.sym} 2880 1800 0 1 {name=l270 sig_type=std_logic lab=B32LN}
C {lab_pin.sym} 2800 1740 0 0 {name=l271 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2800 1860 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 0 2100 0 0 {name=xh16p}
C {lab_pin.sym} -80 2100 0 0 {name=l273 sig_type=std_logic lab=D5}
C {lab_pin.sym} 80 2100 0 1 {name=l274 sig_type=std_logic lab=B16HP}
C {lab_pin.sym} 0 2040 0 0 {name=l275 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 2160 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 400 2100 0 0 {name=xl16p}
C {lab_pin.sym} 320 2100 0 0 {name=l277 sig_type=std_logic lab=nb5}
C {lab_pin.sym} 480 2100 0 1 {name=l278 sig_type=std_logic lab=B16LP}
C {lab_pin.sym} 400 2040 0 0 {name=l279 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 400 2160 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 800 2100 0 0 {name=xh16n}
C {lab_pin.sym} 720 2100 0 0 {name=l281 sig_type=std_logic lab=n5}
C {lab_pin.sym} 880 2100 0 1 {name=l282 sig_type=std_logic lab=B16HN}
C {lab_pin.sym} 800 2040 0 0 {name=l283 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 2160 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 1200 2100 0 0 {name=xl16n}
C {lab_pin.sym} 1120 2100 0 0 {name=l285 sig_type=std_logic lab=pb5}
C {lab_pin.sym} 1280 2100 0 1 {name=l286 sig_type=std_logic lab=B16LN}
C {lab_pin.sym} 1200 2040 0 0 {name=l287 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1200 2160 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 1600 2100 0 0 {name=x8p}
C {lab_pin.sym} 1520 2100 0 0 {name=l289 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 1680 2100 0 1 {name=l290 sig_type=std_logic lab=B8P}
C {lab_pin.sym} 1600 2040 0 0 {name=l291 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1600 2160 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 2000 2100 0 0 {name=x8n}
C {lab_pin.sym} 1920 2100 0 0 {name=l293 sig_type=std_logic lab=pb4}
C {lab_pin.sym} 2080 2100 0 1 {name=l294 sig_type=std_logic lab=B8N}
C {lab_pin.sym} 2000 2040 0 0 {name=l295 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2000 2160 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 2400 2100 0 0 {name=xh4p}
C {lab_pin.sym} 2320 2100 0 0 {name=l297 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2480 2100 0 1 {name=l298 sig_type=std_logic lab=B4HP}
C {lab_pin.sym} 2400 2040 0 0 {name=l299 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2400 2160 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 2800 2100 0 0 {name=xl4p}
C {lab_pin.sym} 2720 2100 0 0 {name=l301 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 2880 2100 0 1 {name=l302 sig_type=std_logic lab=B4LP}
C {lab_pin.sym} 2800 2040 0 0 {name=l303 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2800 2160 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 0 2400 0 0 {name=xh4n}
C {lab_pin.sym} -80 2400 0 0 {name=l305 sig_type=std_logic lab=n3}
C {lab_pin.sym} 80 2400 0 1 {name=l306 sig_type=std_logic lab=B4HN}
C {lab_pin.sym} 0 2340 0 0 {name=l307 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 2460 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 400 2400 0 0 {name=xl4n}
C {lab_pin.sym} 320 2400 0 0 {name=l309 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 480 2400 0 1 {name=l310 sig_type=std_logic lab=B4LN}
C {lab_pin.sym} 400 2340 0 0 {name=l311 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 400 2460 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 800 2400 0 0 {name=xh2p}
C {lab_pin.sym} 720 2400 0 0 {name=l313 sig_type=std_logic lab=D2}
C {lab_pin.sym} 880 2400 0 1 {name=l314 sig_type=std_logic lab=B2HP}
C {lab_pin.sym} 800 2340 0 0 {name=l315 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 2460 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 1200 2400 0 0 {name=xl2p}
C {lab_pin.sym} 1120 2400 0 0 {name=l317 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1280 2400 0 1 {name=l318 sig_type=std_logic lab=B2LP}
C {lab_pin.sym} 1200 2340 0 0 {name=l319 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1200 2460 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 1600 2400 0 0 {name=xh2n}
C {lab_pin.sym} 1520 2400 0 0 {name=l321 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1680 2400 0 1 {name=l322 sig_type=std_logic lab=B2HN}
C {lab_pin.sym} 1600 2340 0 0 {name=l323 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1600 2460 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 2000 2400 0 0 {name=xl2n}
C {lab_pin.sym} 1920 2400 0 0 {name=l325 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2080 2400 0 1 {name=l326 sig_type=std_logic lab=B2LN}
C {lab_pin.sym} 2000 2340 0 0 {name=l327 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2000 2460 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 2400 2400 0 0 {name=x1p}
C {lab_pin.sym} 2320 2400 0 0 {name=l329 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 2480 2400 0 1 {name=l330 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 2400 2340 0 0 {name=l331 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2400 2460 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {plate_driver.sym} 2800 2400 0 0 {name=x1n}
C {lab_pin.sym} 2720 2400 0 0 {name=l333 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2880 2400 0 1 {name=l334 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 2800 2340 0 0 {name=l335 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2800 2460 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -2000 0 0 {name=p1 lab=CLKS}
C {ipin.sym} -400 -1960 0 0 {name=p2 lab=VALID}
C {ipin.sym} -400 -1920 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -400 -1880 0 0 {name=p4 lab=OUTN}
C {opin.sym} -400 -1840 0 0 {name=p5 lab=CLKC}
C {opin.sym} -400 -1800 0 0 {name=p6 lab=B64HP}
C {opin.sym} -400 -1760 0 0 {name=p7 lab=B64LP}
C {opin.sym} -400 -1720 0 0 {name=p8 lab=B32HP}
C {opin.sym} -400 -1680 0 0 {name=p9 lab=B32LP}
C {opin.sym} -400 -1640 0 0 {name=p10 lab=B16HP}
C {opin.sym} -400 -1600 0 0 {name=p11 lab=B16LP}
C {opin.sym} -400 -1560 0 0 {name=p12 lab=B8P}
C {opin.sym} -400 -1520 0 0 {name=p13 lab=B4HP}
C {opin.sym} -400 -1480 0 0 {name=p14 lab=B4LP}
C {opin.sym} -400 -1440 0 0 {name=p15 lab=B2HP}
C {opin.sym} -400 -1400 0 0 {name=p16 lab=B2LP}
C {opin.sym} -400 -1360 0 0 {name=p17 lab=B1P}
C {opin.sym} -400 -1320 0 0 {name=p18 lab=B64HN}
C {opin.sym} -400 -1280 0 0 {name=p19 lab=B64LN}
C {opin.sym} -400 -1240 0 0 {name=p20 lab=B32HN}
C {opin.sym} -400 -1200 0 0 {name=p21 lab=B32LN}
C {opin.sym} -400 -1160 0 0 {name=p22 lab=B16HN}
C {opin.sym} -400 -1120 0 0 {name=p23 lab=B16LN}
C {opin.sym} -400 -1080 0 0 {name=p24 lab=B8N}
C {opin.sym} -400 -1040 0 0 {name=p25 lab=B4HN}
C {opin.sym} -400 -1000 0 0 {name=p26 lab=B4LN}
C {opin.sym} -400 -960 0 0 {name=p27 lab=B2HN}
C {opin.sym} -400 -920 0 0 {name=p28 lab=B2LN}
C {opin.sym} -400 -880 0 0 {name=p29 lab=B1N}
C {opin.sym} -400 -840 0 0 {name=p30 lab=D7}
C {opin.sym} -400 -800 0 0 {name=p31 lab=D6}
C {opin.sym} -400 -760 0 0 {name=p32 lab=D5}
C {opin.sym} -400 -720 0 0 {name=p33 lab=D4}
C {opin.sym} -400 -680 0 0 {name=p34 lab=D3}
C {opin.sym} -400 -640 0 0 {name=p35 lab=D2}
C {opin.sym} -400 -600 0 0 {name=p36 lab=D1}
C {opin.sym} -400 -560 0 0 {name=p37 lab=D0}
C {opin.sym} -400 -520 0 0 {name=p38 lab=RDY}
C {iopin.sym} -400 -480 0 0 {name=p39 lab=VDD}
C {iopin.sym} -400 -440 0 0 {name=p40 lab=VREF}
C {iopin.sym} -400 -400 0 0 {name=p41 lab=VSS}
T {SAR logic. CLKS high clears every register. Each rising VALID advances the thermometer sequencer, whose new stage clocks OUTP and OUTN into the bit's registers and moves its plates. CLKC falls and rises again 2 delay_cell stage(s) after each edge of VALID.} -400 -2200 0 0 0.3 0.3 {}
