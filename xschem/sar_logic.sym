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
L 4 -100 -20 100 -20 {}
L 4 -100 720 100 720 {}
L 4 -100 -20 -100 720 {}
L 4 100 -20 100 720 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=CLKS dir=in}
T {CLKS} -95 13 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VALID dir=in}
T {VALID} -95 33 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=OUTP dir=in}
T {OUTP} -95 53 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=OUTN dir=in}
T {OUTN} -95 73 0 0 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=CLKC dir=out}
T {CLKC} 95 13 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=B64HP dir=out}
T {B64HP} 95 33 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=B64LP dir=out}
T {B64LP} 95 53 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=B32HP dir=out}
T {B32HP} 95 73 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=B32LP dir=out}
T {B32LP} 95 93 0 1 0.2 0.2 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=B16HP dir=out}
T {B16HP} 95 113 0 1 0.2 0.2 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=B16LP dir=out}
T {B16LP} 95 133 0 1 0.2 0.2 {}
L 4 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=B8P dir=out}
T {B8P} 95 153 0 1 0.2 0.2 {}
L 4 100 180 120 180 {}
B 5 117.5 177.5 122.5 182.5 {name=B4HP dir=out}
T {B4HP} 95 173 0 1 0.2 0.2 {}
L 4 100 200 120 200 {}
B 5 117.5 197.5 122.5 202.5 {name=B4LP dir=out}
T {B4LP} 95 193 0 1 0.2 0.2 {}
L 4 100 220 120 220 {}
B 5 117.5 217.5 122.5 222.5 {name=B2HP dir=out}
T {B2HP} 95 213 0 1 0.2 0.2 {}
L 4 100 240 120 240 {}
B 5 117.5 237.5 122.5 242.5 {name=B2LP dir=out}
T {B2LP} 95 233 0 1 0.2 0.2 {}
L 4 100 260 120 260 {}
B 5 117.5 257.5 122.5 262.5 {name=B1P dir=out}
T {B1P} 95 253 0 1 0.2 0.2 {}
L 4 100 280 120 280 {}
B 5 117.5 277.5 122.5 282.5 {name=B64HN dir=out}
T {B64HN} 95 273 0 1 0.2 0.2 {}
L 4 100 300 120 300 {}
B 5 117.5 297.5 122.5 302.5 {name=B64LN dir=out}
T {B64LN} 95 293 0 1 0.2 0.2 {}
L 4 100 320 120 320 {}
B 5 117.5 317.5 122.5 322.5 {name=B32HN dir=out}
T {B32HN} 95 313 0 1 0.2 0.2 {}
L 4 100 340 120 340 {}
B 5 117.5 337.5 122.5 342.5 {name=B32LN dir=out}
T {B32LN} 95 333 0 1 0.2 0.2 {}
L 4 100 360 120 360 {}
B 5 117.5 357.5 122.5 362.5 {name=B16HN dir=out}
T {B16HN} 95 353 0 1 0.2 0.2 {}
L 4 100 380 120 380 {}
B 5 117.5 377.5 122.5 382.5 {name=B16LN dir=out}
T {B16LN} 95 373 0 1 0.2 0.2 {}
L 4 100 400 120 400 {}
B 5 117.5 397.5 122.5 402.5 {name=B8N dir=out}
T {B8N} 95 393 0 1 0.2 0.2 {}
L 4 100 420 120 420 {}
B 5 117.5 417.5 122.5 422.5 {name=B4HN dir=out}
T {B4HN} 95 413 0 1 0.2 0.2 {}
L 4 100 440 120 440 {}
B 5 117.5 437.5 122.5 442.5 {name=B4LN dir=out}
T {B4LN} 95 433 0 1 0.2 0.2 {}
L 4 100 460 120 460 {}
B 5 117.5 457.5 122.5 462.5 {name=B2HN dir=out}
T {B2HN} 95 453 0 1 0.2 0.2 {}
L 4 100 480 120 480 {}
B 5 117.5 477.5 122.5 482.5 {name=B2LN dir=out}
T {B2LN} 95 473 0 1 0.2 0.2 {}
L 4 100 500 120 500 {}
B 5 117.5 497.5 122.5 502.5 {name=B1N dir=out}
T {B1N} 95 493 0 1 0.2 0.2 {}
L 4 100 520 120 520 {}
B 5 117.5 517.5 122.5 522.5 {name=D7 dir=out}
T {D7} 95 513 0 1 0.2 0.2 {}
L 4 100 540 120 540 {}
B 5 117.5 537.5 122.5 542.5 {name=D6 dir=out}
T {D6} 95 533 0 1 0.2 0.2 {}
L 4 100 560 120 560 {}
B 5 117.5 557.5 122.5 562.5 {name=D5 dir=out}
T {D5} 95 553 0 1 0.2 0.2 {}
L 4 100 580 120 580 {}
B 5 117.5 577.5 122.5 582.5 {name=D4 dir=out}
T {D4} 95 573 0 1 0.2 0.2 {}
L 4 100 600 120 600 {}
B 5 117.5 597.5 122.5 602.5 {name=D3 dir=out}
T {D3} 95 593 0 1 0.2 0.2 {}
L 4 100 620 120 620 {}
B 5 117.5 617.5 122.5 622.5 {name=D2 dir=out}
T {D2} 95 613 0 1 0.2 0.2 {}
L 4 100 640 120 640 {}
B 5 117.5 637.5 122.5 642.5 {name=D1 dir=out}
T {D1} 95 633 0 1 0.2 0.2 {}
L 4 100 660 120 660 {}
B 5 117.5 657.5 122.5 662.5 {name=D0 dir=out}
T {D0} 95 653 0 1 0.2 0.2 {}
L 4 100 680 120 680 {}
B 5 117.5 677.5 122.5 682.5 {name=RDY dir=out}
T {RDY} 95 673 0 1 0.2 0.2 {}
L 4 -40 -40 -40 -20 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
T {VDD} -35 -17 0 0 0.2 0.2 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VREF dir=inout}
T {VREF} 5 -17 0 0 0.2 0.2 {}
L 4 40 740 40 720 {}
B 5 37.5 737.5 42.5 742.5 {name=VSS dir=inout}
T {VSS} 45 703 0 0 0.2 0.2 {}
T {@symname} -45 -47 0 0 0.25 0.25 {}
T {@name} 105 -40 0 0 0.2 0.2 {}
