v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn and kept by hand in xschem.
Branch ratio: R1 of branch A is 1.5x that of branch B: with the PNPs off the two branches would
balance at any current, a second state; the ratio keeps ta above tb there by far more than offset
and mismatch.
bias_ok: V/R check: okref (I x R) against tk (0.41 Vbe): true from 55 to 80 % of the final current,
never while Q1 is off, where okref/tk is fixed by resistor ratios near 0.7} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -480 0 0 {name=p3 lab=vota}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=vn}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=ibcg}
C {opin.sym} -400 -360 0 0 {name=p6 lab=vbp_ref}
C {opin.sym} -400 -320 0 0 {name=p7 lab=bias_ok}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpd L=1 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {4 units of W 4 L 1, diode of the loop; L 1 for the A/B match} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Mnl L=2 W=5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=vn}
C {lab_pin.sym} 420 -30 2 0 {name=l6 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {5/4 of OTA load density, current grows until the PNPs conduct} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mpa L=1 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 30 2 0 {name=l10 sig_type=std_logic lab=na}
C {lab_pin.sym} 820 -30 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {4 units, branch A; 4x the area of L 0.5 halves the A/B error at low current} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mpb L=1 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 30 2 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 -30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {4 units, branch B, matched to Mpa} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 400 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l17 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 430 2 0 {name=l19 sig_type=std_logic lab=vss}
T {1x emitter} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 400 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 420 370 2 0 {name=l20 sig_type=std_logic lab=e2}
C {lab_pin.sym} 380 400 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 430 2 0 {name=l22 sig_type=std_logic lab=vss}
T {8x emitter, dVbe = VT ln 8} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R2 W=1 L=26.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 2 0 {name=l23 sig_type=std_logic lab=nb}
C {lab_pin.sym} 800 430 2 0 {name=l24 sig_type=std_logic lab=e2}
C {lab_pin.sym} 780 400 0 0 {name=l25 sig_type=std_logic lab=vss}
T {dVbe resistor, with R1B sets the value and TC of the V/R current} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R1a W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 2 0 {name=l26 sig_type=std_logic lab=na}
C {lab_pin.sym} 1200 430 2 0 {name=l27 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1180 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {R1A upper, 0.15 of R1A} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=R1b W=1 L=176.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 2 0 {name=l29 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1600 430 2 0 {name=l30 sig_type=std_logic lab=tk}
C {lab_pin.sym} 1580 400 0 0 {name=l31 sig_type=std_logic lab=vss}
T {R1A middle, taps at 0.85 Vbe for OTA input range} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 400 0 0 {name=R1e W=1 L=164.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 370 2 0 {name=l32 sig_type=std_logic lab=tk}
C {lab_pin.sym} 2800 430 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 400 0 0 {name=l34 sig_type=std_logic lab=vss}
T {R1A lower, tk at 0.41 of na for the bias_ok check} 2840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=R1c W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 2 0 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2000 430 2 0 {name=l36 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1980 400 0 0 {name=l37 sig_type=std_logic lab=vss}
T {R1B upper, R1A/1.5} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=R1d W=1 L=227.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 370 2 0 {name=l38 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2400 430 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {R1B lower, R1A/1.5} 2440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mpt L=1 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l41 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 830 2 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 770 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {2 units tail, scales with the loop current} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=Mi1 L=2 W=32 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l45 sig_type=std_logic lab=ta}
C {lab_pin.sym} 420 830 2 0 {name=l46 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 770 2 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 800 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {lvt pair, W 32 L 2: offset sets the V/R current and start-up margin} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=Mi2 L=2 W=32 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l49 sig_type=std_logic lab=tb}
C {lab_pin.sym} 820 830 2 0 {name=l50 sig_type=std_logic lab=vota}
C {lab_pin.sym} 820 770 2 0 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 800 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {lvt pair, W 32 L 2: offset sets the V/R current and start-up margin} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=Mn1 L=2 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l53 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 770 2 0 {name=l54 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 830 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 2 0 {name=l56 sig_type=std_logic lab=vss}
T {mirror load, Vgs matches Mnl} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 800 0 0 {name=Mn2 L=2 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1620 770 2 0 {name=l58 sig_type=std_logic lab=vota}
C {lab_pin.sym} 1620 830 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 800 2 0 {name=l60 sig_type=std_logic lab=vss}
T {mirror load} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=Cc model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 2 0 {name=l61 sig_type=std_logic lab=vota}
C {lab_pin.sym} 2000 830 2 0 {name=l62 sig_type=std_logic lab=vss}
T {dominant pole, about 2 pF for 75 deg with the larger pair and mirrors} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=Mnc L=2 W=5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l63 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 1170 2 0 {name=l64 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 20 1230 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 2 0 {name=l66 sig_type=std_logic lab=vss}
T {copy of Mnl, same drain voltage} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Mpr L=0.5 W=8 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l67 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 420 1230 2 0 {name=l68 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 420 1170 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1200 2 0 {name=l70 sig_type=std_logic lab=vdd}
T {4 units at 4 I_U, low impedance for 400 gates} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=Mvd L=1 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l71 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 1230 2 0 {name=l72 sig_type=std_logic lab=suvr}
C {lab_pin.sym} 820 1170 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1200 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {4 units sense the loop current} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=Mvs L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l75 sig_type=std_logic lab=suvr}
C {lab_pin.sym} 1620 1230 2 0 {name=l76 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1620 1170 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1200 2 0 {name=l78 sig_type=std_logic lab=vdd}
T {kicks the amplifier output up until current flows} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Mvw L=8 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1170 2 0 {name=l80 sig_type=std_logic lab=suvr}
C {lab_pin.sym} 1220 1230 2 0 {name=l81 sig_type=std_logic lab=wv}
C {lab_pin.sym} 1220 1200 2 0 {name=l82 sig_type=std_logic lab=vss}
T {weak pull-down, two in series, under 4 uA} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=Mvw2 L=8 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1170 2 0 {name=l84 sig_type=std_logic lab=wv}
C {lab_pin.sym} 2020 1230 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1200 2 0 {name=l86 sig_type=std_logic lab=vss}
T {weak pull-down, two in series} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=Mkc L=1 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l87 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 1630 2 0 {name=l88 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1570 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 2 0 {name=l90 sig_type=std_logic lab=vdd}
T {1 unit charges the bias_ok timer} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=Mcp1 L=0.35 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l91 sig_type=std_logic lab=a}
C {lab_pin.sym} 3220 30 2 0 {name=l92 sig_type=std_logic lab=a}
C {lab_pin.sym} 3220 -30 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 0 2 0 {name=l94 sig_type=std_logic lab=vdd}
T {1 CG unit, gm held to 1/R} 3240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=Mcp2 L=0.35 W=16 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l95 sig_type=std_logic lab=a}
C {lab_pin.sym} 3620 30 2 0 {name=l96 sig_type=std_logic lab=b}
C {lab_pin.sym} 3620 -30 2 0 {name=l97 sig_type=std_logic lab=s}
C {lab_pin.sym} 3620 0 2 0 {name=l98 sig_type=std_logic lab=s}
T {4 CG units, own well} 3640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 0 0 0 {name=Rcg W=1 L=8.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -30 2 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 30 2 0 {name=l100 sig_type=std_logic lab=s}
C {lab_pin.sym} 3980 0 0 0 {name=l101 sig_type=std_logic lab=vss}
T {sets gm of the CG unit, 100 uA} 4040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=Mcn1 L=2 W=80 nf=16 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 0 0 0 {name=l102 sig_type=std_logic lab=b}
C {lab_pin.sym} 4420 -30 2 0 {name=l103 sig_type=std_logic lab=a}
C {lab_pin.sym} 4420 30 2 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 0 2 0 {name=l105 sig_type=std_logic lab=vss}
T {long L mirror, low Vdsat} 4440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=Mcn2 L=2 W=80 nf=16 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 0 0 0 {name=l106 sig_type=std_logic lab=b}
C {lab_pin.sym} 4820 -30 2 0 {name=l107 sig_type=std_logic lab=b}
C {lab_pin.sym} 4820 30 2 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 0 2 0 {name=l109 sig_type=std_logic lab=vss}
T {long L mirror diode} 4840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 0 0 0 {name=Mcn3 L=2 W=80 nf=16 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 0 0 0 {name=l110 sig_type=std_logic lab=b}
C {lab_pin.sym} 5220 -30 2 0 {name=l111 sig_type=std_logic lab=ibcg}
C {lab_pin.sym} 5220 30 2 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 0 2 0 {name=l113 sig_type=std_logic lab=vss}
T {ibcg sink, holds 95 % at 0.25 V at ff hot} 5240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 400 0 0 {name=Mcd L=0.35 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 400 0 0 {name=l114 sig_type=std_logic lab=a}
C {lab_pin.sym} 3220 430 2 0 {name=l115 sig_type=std_logic lab=sucg}
C {lab_pin.sym} 3220 370 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 400 2 0 {name=l117 sig_type=std_logic lab=vdd}
T {senses core current, about 20 uA} 3240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=Mcw L=8 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 400 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 370 2 0 {name=l119 sig_type=std_logic lab=sucg}
C {lab_pin.sym} 3620 430 2 0 {name=l120 sig_type=std_logic lab=wc}
C {lab_pin.sym} 3620 400 2 0 {name=l121 sig_type=std_logic lab=vss}
T {weak pull-down, two in series, under 4 uA} 3640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=Mcip L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 400 0 0 {name=l122 sig_type=std_logic lab=sucg}
C {lab_pin.sym} 4020 430 2 0 {name=l123 sig_type=std_logic lab=stcg}
C {lab_pin.sym} 4020 370 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 400 2 0 {name=l125 sig_type=std_logic lab=vdd}
T {start-up inverter} 4040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1600 0 0 {name=Mcw2 L=8 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 1600 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 1570 2 0 {name=l127 sig_type=std_logic lab=wc}
C {lab_pin.sym} 5220 1630 2 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 1600 2 0 {name=l129 sig_type=std_logic lab=vss}
T {weak pull-down, two in series} 5240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 400 0 0 {name=Mcin L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 400 0 0 {name=l130 sig_type=std_logic lab=sucg}
C {lab_pin.sym} 4420 370 2 0 {name=l131 sig_type=std_logic lab=stcg}
C {lab_pin.sym} 4420 430 2 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 400 2 0 {name=l133 sig_type=std_logic lab=vss}
T {start-up inverter} 4440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=Mcs L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 400 0 0 {name=l134 sig_type=std_logic lab=stcg}
C {lab_pin.sym} 4820 370 2 0 {name=l135 sig_type=std_logic lab=a}
C {lab_pin.sym} 4820 430 2 0 {name=l136 sig_type=std_logic lab=b}
C {lab_pin.sym} 4820 400 2 0 {name=l137 sig_type=std_logic lab=vss}
T {injects current from a into b} 4840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 0 0 0 {name=Mkv L=1 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6380 0 0 0 {name=l138 sig_type=std_logic lab=vg}
C {lab_pin.sym} 6420 30 2 0 {name=l139 sig_type=std_logic lab=okvr}
C {lab_pin.sym} 6420 -30 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6420 0 2 0 {name=l141 sig_type=std_logic lab=vdd}
T {2 units, V/R level sense} 6440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6800 0 0 0 {name=Rkv W=0.35 L=70.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6800 -30 2 0 {name=l142 sig_type=std_logic lab=okvr}
C {lab_pin.sym} 6800 30 2 0 {name=l143 sig_type=std_logic lab=okref}
C {lab_pin.sym} 6780 0 0 0 {name=l144 sig_type=std_logic lab=vss}
T {1.1 V at full current: Mkv needs the supply to carry it} 6840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6800 400 0 0 {name=Rkv2 W=0.35 L=70.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6800 370 2 0 {name=l145 sig_type=std_logic lab=okref}
C {lab_pin.sym} 6800 430 2 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6780 400 0 0 {name=l147 sig_type=std_logic lab=vss}
T {0.55 V at full current, for both checks} 6840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8000 0 0 0 {name=Rdv1 W=0.35 L=97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8000 -30 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8000 30 2 0 {name=l149 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 7980 0 0 0 {name=l150 sig_type=std_logic lab=vss}
T {supply divider, 0.405 vdd} 8040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8000 400 0 0 {name=Rdv2 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8000 370 2 0 {name=l151 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 8000 430 2 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7980 400 0 0 {name=l153 sig_type=std_logic lab=vss}
T {supply divider, trips near 1.35 V: okref varies 5 % over mismatch} 8040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 0 0 0 {name=Mdt L=1 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8380 0 0 0 {name=l154 sig_type=std_logic lab=vg}
C {lab_pin.sym} 8420 30 2 0 {name=l155 sig_type=std_logic lab=dtail}
C {lab_pin.sym} 8420 -30 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8420 0 2 0 {name=l157 sig_type=std_logic lab=vdd}
T {1 unit tail of the supply check} 8440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8800 0 0 0 {name=Md1 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8780 0 0 0 {name=l158 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 8820 30 2 0 {name=l159 sig_type=std_logic lab=dd1}
C {lab_pin.sym} 8820 -30 2 0 {name=l160 sig_type=std_logic lab=dtail}
C {lab_pin.sym} 8820 0 2 0 {name=l161 sig_type=std_logic lab=vdd}
T {supply check pair} 8840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9200 0 0 0 {name=Md2 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9180 0 0 0 {name=l162 sig_type=std_logic lab=okref}
C {lab_pin.sym} 9220 30 2 0 {name=l163 sig_type=std_logic lab=okdd}
C {lab_pin.sym} 9220 -30 2 0 {name=l164 sig_type=std_logic lab=dtail}
C {lab_pin.sym} 9220 0 2 0 {name=l165 sig_type=std_logic lab=vdd}
T {supply check pair} 9240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9600 0 0 0 {name=Md3 L=2 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9580 0 0 0 {name=l166 sig_type=std_logic lab=dd1}
C {lab_pin.sym} 9620 -30 2 0 {name=l167 sig_type=std_logic lab=dd1}
C {lab_pin.sym} 9620 30 2 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9620 0 2 0 {name=l169 sig_type=std_logic lab=vss}
T {supply check load} 9640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 10000 0 0 0 {name=Md4 L=2 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9980 0 0 0 {name=l170 sig_type=std_logic lab=dd1}
C {lab_pin.sym} 10020 -30 2 0 {name=l171 sig_type=std_logic lab=okdd}
C {lab_pin.sym} 10020 30 2 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10020 0 2 0 {name=l173 sig_type=std_logic lab=vss}
T {supply check load, low while the tail is off} 10040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 400 0 0 {name=Mdi1p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8380 400 0 0 {name=l174 sig_type=std_logic lab=okdd}
C {lab_pin.sym} 8420 430 2 0 {name=l175 sig_type=std_logic lab=okddb}
C {lab_pin.sym} 8420 370 2 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8420 400 2 0 {name=l177 sig_type=std_logic lab=vdd}
T {level restore} 8440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 400 0 0 {name=Mdi1n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8780 400 0 0 {name=l178 sig_type=std_logic lab=okdd}
C {lab_pin.sym} 8820 370 2 0 {name=l179 sig_type=std_logic lab=okddb}
C {lab_pin.sym} 8820 430 2 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8820 400 2 0 {name=l181 sig_type=std_logic lab=vss}
T {level restore} 8840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9200 400 0 0 {name=Mdi2p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9180 400 0 0 {name=l182 sig_type=std_logic lab=okddb}
C {lab_pin.sym} 9220 430 2 0 {name=l183 sig_type=std_logic lab=okvdd}
C {lab_pin.sym} 9220 370 2 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9220 400 2 0 {name=l185 sig_type=std_logic lab=vdd}
T {level restore} 9240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9600 400 0 0 {name=Mdi2n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9580 400 0 0 {name=l186 sig_type=std_logic lab=okddb}
C {lab_pin.sym} 9620 370 2 0 {name=l187 sig_type=std_logic lab=okvdd}
C {lab_pin.sym} 9620 430 2 0 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9620 400 2 0 {name=l189 sig_type=std_logic lab=vss}
T {level restore} 9640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 0 0 0 {name=Mkg L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7180 0 0 0 {name=l190 sig_type=std_logic lab=a}
C {lab_pin.sym} 7220 30 2 0 {name=l191 sig_type=std_logic lab=okcg}
C {lab_pin.sym} 7220 -30 2 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7220 0 2 0 {name=l193 sig_type=std_logic lab=vdd}
T {CG level sense, about 10 uA} 7240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7600 0 0 0 {name=Mks L=2 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7580 0 0 0 {name=l194 sig_type=std_logic lab=vn}
C {lab_pin.sym} 7620 -30 2 0 {name=l195 sig_type=std_logic lab=okcg}
C {lab_pin.sym} 7620 30 2 0 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7620 0 2 0 {name=l197 sig_type=std_logic lab=vss}
T {bandgap sink, about 4 uA, CG ok above 40 % of tt} 7640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10400 0 0 0 {name=Mvt L=1 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10380 0 0 0 {name=l198 sig_type=std_logic lab=vg}
C {lab_pin.sym} 10420 30 2 0 {name=l199 sig_type=std_logic lab=vrtail}
C {lab_pin.sym} 10420 -30 2 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10420 0 2 0 {name=l201 sig_type=std_logic lab=vdd}
T {1 unit tail of the V/R check} 10440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10800 0 0 0 {name=Mv1 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10780 0 0 0 {name=l202 sig_type=std_logic lab=okref}
C {lab_pin.sym} 10820 30 2 0 {name=l203 sig_type=std_logic lab=vrd1}
C {lab_pin.sym} 10820 -30 2 0 {name=l204 sig_type=std_logic lab=vrtail}
C {lab_pin.sym} 10820 0 2 0 {name=l205 sig_type=std_logic lab=vdd}
T {V/R check pair, low input level} 10840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 11200 0 0 0 {name=Mv2 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11180 0 0 0 {name=l206 sig_type=std_logic lab=tk}
C {lab_pin.sym} 11220 30 2 0 {name=l207 sig_type=std_logic lab=vrcmp}
C {lab_pin.sym} 11220 -30 2 0 {name=l208 sig_type=std_logic lab=vrtail}
C {lab_pin.sym} 11220 0 2 0 {name=l209 sig_type=std_logic lab=vdd}
T {V/R check pair, low input level} 11240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 11600 0 0 0 {name=Mv3 L=2 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11580 0 0 0 {name=l210 sig_type=std_logic lab=vrd1}
C {lab_pin.sym} 11620 -30 2 0 {name=l211 sig_type=std_logic lab=vrd1}
C {lab_pin.sym} 11620 30 2 0 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11620 0 2 0 {name=l213 sig_type=std_logic lab=vss}
T {V/R check load} 11640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 12000 0 0 0 {name=Mv4 L=2 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11980 0 0 0 {name=l214 sig_type=std_logic lab=vrd1}
C {lab_pin.sym} 12020 -30 2 0 {name=l215 sig_type=std_logic lab=vrcmp}
C {lab_pin.sym} 12020 30 2 0 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12020 0 2 0 {name=l217 sig_type=std_logic lab=vss}
T {2x Mv3: reads not ok unless okref exceeds tk by about 25 mV, over the pair's offset at low current} 12040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10400 400 0 0 {name=Mvn L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10380 400 0 0 {name=l218 sig_type=std_logic lab=vrcmp}
C {lab_pin.sym} 10420 370 2 0 {name=l219 sig_type=std_logic lab=vrcmpb}
C {lab_pin.sym} 10420 430 2 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10420 400 2 0 {name=l221 sig_type=std_logic lab=vss}
T {gain stage: vrcmp swings only to the tail} 10440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10800 400 0 0 {name=Mvp L=8 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10780 400 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10820 430 2 0 {name=l223 sig_type=std_logic lab=vrcmpb}
C {lab_pin.sym} 10820 370 2 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10820 400 2 0 {name=l225 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA: no current reads as not ok} 10840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11200 400 0 0 {name=Mvop L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11180 400 0 0 {name=l226 sig_type=std_logic lab=vrcmpb}
C {lab_pin.sym} 11220 430 2 0 {name=l227 sig_type=std_logic lab=vrok}
C {lab_pin.sym} 11220 370 2 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 11220 400 2 0 {name=l229 sig_type=std_logic lab=vdd}
T {level restore} 11240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11600 400 0 0 {name=Mvon L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11580 400 0 0 {name=l230 sig_type=std_logic lab=vrcmpb}
C {lab_pin.sym} 11620 370 2 0 {name=l231 sig_type=std_logic lab=vrok}
C {lab_pin.sym} 11620 430 2 0 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11620 400 2 0 {name=l233 sig_type=std_logic lab=vss}
T {level restore} 11640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=Mg1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 800 0 0 {name=l234 sig_type=std_logic lab=vrok}
C {lab_pin.sym} 3220 830 2 0 {name=l235 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3220 770 2 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 800 2 0 {name=l237 sig_type=std_logic lab=vdd}
T {NAND of both level senses} 3240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 800 0 0 {name=Mg2 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 800 0 0 {name=l238 sig_type=std_logic lab=okcg}
C {lab_pin.sym} 3620 830 2 0 {name=l239 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3620 770 2 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 800 2 0 {name=l241 sig_type=std_logic lab=vdd}
T {NAND of both level senses} 3640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 800 0 0 {name=Mg3 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 800 0 0 {name=l242 sig_type=std_logic lab=vrok}
C {lab_pin.sym} 4020 770 2 0 {name=l243 sig_type=std_logic lab=rst}
C {lab_pin.sym} 4020 830 2 0 {name=l244 sig_type=std_logic lab=gm}
C {lab_pin.sym} 4020 800 2 0 {name=l245 sig_type=std_logic lab=vss}
T {NAND of both level senses} 4040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 800 0 0 {name=Mg4 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 800 0 0 {name=l246 sig_type=std_logic lab=okcg}
C {lab_pin.sym} 4420 770 2 0 {name=l247 sig_type=std_logic lab=gm}
C {lab_pin.sym} 4420 830 2 0 {name=l248 sig_type=std_logic lab=gm2}
C {lab_pin.sym} 4420 800 2 0 {name=l249 sig_type=std_logic lab=vss}
T {NAND of both level senses} 4440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1600 0 0 {name=Mg5 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 1600 0 0 {name=l250 sig_type=std_logic lab=okvdd}
C {lab_pin.sym} 3220 1630 2 0 {name=l251 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3220 1570 2 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 1600 2 0 {name=l253 sig_type=std_logic lab=vdd}
T {NAND with the supply check} 3240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1600 0 0 {name=Mg6 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1600 0 0 {name=l254 sig_type=std_logic lab=okvdd}
C {lab_pin.sym} 3620 1570 2 0 {name=l255 sig_type=std_logic lab=gm2}
C {lab_pin.sym} 3620 1630 2 0 {name=l256 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1600 2 0 {name=l257 sig_type=std_logic lab=vss}
T {NAND with the supply check} 3640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 800 0 0 {name=Mkr L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 800 0 0 {name=l258 sig_type=std_logic lab=rst}
C {lab_pin.sym} 4820 770 2 0 {name=l259 sig_type=std_logic lab=ck}
C {lab_pin.sym} 4820 830 2 0 {name=l260 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 800 2 0 {name=l261 sig_type=std_logic lab=vss}
T {timer reset} 4840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 800 0 0 {name=Ck model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 5200 770 2 0 {name=l262 sig_type=std_logic lab=ck}
C {lab_pin.sym} 5200 830 2 0 {name=l263 sig_type=std_logic lab=vss}
T {1.3 pF, about 0.3 us at I_U} 5240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=Mo1p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 1200 0 0 {name=l264 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3220 1230 2 0 {name=l265 sig_type=std_logic lab=okb}
C {lab_pin.sym} 3220 1170 2 0 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 1200 2 0 {name=l267 sig_type=std_logic lab=vdd}
T {output buffer} 3240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=Mo1n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1200 0 0 {name=l268 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3620 1170 2 0 {name=l269 sig_type=std_logic lab=okb}
C {lab_pin.sym} 3620 1230 2 0 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1200 2 0 {name=l271 sig_type=std_logic lab=vss}
T {output buffer} 3640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1200 0 0 {name=Mo2p L=0.15 W=1.68 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1200 0 0 {name=l272 sig_type=std_logic lab=okb}
C {lab_pin.sym} 4020 1230 2 0 {name=l273 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 4020 1170 2 0 {name=l274 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 1200 2 0 {name=l275 sig_type=std_logic lab=vdd}
T {output driver} 4040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1200 0 0 {name=Mo2n L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 1200 0 0 {name=l276 sig_type=std_logic lab=okb}
C {lab_pin.sym} 4420 1170 2 0 {name=l277 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 4420 1230 2 0 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 1200 2 0 {name=l279 sig_type=std_logic lab=vss}
T {output driver} 4440 1240 0 0 0.2 0.2 {}
