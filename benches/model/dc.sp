model parameters: DC transfer of the signal path in track, and the weight of each trim bit
* The clock is held high through the clock driver, so the switches track and the hold nodes
* follow tp and tn. The line is a 100 ohm differential source centred on the pins' own common
* mode, found first with the source lifted off, so the sweep moves no common-mode current.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 0 ibcg vbp bias_ok th_bias

* LINE AND PADS
* vdiff is the open-circuit differential level: half of it reaches a 100 ohm termination.
vcm cm 0 0
vdiff vd 0 0
bsourcep srcp 0 v = v(cm) + v(vd) / 2
bsourcen srcn 0 v = v(cm) - v(vd) / 2
rlinep srcp padp 1e9
rlinen srcn padn 1e9
cpadp padp 0 200f
cpadn padn 0 200f

* CLOCK HELD HIGH THROUGH 50 OHM
vclock clocks 0 {vdd}
rclock clocks clk 50

* SIGNAL PATH
xinbuf vdd 0 0 padp padn tp tn ibcg th_inbuf
xclock vdd 0 0 clk phi phib th_clkdrv
xcore vdd 0 tp tn phi phib vbp outp outn th_core
* ROUTES BETWEEN THE CELLS: the estimated loads of pam4_th (spice/th_routes.spice)
.include $ROOT/spice/th_routes.spice
xroutes 0 padp padn tp tn phi phib outp outn vbp clk th_routes
xdac vdd 0 vbp t0 t1 t2 t3 t4 t5 t6 t7 tp tn th_dac

* TRIM BITS
* vbits sets the bits one after another at full CMOS levels: mid-scale (128) at 0, bits 0 to 6
* high one at each step up to 7 (code 255), and bit 7 low at 8 (code 127). Each DC point flips
* one bit only and starts from the last one; a sweep over the codes flips up to eight at once
* and takes minutes at ss_cold.
vbits bits 0 0
bt0 t0 0 v = {vdd} * min(max(v(bits), 0), 1)
bt1 t1 0 v = {vdd} * min(max(v(bits) - 1, 0), 1)
bt2 t2 0 v = {vdd} * min(max(v(bits) - 2, 0), 1)
bt3 t3 0 v = {vdd} * min(max(v(bits) - 3, 0), 1)
bt4 t4 0 v = {vdd} * min(max(v(bits) - 4, 0), 1)
bt5 t5 0 v = {vdd} * min(max(v(bits) - 5, 0), 1)
bt6 t6 0 v = {vdd} * min(max(v(bits) - 6, 0), 1)
bt7 t7 0 v = {vdd} * (1 - min(max(v(bits) - 7, 0), 1))

* ADC LOADS
cadcp outp 0 500f
cadcn outn 0 500f

* Every DC point of the extracted core otherwise falls back on gmin stepping; 1 Tohm on each node
* is a picoampere at most, far below every branch current here. The tighter tolerance gives the
* same tp-tn to 1 uV and converges faster at ss_cold (26 s against 43 s).
.options rshunt=1e12 reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* PIN COMMON MODE
op
let pin_cm = (v(padp) + v(padn)) / 2
echo "pin_cm_v = $&pin_cm"
alter vcm dc = $&pin_cm
alter rlinep = 50
alter rlinen = 50

* LINE SWEEP AT MID-SCALE
* Steps of 1/12 of the top level, so the four PAM4 levels and zero are sweep points.
dc vdiff -0.4 0.4 0.0333333333333
let pin = v(padp) - v(padn)
let track = v(tp) - v(tn)
let hold = v(xcore.hp) - v(xcore.hn)
let out = v(outp) - v(outn)
wrdata line_sweep.txt pin track hold out

* TRIM BITS WITH THE LINE AT ZERO
alter vdiff dc = 0
dc vbits 0 8 1
let track = v(tp) - v(tn)
wrdata trim_sweep.txt track
.endc
.end
