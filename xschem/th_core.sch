v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=tp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=tn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=phi}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=phib}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vbp_ref}
C {opin.sym} -400 -120 0 0 {name=p8 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p9 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mswp L=0.15 W=48 nf=12 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l49 sig_type=std_logic lab=phi}
C {lab_pin.sym} 20 -30 2 0 {name=l50 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 30 2 0 {name=l51 sig_type=std_logic lab=hp}
C {lab_pin.sym} 20 0 2 0 {name=l52 sig_type=std_logic lab=vss}
T {48 um, Ron about 23 ohm at tt (27 ohm at 40 um, scaled), sized with the cross devices for bandwidth at ss hot} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Mswn L=0.15 W=48 nf=12 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l53 sig_type=std_logic lab=phi}
C {lab_pin.sym} 420 -30 2 0 {name=l54 sig_type=std_logic lab=tn}
C {lab_pin.sym} 420 30 2 0 {name=l55 sig_type=std_logic lab=hn}
C {lab_pin.sym} 420 0 2 0 {name=l56 sig_type=std_logic lab=vss}
T {48 um, Ron about 23 ohm at tt (27 ohm at 40 um, scaled), sized with the cross devices for bandwidth at ss hot} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Mdp L=0.15 W=24 nf=6 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l57 sig_type=std_logic lab=phib}
C {lab_pin.sym} 20 270 2 0 {name=l58 sig_type=std_logic lab=hp}
C {lab_pin.sym} 20 330 2 0 {name=l59 sig_type=std_logic lab=hp}
C {lab_pin.sym} 20 300 2 0 {name=l60 sig_type=std_logic lab=vss}
T {half-size dummy cancels the switch channel charge} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=Mdn L=0.15 W=24 nf=6 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l61 sig_type=std_logic lab=phib}
C {lab_pin.sym} 420 270 2 0 {name=l62 sig_type=std_logic lab=hn}
C {lab_pin.sym} 420 330 2 0 {name=l63 sig_type=std_logic lab=hn}
C {lab_pin.sym} 420 300 2 0 {name=l64 sig_type=std_logic lab=vss}
T {half-size dummy cancels the switch channel charge} 460 340 0 0 0.2 0.2 {}
T {FEEDTHROUGH IN HOLD (drawn only): the switch strips couple each hold node to its own input by about 8 fF and to the other by about 2.4 fF; a row of bare strips in layout/th_core.tcl adds about 7 fF to the other input, so the two sum to 9.2 to 9.6 fF each on the extraction and a line step in hold cancels. Strips are wiring, not devices, so neither is in this netlist.} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Chp model=cap_mim_m3_1 W=12 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 2 0 {name=l65 sig_type=std_logic lab=hp}
C {lab_pin.sym} 0 630 2 0 {name=l66 sig_type=std_logic lab=vss}
T {about 260 fF, the cross device and the drawn wiring add about 200 fF more} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=Chn model=cap_mim_m3_1 W=12 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 2 0 {name=l67 sig_type=std_logic lab=hn}
C {lab_pin.sym} 400 630 2 0 {name=l68 sig_type=std_logic lab=vss}
T {about 260 fF, the cross device and the drawn wiring add about 200 fF more} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=Mfp L=0.35 W=64 nf=16 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l69 sig_type=std_logic lab=hp}
C {lab_pin.sym} 20 930 2 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 870 2 0 {name=l71 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 900 2 0 {name=l72 sig_type=std_logic lab=outp}
T {own well, no body effect, gm near 4 mS settles 500 fF fast} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=Mfn L=0.35 W=64 nf=16 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l73 sig_type=std_logic lab=hn}
C {lab_pin.sym} 420 930 2 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 870 2 0 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 900 2 0 {name=l76 sig_type=std_logic lab=outn}
T {own well, no body effect, gm near 4 mS settles 500 fF fast} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mtp L=0.5 W=208 nf=52 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l77 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 20 1230 2 0 {name=l78 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1170 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {104 I_U units of 2 um, drawn as 52 fingers of 4 um; 0.41 mA into 500 fF} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Mtn L=0.5 W=208 nf=52 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l81 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 420 1230 2 0 {name=l82 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 1170 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1200 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {104 I_U units of 2 um, drawn as 52 fingers of 4 um; 0.41 mA into 500 fF} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=Cbyp model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 800 570 2 0 {name=l201 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 800 630 2 0 {name=l202 sig_type=std_logic lab=vdd}
T {3.6 pF to vdd, keeps vbp_ref still through the DAC and follower kicks} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=Mxp L=0.35 W=48 nf=12 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l203 sig_type=std_logic lab=hp}
C {lab_pin.sym} 20 1530 2 0 {name=l204 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1470 2 0 {name=l205 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1500 2 0 {name=l206 sig_type=std_logic lab=outn}
T {inverted gate on the other output, 48 um on the extracted core: cancels the follower Cgs drag as the outputs settle in hold, without slowing the track at ss hot} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=Mxn L=0.35 W=48 nf=12 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l207 sig_type=std_logic lab=hn}
C {lab_pin.sym} 420 1530 2 0 {name=l208 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 1470 2 0 {name=l209 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 1500 2 0 {name=l210 sig_type=std_logic lab=outp}
T {inverted gate on the other output, 48 um on the extracted core: cancels the follower Cgs drag as the outputs settle in hold, without slowing the track at ss hot} 460 1540 0 0 0.2 0.2 {}
