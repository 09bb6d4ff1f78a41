pam4_th trim DAC, differential DC output over every code
* th_bias supplies vbp_ref with its real loads; each output sees 80 ohm of poly near 0.45 V.

.csparam vddc={vdd}
vdd vdd 0 {vdd}
xbias vdd 0 0 ibcg vbp_ref bias_ok th_bias

* CG replica on ibcg
xrep ibcg ibcg rrep rrep sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xrrep vdd rrep 0 sky130_fd_pr__res_high_po w=5.73 l=3

* FOLLOWER TOPS: 2 x 104 units on vbp_ref
xtop1 ftop1 vbp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=208 nf=104
+ ad=15.08 as=15.08 pd=268.32 ps=268.32 nrd=0.0014 nrs=0.0014
xtop2 ftop2 vbp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=208 nf=104
+ ad=15.08 as=15.08 pd=268.32 ps=268.32 nrd=0.0014 nrs=0.0014
xftl1 ftop1 0 0 sky130_fd_pr__res_high_po w=5.73 l=20
xftl2 ftop2 0 0 sky130_fd_pr__res_high_po w=5.73 l=20

* DAC
xdac vdd 0 vbp_ref t0 t1 t2 t3 t4 t5 t6 t7 outp outn th_dac

* LOADS: two 160 ohm poly in parallel per side, to a 0.41 V common level
xrp1 outp cm 0 sky130_fd_pr__res_high_po w=5.73 l=1.54
xrp2 outp cm 0 sky130_fd_pr__res_high_po w=5.73 l=1.54
xrn1 outn cm 0 sky130_fd_pr__res_high_po w=5.73 l=1.54
xrn2 outn cm 0 sky130_fd_pr__res_high_po w=5.73 l=1.54
vcm cm 0 0.41

* CODE: bits of a swept code, full CMOS levels
vcode code 0 0
bt0 t0 0 v = {vdd}*(floor(v(code)) - 2*floor(v(code)/2))
bt1 t1 0 v = {vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
bt2 t2 0 v = {vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
bt3 t3 0 v = {vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
bt4 t4 0 v = {vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
bt5 t5 0 v = {vdd}*(floor(v(code)/32) - 2*floor(v(code)/64))
bt6 t6 0 v = {vdd}*(floor(v(code)/64) - 2*floor(v(code)/128))
bt7 t7 0 v = {vdd}*(floor(v(code)/128) - 2*floor(v(code)/256))

.control
set num_threads=1
dc vcode 0.5 255.5 1
let diff = v(outp) - v(outn)
let stepv = (diff[255] - diff[0]) / 255
let steps = diff[1,255] - diff[0,254]
let dnl = abs(steps - stepv) / 1.25e-3
let dnlmax = vecmax(dnl)
let stepmv = stepv * 1e3
let rangemv = 1e3 * min(abs(diff[255]), abs(diff[0]))
let midmv = 1e3 * diff[128]
let cmv = (v(outp)[0] + v(outn)[0]) / 2
echo "step_mv = $&stepmv"
echo "range_mv = $&rangemv"
echo "dnl_lsb = $&dnlmax"
echo "code128_mv = $&midmv"
echo "out_cm_v = $&cmv"
.endc
.end
