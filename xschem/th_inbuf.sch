v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p8 lab=pd}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=tp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=tn}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ibcg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mcgp L=0.35 W=160 nf=40 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ibcg}
C {lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=inp}
T {40 CG units, one 4 um finger each; gm sets unity gain into R_th} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mcgn L=0.35 W=160 nf=40 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=ibcg}
C {lab_pin.sym} 420 30 2 0 {name=l6 sig_type=std_logic lab=tn}
C {lab_pin.sym} 420 -30 2 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=inn}
T {40 CG units, one 4 um finger each; gm sets unity gain into R_th} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Mcsp L=0.35 W=480 nf=40 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 20 330 2 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 270 2 0 {name=l11 sig_type=std_logic lab=vt}
C {lab_pin.sym} 20 300 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {120 units in 40 fingers of 12 um, 3x the CG, takes over the feed when hot and fast} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=Mcsn L=0.35 W=480 nf=40 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l13 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 420 330 2 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 270 2 0 {name=l15 sig_type=std_logic lab=vt}
C {lab_pin.sym} 420 300 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {120 units in 40 fingers of 12 um, 3x the CG, takes over the feed when hot and fast} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=Rtp W=1 L=7.45 model=res_high_po spiceprefix=X mult=20}
C {lab_pin.sym} 0 570 2 0 {name=l17 sig_type=std_logic lab=vt}
C {lab_pin.sym} 0 630 2 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 600 0 0 {name=l19 sig_type=std_logic lab=vss}
T {R_t, 20 strips of 2.8k, 140 ohm with 1/gm near 50 ohm} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=Rtn W=1 L=7.45 model=res_high_po spiceprefix=X mult=20}
C {lab_pin.sym} 400 570 2 0 {name=l20 sig_type=std_logic lab=vt}
C {lab_pin.sym} 400 630 2 0 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 600 0 0 {name=l22 sig_type=std_logic lab=vss}
T {R_t, 20 strips of 2.8k, 140 ohm with 1/gm near 50 ohm} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RLp W=8 L=0.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 2 0 {name=l23 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 930 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l25 sig_type=std_logic lab=vss}
T {R_L 86 ohm, with R_pu gives R_th 80 ohm} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=RLn W=8 L=0.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 2 0 {name=l26 sig_type=std_logic lab=tn}
C {lab_pin.sym} 400 930 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 900 0 0 {name=l28 sig_type=std_logic lab=vss}
T {R_L 86 ohm, with R_pu gives R_th 80 ohm} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=Rpup W=1 L=2.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 2 0 {name=l29 sig_type=std_logic lab=pup}
C {lab_pin.sym} 0 1230 2 0 {name=l30 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 1200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {R_pu 1.18k, centres the track CM at 1.62 V} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=Rpun W=1 L=2.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 2 0 {name=l32 sig_type=std_logic lab=pun}
C {lab_pin.sym} 400 1230 2 0 {name=l33 sig_type=std_logic lab=tn}
C {lab_pin.sym} 380 1200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {R_pu 1.18k, centres the track CM at 1.62 V} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=Mrep L=0.35 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l35 sig_type=std_logic lab=ibcg}
C {lab_pin.sym} 820 30 2 0 {name=l36 sig_type=std_logic lab=ibcg}
C {lab_pin.sym} 820 -30 2 0 {name=l37 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 820 0 2 0 {name=l38 sig_type=std_logic lab=vrep}
T {one CG unit (one 4 um finger), replica of the CG at I_CG_REF} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=Mcsrep L=0.35 W=12 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l39 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 820 330 2 0 {name=l40 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 820 270 2 0 {name=l41 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 820 300 2 0 {name=l42 sig_type=std_logic lab=vdd}
T {3 units, one 12 um finger as in the feed sources} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=Rrep1 W=1 L=7.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 2 0 {name=l43 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 800 630 2 0 {name=l44 sig_type=std_logic lab=vr1}
C {lab_pin.sym} 780 600 0 0 {name=l45 sig_type=std_logic lab=vss}
T {two R_t strips in series, 40 x R_t} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=Rrep2 W=1 L=7.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 2 0 {name=l46 sig_type=std_logic lab=vr1}
C {lab_pin.sym} 800 930 2 0 {name=l47 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 780 900 0 0 {name=l48 sig_type=std_logic lab=vss}
T {two R_t strips in series, 40 x R_t} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mhdr L=0.18 W=2000 nf=100 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l101 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 30 2 0 {name=l102 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1220 -30 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {R_t header, off in power-down: carries only the common-mode current of both pins, about 20 mV drop; 100 fingers of 20 um, the height of the drawn header row} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mhdrr L=0.18 W=25 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l105 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 30 2 0 {name=l106 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 1620 -30 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {replica header, 1/80 of Mhdr for the replica at 1/40 of one side; two fingers of 12.5 um between the header halves} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mpsp L=0.18 W=40 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l109 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 330 2 0 {name=l110 sig_type=std_logic lab=pup}
C {lab_pin.sym} 1220 270 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {R_pu switch, about 90 ohm in series with R_pu} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=Mpsn L=0.18 W=40 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l113 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 330 2 0 {name=l114 sig_type=std_logic lab=pun}
C {lab_pin.sym} 1620 270 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 300 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {R_pu switch, about 90 ohm in series with R_pu} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=Mvoff L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l117 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 630 2 0 {name=l118 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1220 570 2 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 600 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {feed gates to vdd in power-down} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mpdn L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l121 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 570 2 0 {name=l122 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1620 630 2 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 2 0 {name=l124 sig_type=std_logic lab=vss}
T {complement of pd} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=Mpdp L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l125 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 630 2 0 {name=l126 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2020 570 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 600 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {complement of pd} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=Rhu W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 2 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 930 2 0 {name=l130 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1180 900 0 0 {name=l131 sig_type=std_logic lab=vss}
T {holder: pins at 0.76 vdd in power-down, mid-way between their running levels over the corners (0.74 to 0.78 vdd)} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=Rhd W=0.35 L=380 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 870 2 0 {name=l132 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1600 930 2 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 900 0 0 {name=l134 sig_type=std_logic lab=vss}
T {holder, 4 uA from 1.98 V} 1640 940 0 0 0.2 0.2 {}
