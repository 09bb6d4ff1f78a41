#!/usr/bin/env python3
# Types out xschem/th_comp.sch from the device table below: python3 xschem/th_comp_gen.py xschem/th_comp.sch
AD = ('ad="expr(\'int((@nf + 1)/2) * @W / @nf * 0.29\')" pd="expr(\'2*int((@nf + 1)/2) * (@W / @nf + 0.29)\')" '
      'as="expr(\'int((@nf + 2)/2) * @W / @nf * 0.29\')" ps="expr(\'2*int((@nf + 2)/2) * (@W / @nf + 0.29)\')" '
      'nrd="expr(\'0.29 / @W \')" nrs="expr(\'0.29 / @W \')"')
# name, type, model, W, L, nf, G, D, S, B, reason
dev = [
 # SWAP SELECT, GATED BY EN
 ("Mswapinvn","n","nfet_01v8",0.42,0.15,1,"swap","swapb","vss","vss","static select, minimum"),
 ("Mswapinvp","p","pfet_01v8",0.84,0.15,1,"swap","swapb","vdd","vdd","static select, 2x for balance"),
 ("Mstraightn1","n","nfet_01v8",0.84,0.15,1,"en","straight","straightmid","vss","NAND en swapb, series pair 2x"),
 ("Mstraightn2","n","nfet_01v8",0.84,0.15,1,"swapb","straightmid","vss","vss","NAND en swapb, series pair 2x"),
 ("Mstraightp1","p","pfet_01v8",0.84,0.15,1,"en","straight","vdd","vdd","static select, light load"),
 ("Mstraightp2","p","pfet_01v8",0.84,0.15,1,"swapb","straight","vdd","vdd","static select, light load"),
 ("Mcrossn1","n","nfet_01v8",0.84,0.15,1,"en","cross","crossmid","vss","NAND en swap, series pair 2x"),
 ("Mcrossn2","n","nfet_01v8",0.84,0.15,1,"swap","crossmid","vss","vss","NAND en swap, series pair 2x"),
 ("Mcrossp1","p","pfet_01v8",0.84,0.15,1,"en","cross","vdd","vdd","static select, light load"),
 ("Mcrossp2","p","pfet_01v8",0.84,0.15,1,"swap","cross","vdd","vdd","static select, light load"),
 # SWAP SWITCHES
 # PMOS alone passes the 1.0-1.1 V input CM. A standard PMOS, its threshold raised by the
 # body effect, reaches 50 kohm at ss_cold and leaves a and b unsettled in hold. All four open
 # while en is low, so the idle comparator neither loads outp and outn nor holds the capacitors.
 ("Mpap","p","pfet_01v8_lvt",16,0.35,2,"straight","inp","a","vdd","lvt: 0.5-1.1 kohm at any corner"),
 ("Mnbp","p","pfet_01v8_lvt",16,0.35,2,"straight","inn","b","vdd","inn to b, same as inp path"),
 ("Mpbp","p","pfet_01v8_lvt",16,0.35,2,"cross","inp","b","vdd","crossed path, equal to straight"),
 ("Mnap","p","pfet_01v8_lvt",16,0.35,2,"cross","inn","a","vdd","crossed path, equal to straight"),
 # STROBE
 # Rises with the clock, at the end of hold, once outp, outn and the capacitors have settled.
 # The logic registers comp_q on that same edge, so it reads the decision of the edge before.
 ("Mclockn1","n","nfet_01v8",2,0.15,1,"clk","strobeb","clockmid","vss","NAND clk en, drives strobe inverter"),
 ("Mclockn2","n","nfet_01v8",2,0.15,1,"en","clockmid","vss","vss","NAND clk en, drives strobe inverter"),
 ("Mclockp1","p","pfet_01v8",2,0.15,1,"clk","strobeb","vdd","vdd","NAND clk en, fast fall of strobeb"),
 ("Mclockp2","p","pfet_01v8",2,0.15,1,"en","strobeb","vdd","vdd","holds strobeb high when idle"),
 ("Mstroben","n","nfet_01v8",2,0.15,1,"strobeb","strobe","vss","vss","drives tail and four resets"),
 ("Mstrobep","p","pfet_01v8",4,0.15,2,"strobeb","strobe","vdd","vdd","drives tail and four resets"),
 # STRONGARM
 ("Mtail","n","nfet_01v8",4,0.15,2,"strobe","tail","vss","vss","fast pull-down, sets eval current"),
 ("Minp","n","nfet_01v8",4,0.5,2,"a","da","tail","vss","area for offset and noise"),
 ("Minn","n","nfet_01v8",4,0.5,2,"b","db","tail","vss","area for offset and noise"),
 ("Mlatchnl","n","nfet_01v8",2,0.15,1,"outr","outl","da","vss","regeneration gm, minimum L"),
 ("Mlatchnr","n","nfet_01v8",2,0.15,1,"outl","outr","db","vss","regeneration gm, minimum L"),
 ("Mlatchpl","p","pfet_01v8",2,0.15,1,"outr","outl","vdd","vdd","regeneration gm, minimum L"),
 ("Mlatchpr","p","pfet_01v8",2,0.15,1,"outl","outr","vdd","vdd","regeneration gm, minimum L"),
 ("Mresetol","p","pfet_01v8",1,0.15,1,"strobe","outl","vdd","vdd","precharge within the hold phase"),
 ("Mresetor","p","pfet_01v8",1,0.15,1,"strobe","outr","vdd","vdd","precharge within the hold phase"),
 ("Mresetda","p","pfet_01v8",1,0.15,1,"strobe","da","vdd","vdd","clears memory on the input drain"),
 ("Mresetdb","p","pfet_01v8",1,0.15,1,"strobe","db","vdd","vdd","clears memory on the input drain"),
 # OUTPUT BUFFERS
 ("Mbufl1n","n","nfet_01v8",0.42,0.15,1,"outl","outlb","vss","vss","same load on both latch outputs"),
 ("Mbufl1p","p","pfet_01v8",0.84,0.15,1,"outl","outlb","vdd","vdd","same load on both latch outputs"),
 ("Mbufr1n","n","nfet_01v8",0.42,0.15,1,"outr","outrb","vss","vss","same load on both latch outputs"),
 ("Mbufr1p","p","pfet_01v8",0.84,0.15,1,"outr","outrb","vdd","vdd","same load on both latch outputs"),
 ("Mbufl2n","n","nfet_01v8",0.42,0.15,1,"outlb","setn","vss","vss","isolates SR state from outl"),
 ("Mbufl2p","p","pfet_01v8",0.84,0.15,1,"outlb","setn","vdd","vdd","isolates SR state from outl"),
 ("Mbufr2n","n","nfet_01v8",0.42,0.15,1,"outrb","resetn","vss","vss","isolates SR state from outr"),
 ("Mbufr2p","p","pfet_01v8",0.84,0.15,1,"outrb","resetn","vdd","vdd","isolates SR state from outr"),
 # NAND SR latch
 ("Mqn1","n","nfet_01v8",1,0.15,1,"setn","q","qmid","vss","series pair, 2x of minimum"),
 ("Mqn2","n","nfet_01v8",1,0.15,1,"qb","qmid","vss","vss","series pair, 2x of minimum"),
 ("Mqp1","p","pfet_01v8",1,0.15,1,"setn","q","vdd","vdd","single pull-up, light latch load"),
 ("Mqp2","p","pfet_01v8",1,0.15,1,"qb","q","vdd","vdd","single pull-up, light latch load"),
 ("Mqbn1","n","nfet_01v8",1,0.15,1,"resetn","qb","qbmid","vss","series pair, 2x of minimum"),
 ("Mqbn2","n","nfet_01v8",1,0.15,1,"q","qbmid","vss","vss","series pair, 2x of minimum"),
 ("Mqbp1","p","pfet_01v8",1,0.15,1,"resetn","qb","vdd","vdd","single pull-up, light latch load"),
 ("Mqbp2","p","pfet_01v8",1,0.15,1,"q","qb","vdd","vdd","single pull-up, light latch load"),
]
# KICKBACK CAPACITORS
# The strobe draws the input pair's channel charge from a and b. Taken from these capacitors
# instead of through the swap switch in use, it cannot turn that switch's mismatch into an
# offset that the swap does not reverse.
# name, W, L, plus, minus, reason
cap = [
 ("Ca",10,10,"a","vss","200 fF takes the strobe's kickback, not the swap switch"),
 ("Cb",10,10,"b","vss","200 fF takes the strobe's kickback, not the swap switch"),
]
import sys
out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
       'T {generated by xschem/th_comp_gen.py} -400 -500 0 0 0.3 0.3 {}']
