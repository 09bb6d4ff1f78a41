v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn and kept by hand in xschem: the V/R reference core (th_bias_core) with its amplifier
output closed on vn; the stability bench opens the loop there.} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=pd}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=ibcg}
C {opin.sym} -400 -400 0 0 {name=p5 lab=vbp_ref}
C {opin.sym} -400 -360 0 0 {name=p6 lab=bias_ok}
C {xschem/th_bias_core.sym} 0 -300 0 0 {name=xcore}
C {lab_pin.sym} -80 -370 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -350 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -330 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} -80 -310 0 0 {name=l4 sig_type=std_logic lab=vn}
C {lab_pin.sym} -80 -290 0 0 {name=l5 sig_type=std_logic lab=vn}
C {lab_pin.sym} -80 -270 0 0 {name=l6 sig_type=std_logic lab=ibcg}
C {lab_pin.sym} -80 -250 0 0 {name=l7 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} -80 -230 0 0 {name=l8 sig_type=std_logic lab=bias_ok}
T {loop closed here, the stability bench opens it} 40 -200 0 0 0.2 0.2 {}
