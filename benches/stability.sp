pam4_th bias reference, loop gain of the forcing amplifier by double injection
* The loop is broken between the amplifier output (vota) and the gates it drives (vn) with a
* zero-volt source and a current source at the same node, so the DC point is that of the closed loop.
* kick_vsg_v must stay well under the start-up PMOS threshold, or the kick is still on at the op.

vdd vdd 0 {vdd}
xref vdd 0 0 vota vn ibcg vbp_ref bias_ok th_bias_core

* BREAK
vinj vn vota dc 0 ac 1
iinj 0 vn dc 0 ac 0

* LOADS: about 400 unit gates on vbp_ref (DAC and two follower tops), CG replica on ibcg
xload dload vbp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=800 nf=400
+ ad=58 as=58 pd=1032 ps=1032 nrd=0.0004 nrs=0.0004
xrload dload 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.2
xrep ibcg ibcg rrep rrep sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xrrep vdd rrep 0 sky130_fd_pr__res_high_po w=5.73 l=3

.control
set num_threads=1
op
let kick_vsg = v(vdd) - v(xref.suvr)
echo "kick_vsg_v = $&kick_vsg"
ac dec 40 1 1g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1 1g
let tv = -ac1.vota/ac1.vn
let ti = vinj#branch/(1 - vinj#branch)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
let pm = 180 + phu
let dcg = tdb[0]
let ugfm = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfm"
echo "dc_gain_db = $&dcg"
.endc
.end
