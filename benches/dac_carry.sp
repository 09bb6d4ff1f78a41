th_dac mid-scale carry step against the mean step, loaded by the input buffer as in pam4_th
* The DAC drives tp and tn of the input buffer, biased by th_bias; the pins hang on the idle
* 100 ohm line through 100 nF. The core's switches draw no current at DC and are left out.
.include $ROOT/build/xschem/th_bias.spice
.include $ROOT/build/xschem/th_inbuf.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 0 ibcg vbp_ref bias_ok th_bias

* LINE AND PADS
rlinep srcp 0 50
rlinen srcn 0 50
ccouplep srcp padp 100n
ccouplen srcn padn 100n
cpadp padp 0 200f
cpadn padn 0 200f

* INPUT BUFFER
xinbuf vdd 0 0 padp padn tp tn ibcg th_inbuf

* DAC
xdut vdd 0 vbp_ref t0 t1 t2 t3 t4 t5 t6 t7 tp tn th_dac

* CODE
* vbits 0 gives code 0 and 1 gives 128; 2 to 8 set bits 0 to 6 one at a time (129, 131, ... 255);
* 9 clears bit 7 (127). Each point flips one bit and starts from the last.
vbits bits 0 0
bt7 t7 0 v = {vdd} * (min(max(v(bits), 0), 1) - min(max(v(bits) - 8, 0), 1))
bt0 t0 0 v = {vdd} * min(max(v(bits) - 1, 0), 1)
bt1 t1 0 v = {vdd} * min(max(v(bits) - 2, 0), 1)
bt2 t2 0 v = {vdd} * min(max(v(bits) - 3, 0), 1)
bt3 t3 0 v = {vdd} * min(max(v(bits) - 4, 0), 1)
bt4 t4 0 v = {vdd} * min(max(v(bits) - 5, 0), 1)
bt5 t5 0 v = {vdd} * min(max(v(bits) - 6, 0), 1)
bt6 t6 0 v = {vdd} * min(max(v(bits) - 7, 0), 1)

* tp - tn must hold to a microvolt against a 0.625 mV step. With 1 Tohm on each node and 500
* iterations a point, every point of the extracted DAC converges without gmin stepping, which took
* three times as long.
.options rshunt=1e12 reltol=1e-6 vntol=1e-9 itl1=500 itl2=500

.control
set num_threads=1
dc vbits 0 9 1
let d = v(tp) - v(tn)

* LSB: the mean of the 255 one-code steps between the end codes (the trim's half step)
let lsb = (d[8] - d[0]) / 255
let carry_step_lsb = (d[1] - d[9]) / lsb
let carry_err_lsb = abs(carry_step_lsb - 1)
let lsb_mv = lsb * 1e3
let range_mv = 1e3 * min(abs(d[8]), abs(d[0]))
let cm = (v(tp)[1] + v(tn)[1]) / 2
echo "lsb_mv = $&lsb_mv"
echo "carry_step_lsb = $&carry_step_lsb"
echo "carry_err_lsb = $&carry_err_lsb"
echo "range_mv = $&range_mv"
echo "track_cm_v = $&cm"
.endc
.end