pins = [("iopin","vdd"),("iopin","vss"),("ipin","inp"),("ipin","inn"),("ipin","swap"),("ipin","clk"),("ipin","en"),("opin","q")]
for i,(k,n) in enumerate(pins):
    out.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (k, -400, -400 + 40*i, i+1, n))
lab = 0
for i,d in enumerate(dev):
    name,t,model,W,L,nf,G,D,S,B,why = d
    x = (i % 6) * 400
    y = (i // 6) * 300
    sym = "sky130_fd_pr/%s.sym" % model
    out.append('C {%s} %d %d 0 0 {name=%s L=%g W=%g nf=%d mult=1 %s sa=0 sb=0 sd=0 model=%s spiceprefix=X}' %
               (sym, x, y, name, L, W, nf, AD, model))
    dy = -30 if t == "n" else 30
    for (px,py,net,rot) in [(-20,0,G,0),(20,dy,D,2),(20,-dy,S,2),(20,0,B,2)]:
        lab += 1
        out.append('C {lab_pin.sym} %d %d %d 0 {name=l%d sig_type=std_logic lab=%s}' % (x+px, y+py, rot, lab, net))
    out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (why, x+60, y+40))
for j,(name,W,L,plus,minus,why) in enumerate(cap):
    i = len(dev) + j
    x = (i % 6) * 400
    y = (i // 6) * 300
    out.append('C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%g L=%g MF=1 spiceprefix=X}' % (x, y, name, W, L))
    for (py,net) in [(-30,plus),(30,minus)]:
        lab += 1
        out.append('C {lab_pin.sym} %d %d 2 0 {name=l%d sig_type=std_logic lab=%s}' % (x, y+py, lab, net))
    out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (why, x+60, y+40))
open(sys.argv[1], "w").write("\n".join(out) + "\n")
