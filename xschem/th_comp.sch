v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn and kept by hand in xschem.
Swap switches: PMOS alone passes the 1.0-1.1 V input CM. A standard PMOS, its threshold raised by
the body effect, reaches 50 kohm at ss_cold and leaves a and b unsettled in hold. All four open
while en is low, so the idle comparator neither loads outp and outn nor holds the capacitors.
Strobe: Rises with the clock, at the end of hold, once outp, outn and the capacitors have settled.
The logic registers comp_q on that same edge, so it reads the decision of the edge before.
Kickback capacitors: The strobe draws the input pair's channel charge from a and b. Taken from these
capacitors instead of through the swap switch in use, it cannot turn that switch's mismatch into an
offset that the swap does not reverse.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=swap}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=clk}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=en}
C {opin.sym} -400 -120 0 0 {name=p8 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mswapinvn L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=swap}
C {lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {static select, minimum} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mswapinvp L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=swap}
C {lab_pin.sym} 420 30 2 0 {name=l6 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 420 -30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {static select, 2x for balance} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mstraightn1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 -30 2 0 {name=l10 sig_type=std_logic lab=straight}
C {lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=straightmid}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {NAND en swapb, series pair 2x} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mstraightn2 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 1220 -30 2 0 {name=l14 sig_type=std_logic lab=straightmid}
C {lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {NAND en swapb, series pair 2x} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mstraightp1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 30 2 0 {name=l18 sig_type=std_logic lab=straight}
C {lab_pin.sym} 1620 -30 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {static select, light load} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mstraightp2 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 2020 30 2 0 {name=l22 sig_type=std_logic lab=straight}
C {lab_pin.sym} 2020 -30 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {static select, light load} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mcrossn1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 270 2 0 {name=l26 sig_type=std_logic lab=cross}
C {lab_pin.sym} 20 330 2 0 {name=l27 sig_type=std_logic lab=crossmid}
C {lab_pin.sym} 20 300 2 0 {name=l28 sig_type=std_logic lab=vss}
T {NAND en swap, series pair 2x} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mcrossn2 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 sig_type=std_logic lab=swap}
C {lab_pin.sym} 420 270 2 0 {name=l30 sig_type=std_logic lab=crossmid}
C {lab_pin.sym} 420 330 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 2 0 {name=l32 sig_type=std_logic lab=vss}
T {NAND en swap, series pair 2x} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=Mcrossp1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 330 2 0 {name=l34 sig_type=std_logic lab=cross}
C {lab_pin.sym} 820 270 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 300 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {static select, light load} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mcrossp2 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l37 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1220 330 2 0 {name=l38 sig_type=std_logic lab=cross}
C {lab_pin.sym} 1220 270 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {static select, light load} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=Mpap L=0.35 W=16 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l41 sig_type=std_logic lab=straight}
C {lab_pin.sym} 1620 330 2 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1620 270 2 0 {name=l43 sig_type=std_logic lab=a}
C {lab_pin.sym} 1620 300 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {lvt: 0.5-1.1 kohm at any corner} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=Mnbp L=0.35 W=16 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l45 sig_type=std_logic lab=straight}
C {lab_pin.sym} 2020 330 2 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 270 2 0 {name=l47 sig_type=std_logic lab=b}
C {lab_pin.sym} 2020 300 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {inn to b, same as inp path} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=Mpbp L=0.35 W=16 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 sig_type=std_logic lab=cross}
C {lab_pin.sym} 20 630 2 0 {name=l50 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 570 2 0 {name=l51 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 600 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {crossed path, equal to straight} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=Mnap L=0.35 W=16 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l53 sig_type=std_logic lab=cross}
C {lab_pin.sym} 420 630 2 0 {name=l54 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 570 2 0 {name=l55 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 600 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {crossed path, equal to straight} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Mclockn1 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l57 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 570 2 0 {name=l58 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 820 630 2 0 {name=l59 sig_type=std_logic lab=clockmid}
C {lab_pin.sym} 820 600 2 0 {name=l60 sig_type=std_logic lab=vss}
T {NAND clk en, drives strobe inverter} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mclockn2 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l61 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 570 2 0 {name=l62 sig_type=std_logic lab=clockmid}
C {lab_pin.sym} 1220 630 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 2 0 {name=l64 sig_type=std_logic lab=vss}
T {NAND clk en, drives strobe inverter} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=Mclockp1 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l65 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1620 630 2 0 {name=l66 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 1620 570 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 600 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {NAND clk en, fast fall of strobeb} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=Mclockp2 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l69 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 630 2 0 {name=l70 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 2020 570 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 600 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {holds strobeb high when idle} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mstroben L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l73 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 20 870 2 0 {name=l74 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 930 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 2 0 {name=l76 sig_type=std_logic lab=vss}
T {drives tail and four resets} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mstrobep L=0.15 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l77 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 420 930 2 0 {name=l78 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 420 870 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 900 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {drives tail and four resets} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mtail L=0.15 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l81 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 820 870 2 0 {name=l82 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 930 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 900 2 0 {name=l84 sig_type=std_logic lab=vss}
T {fast pull-down, sets eval current} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=Minp L=0.5 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l85 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 870 2 0 {name=l86 sig_type=std_logic lab=da}
C {lab_pin.sym} 1220 930 2 0 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 900 2 0 {name=l88 sig_type=std_logic lab=vss}
T {area for offset and noise} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=Minn L=0.5 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l89 sig_type=std_logic lab=b}
C {lab_pin.sym} 1620 870 2 0 {name=l90 sig_type=std_logic lab=db}
C {lab_pin.sym} 1620 930 2 0 {name=l91 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 900 2 0 {name=l92 sig_type=std_logic lab=vss}
T {area for offset and noise} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=Mlatchnl L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l93 sig_type=std_logic lab=outr}
C {lab_pin.sym} 2020 870 2 0 {name=l94 sig_type=std_logic lab=outl}
C {lab_pin.sym} 2020 930 2 0 {name=l95 sig_type=std_logic lab=da}
C {lab_pin.sym} 2020 900 2 0 {name=l96 sig_type=std_logic lab=vss}
T {regeneration gm, minimum L} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mlatchnr L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l97 sig_type=std_logic lab=outl}
C {lab_pin.sym} 20 1170 2 0 {name=l98 sig_type=std_logic lab=outr}
C {lab_pin.sym} 20 1230 2 0 {name=l99 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 1200 2 0 {name=l100 sig_type=std_logic lab=vss}
T {regeneration gm, minimum L} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Mlatchpl L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l101 sig_type=std_logic lab=outr}
C {lab_pin.sym} 420 1230 2 0 {name=l102 sig_type=std_logic lab=outl}
C {lab_pin.sym} 420 1170 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1200 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {regeneration gm, minimum L} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=Mlatchpr L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l105 sig_type=std_logic lab=outl}
C {lab_pin.sym} 820 1230 2 0 {name=l106 sig_type=std_logic lab=outr}
C {lab_pin.sym} 820 1170 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1200 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {regeneration gm, minimum L} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=Mresetol L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l109 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1220 1230 2 0 {name=l110 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1220 1170 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1200 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {precharge within the hold phase} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=Mresetor L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l113 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1620 1230 2 0 {name=l114 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1620 1170 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1200 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {precharge within the hold phase} 1660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=Mresetda L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l117 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2020 1230 2 0 {name=l118 sig_type=std_logic lab=da}
C {lab_pin.sym} 2020 1170 2 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1200 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {clears memory on the input drain} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Mresetdb L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l121 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 1530 2 0 {name=l122 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 1470 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1500 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {clears memory on the input drain} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=Mbufl1n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l125 sig_type=std_logic lab=outl}
C {lab_pin.sym} 420 1470 2 0 {name=l126 sig_type=std_logic lab=outlb}
C {lab_pin.sym} 420 1530 2 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1500 2 0 {name=l128 sig_type=std_logic lab=vss}
T {same load on both latch outputs} 460 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=Mbufl1p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l129 sig_type=std_logic lab=outl}
C {lab_pin.sym} 820 1530 2 0 {name=l130 sig_type=std_logic lab=outlb}
C {lab_pin.sym} 820 1470 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1500 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {same load on both latch outputs} 860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Mbufr1n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l133 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1220 1470 2 0 {name=l134 sig_type=std_logic lab=outrb}
C {lab_pin.sym} 1220 1530 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1500 2 0 {name=l136 sig_type=std_logic lab=vss}
T {same load on both latch outputs} 1260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=Mbufr1p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l137 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1620 1530 2 0 {name=l138 sig_type=std_logic lab=outrb}
C {lab_pin.sym} 1620 1470 2 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1500 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {same load on both latch outputs} 1660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=Mbufl2n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l141 sig_type=std_logic lab=outlb}
C {lab_pin.sym} 2020 1470 2 0 {name=l142 sig_type=std_logic lab=setn}
C {lab_pin.sym} 2020 1530 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1500 2 0 {name=l144 sig_type=std_logic lab=vss}
T {isolates SR state from outl} 2060 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mbufl2p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l145 sig_type=std_logic lab=outlb}
C {lab_pin.sym} 20 1830 2 0 {name=l146 sig_type=std_logic lab=setn}
C {lab_pin.sym} 20 1770 2 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {isolates SR state from outl} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=Mbufr2n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l149 sig_type=std_logic lab=outrb}
C {lab_pin.sym} 420 1770 2 0 {name=l150 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 420 1830 2 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1800 2 0 {name=l152 sig_type=std_logic lab=vss}
T {isolates SR state from outr} 460 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=Mbufr2p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l153 sig_type=std_logic lab=outrb}
C {lab_pin.sym} 820 1830 2 0 {name=l154 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 820 1770 2 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1800 2 0 {name=l156 sig_type=std_logic lab=vdd}
T {isolates SR state from outr} 860 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=Mqn1 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l157 sig_type=std_logic lab=setn}
C {lab_pin.sym} 1220 1770 2 0 {name=l158 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 1830 2 0 {name=l159 sig_type=std_logic lab=qmid}
C {lab_pin.sym} 1220 1800 2 0 {name=l160 sig_type=std_logic lab=vss}
T {series pair, 2x of minimum} 1260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=Mqn2 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l161 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 1770 2 0 {name=l162 sig_type=std_logic lab=qmid}
C {lab_pin.sym} 1620 1830 2 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1800 2 0 {name=l164 sig_type=std_logic lab=vss}
T {series pair, 2x of minimum} 1660 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=Mqp1 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l165 sig_type=std_logic lab=setn}
C {lab_pin.sym} 2020 1830 2 0 {name=l166 sig_type=std_logic lab=q}
C {lab_pin.sym} 2020 1770 2 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1800 2 0 {name=l168 sig_type=std_logic lab=vdd}
T {single pull-up, light latch load} 2060 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=Mqp2 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l169 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 2130 2 0 {name=l170 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 2070 2 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2100 2 0 {name=l172 sig_type=std_logic lab=vdd}
T {single pull-up, light latch load} 60 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=Mqbn1 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l173 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 420 2070 2 0 {name=l174 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 2130 2 0 {name=l175 sig_type=std_logic lab=qbmid}
C {lab_pin.sym} 420 2100 2 0 {name=l176 sig_type=std_logic lab=vss}
T {series pair, 2x of minimum} 460 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=Mqbn2 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l177 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 2070 2 0 {name=l178 sig_type=std_logic lab=qbmid}
C {lab_pin.sym} 820 2130 2 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2100 2 0 {name=l180 sig_type=std_logic lab=vss}
T {series pair, 2x of minimum} 860 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=Mqbp1 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2100 0 0 {name=l181 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 1220 2130 2 0 {name=l182 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 2070 2 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2100 2 0 {name=l184 sig_type=std_logic lab=vdd}
T {single pull-up, light latch load} 1260 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2100 0 0 {name=Mqbp2 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2100 0 0 {name=l185 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 2130 2 0 {name=l186 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 2070 2 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2100 2 0 {name=l188 sig_type=std_logic lab=vdd}
T {single pull-up, light latch load} 1660 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2100 0 0 {name=Ca model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2070 2 0 {name=l189 sig_type=std_logic lab=a}
C {lab_pin.sym} 2000 2130 2 0 {name=l190 sig_type=std_logic lab=vss}
T {200 fF takes the strobe's kickback, not the swap switch} 2060 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=Cb model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 2 0 {name=l191 sig_type=std_logic lab=b}
C {lab_pin.sym} 0 2430 2 0 {name=l192 sig_type=std_logic lab=vss}
T {200 fF takes the strobe's kickback, not the swap switch} 60 2440 0 0 0.2 0.2 {}
