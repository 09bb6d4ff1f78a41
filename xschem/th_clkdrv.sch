v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=pd}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -280 0 0 {name=p4 lab=phi}
C {opin.sym} -400 -240 0 0 {name=p5 lab=phib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mn0 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {input stage, a NAND with pdb: 2x in series for the same pull-down} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mp0 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 330 2 0 {name=l6 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 270 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {input stage, 2x for balance} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mn1 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=c0}
C {lab_pin.sym} 420 -30 2 0 {name=l10 sig_type=std_logic lab=c}
C {lab_pin.sym} 420 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {fanout of 4 into the next stage} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Mp1 L=0.15 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l13 sig_type=std_logic lab=c0}
C {lab_pin.sym} 420 330 2 0 {name=l14 sig_type=std_logic lab=c}
C {lab_pin.sym} 420 270 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 300 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {fanout of 4, 2x for balance} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mna L=0.15 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=c}
C {lab_pin.sym} 820 -30 2 0 {name=l18 sig_type=std_logic lab=pa}
C {lab_pin.sym} 820 30 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {fanout of 4 into the phi driver} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=Mpa L=0.15 W=36 nf=12 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l21 sig_type=std_logic lab=c}
C {lab_pin.sym} 820 330 2 0 {name=l22 sig_type=std_logic lab=pa}
C {lab_pin.sym} 820 270 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 300 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {4.5x the NMOS: pa rises fast, so phi falls fast (24 um left phi's fall slow with the contacts' resistance); 3 um fingers} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Mnb L=0.15 W=48 nf=12 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1220 -30 2 0 {name=l26 sig_type=std_logic lab=phi}
C {lab_pin.sym} 1220 30 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {two 48 um switch gates; a fast fall lets phib follow phi closely; low threshold, for phi's tail at ss -40 C, where pa is not yet up} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mpb L=0.15 W=64 nf=16 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l29 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1220 330 2 0 {name=l30 sig_type=std_logic lab=phi}
C {lab_pin.sym} 1220 270 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {phi rise starts the track, which has the whole high phase} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mnc L=0.15 W=12 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l33 sig_type=std_logic lab=phi}
C {lab_pin.sym} 1620 -30 2 0 {name=l34 sig_type=std_logic lab=phib}
C {lab_pin.sym} 1620 30 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 2 0 {name=l36 sig_type=std_logic lab=vss}
T {two half-size dummies, driven from phi so phib rises after the switch is off; 3 um fingers keep each gate's poly short} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=Mpc L=0.15 W=96 nf=32 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l37 sig_type=std_logic lab=phi}
C {lab_pin.sym} 1620 330 2 0 {name=l38 sig_type=std_logic lab=phib}
C {lab_pin.sym} 1620 270 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 300 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {8x the NMOS: phib rises 10 to 40 ps after phi falls, with the wiring's and contacts' resistance too; a longer gap dips the hold nodes and the outputs recover into hold; 3 um fingers keep each gate's poly short} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mn0g L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l101 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 570 2 0 {name=l102 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 20 630 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 2 0 {name=l104 sig_type=std_logic lab=vss}
T {power-down gate: c0 held high, so phi stays low with clk running} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Mp0g L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l105 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 930 2 0 {name=l106 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 870 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {holds c0 high in power-down} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mpdn L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l109 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 570 2 0 {name=l110 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 630 2 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 2 0 {name=l112 sig_type=std_logic lab=vss}
T {complement of pd} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mpdp L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l113 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 930 2 0 {name=l114 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 870 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 900 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {complement of pd} 440 940 0 0 0.2 0.2 {}
