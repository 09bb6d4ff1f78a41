#!/usr/bin/env python3
# Types out xschem/th_comp.sch from the device table below: python3 xschem/th_comp_gen.py xschem/th_comp.sch
AD = ('ad="expr(\'int((@nf + 1)/2) * @W / @nf * 0.29\')" pd="expr(\'2*int((@nf + 1)/2) * (@W / @nf + 0.29)\')" '
      'as="expr(\'int((@nf + 2)/2) * @W / @nf * 0.29\')" ps="expr(\'2*int((@nf + 2)/2) * (@W / @nf + 0.29)\')" '
      'nrd="expr(\'0.29 / @W \')" nrs="expr(\'0.29 / @W \')"')
# name, type, model, W, L, nf, G, D, S, B, reason
dev = [
 # swap control
 ("Mswapinvn","n","nfet_01v8",0.42,0.15,1,"swap","swapb","vss","vss","static select, minimum"),
 ("Mswapinvp","p","pfet_01v8",0.84,0.15,1,"swap","swapb","vdd","vdd","static select, 2x for balance"),
 ("Mpan","n","nfet_01v8",1,0.15,1,"swapb","inp","a","vss","pass inp to a, Ron small vs gate load"),
 ("Mpap","p","pfet_01v8",2,0.15,1,"swap","inp","a","vdd","PMOS half carries the 1.0-1.3 V CM"),
 ("Mnbn","n","nfet_01v8",1,0.15,1,"swapb","inn","b","vss","pass inn to b, same as inp path"),
 ("Mnbp","p","pfet_01v8",2,0.15,1,"swap","inn","b","vdd","PMOS half carries the 1.0-1.3 V CM"),
 ("Mpbn","n","nfet_01v8",1,0.15,1,"swap","inp","b","vss","crossed path, equal to straight"),
 ("Mpbp","p","pfet_01v8",2,0.15,1,"swapb","inp","b","vdd","crossed path, equal to straight"),
 ("Mnan","n","nfet_01v8",1,0.15,1,"swap","inn","a","vss","crossed path, equal to straight"),
 ("Mnap","p","pfet_01v8",2,0.15,1,"swapb","inn","a","vdd","crossed path, equal to straight"),
 # clock gate and strobe delay
 ("Meninvn","n","nfet_01v8",0.42,0.15,1,"en","enb","vss","vss","static enable, minimum"),
 ("Meninvp","p","pfet_01v8",0.84,0.15,1,"en","enb","vdd","vdd","static enable, 2x for balance"),
 ("Mgaten1","n","nfet_01v8",0.42,0.15,1,"clk","gate","vss","vss","NOR clk enb, light clk load"),
 ("Mgaten2","n","nfet_01v8",0.42,0.15,1,"enb","gate","vss","vss","holds gate low when idle"),
 ("Mgatep1","p","pfet_01v8",1.68,0.15,1,"enb","gatemid","vdd","vdd","series pair, 4x for NOR rise"),
 ("Mgatep2","p","pfet_01v8",1.68,0.15,1,"clk","gate","gatemid","vdd","series pair, 4x for NOR rise"),
 ("Mdelay1n","n","nfet_01v8",0.42,0.72,1,"gate","delay1","vss","vss","long L sets strobe delay"),
 ("Mdelay1p","p","pfet_01v8",0.84,0.72,1,"gate","delay1","vdd","vdd","long L sets strobe delay"),
 ("Mdelay2n","n","nfet_01v8",0.42,0.72,1,"delay1","delay2","vss","vss","long L sets strobe delay"),
 ("Mdelay2p","p","pfet_01v8",0.84,0.72,1,"delay1","delay2","vdd","vdd","long L sets strobe delay"),
 ("Mdelay3n","n","nfet_01v8",0.84,0.15,1,"delay2","delay3","vss","vss","restores edge for the driver"),
 ("Mdelay3p","p","pfet_01v8",1.68,0.15,1,"delay2","delay3","vdd","vdd","restores edge for the driver"),
 ("Mstroben","n","nfet_01v8",2,0.15,1,"delay3","strobe","vss","vss","drives tail and four resets"),
 ("Mstrobep","p","pfet_01v8",4,0.15,2,"delay3","strobe","vdd","vdd","drives tail and four resets"),
 # StrongARM
 ("Mtail","n","nfet_01v8",4,0.15,2,"strobe","tail","vss","vss","fast pull-down, sets eval current"),
 ("Minp","n","nfet_01v8",4,0.5,2,"a","da","tail","vss","area for offset and noise"),
 ("Minn","n","nfet_01v8",4,0.5,2,"b","db","tail","vss","area for offset and noise"),
 ("Mlatchnl","n","nfet_01v8",2,0.15,1,"outr","outl","da","vss","regeneration gm, minimum L"),
 ("Mlatchnr","n","nfet_01v8",2,0.15,1,"outl","outr","db","vss","regeneration gm, minimum L"),
 ("Mlatchpl","p","pfet_01v8",2,0.15,1,"outr","outl","vdd","vdd","regeneration gm, minimum L"),
 ("Mlatchpr","p","pfet_01v8",2,0.15,1,"outl","outr","vdd","vdd","regeneration gm, minimum L"),
 ("Mresetol","p","pfet_01v8",1,0.15,1,"strobe","outl","vdd","vdd","precharge within the track phase"),
 ("Mresetor","p","pfet_01v8",1,0.15,1,"strobe","outr","vdd","vdd","precharge within the track phase"),
 ("Mresetda","p","pfet_01v8",1,0.15,1,"strobe","da","vdd","vdd","clears memory on the input drain"),
 ("Mresetdb","p","pfet_01v8",1,0.15,1,"strobe","db","vdd","vdd","clears memory on the input drain"),
 # output buffers, equal loads on outl and outr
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
open(sys.argv[1], "w").write("\n".join(out) + "\n")
