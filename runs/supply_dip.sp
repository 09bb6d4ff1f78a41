pam4_th supply dip: calibrated at 1.8 V, the supply dips to 1.3 V for 1 us, bias_ok drops and a calibration follows
.include $ROOT/spice/pam4_th.spice

* SUPPLY
* 1.8 V through the first calibration, down to 1.3 V in 50 ns at 1.0 us, back at 2.05 us.
vsupply vdd 0 PWL(0 1.8 1.0u 1.8 1.05u 1.3 2.0u 1.3 2.05u 1.8)

* LINE
* Idle through the coupling capacitors and pads, settled at the operating point.
rlinep srcp 0 50
rlinen srcn 0 50
ccouplep srcp padp 100n
ccouplen srcn padn 100n
cpadp padp 0 200f
cpadn padn 0 200f

* CLOCK AND CONTROL
* The clock swings with the supply from 50 ohm with 100 ps edges.
vclock clocks 0 PULSE(0 1.3 9.93n 100p 100p 4.9n 10n)
rclock clocks clk 50
vreset resets 0 PWL(0 0 20n 0 20.1n 1.3)
rreset resets rst_n 1k
vrequest requests 0 0
rrequest requests cal_req 1k
vpowerdown powerdowns 0 0
rpowerdown powerdowns pd 1k

xdut vdd 0 padp padn clk rst_n cal_req pd outp outn cal_done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 pam4_th
cadcp outp 0 500f
cadcn outn 0 500f

.save v(outp) v(outn) v(cal_done) v(xdut.bias_ok) v(vdd)

.control
set num_threads=1
tran 20p 3.2u
let dout = v(outp) - v(outn)

* FIRST CALIBRATION, THE DIP, THE SECOND
meas tran tdone1 when v(cal_done)=0.65 rise=1
meas tran tdrop when v(xdut.bias_ok)=0.65 fall=1 td=1.0u
meas tran tlost when v(cal_done)=0.65 fall=1 td=1.0u
meas tran tback when v(xdut.bias_ok)=0.9 rise=1 td=2.0u
meas tran tdone2 when v(cal_done)=0.9 rise=1 td=2.05u
meas tran vdrop find v(vdd) at=$&tdrop
let cal1_us = (tdone1 - 20n) * 1e6
let ok_drop_v = vdrop
let ok_back_us = (tback - 2.05u) * 1e6
let recal_us = (tdone2 - 2.05u) * 1e6
echo "cal1_us = $&cal1_us"
echo "ok_drop_vdd_v = $&ok_drop_v"
echo "ok_back_us = $&ok_back_us"
echo "recal_us = $&recal_us"
meas tran held1 avg dout from=955.5n to=959.5n
meas tran held2 avg dout from=3165.5n to=3169.5n
let residual1_mv = held1 * 1000
let residual2_mv = held2 * 1000
echo "residual1_mv = $&residual1_mv"
echo "residual2_mv = $&residual2_mv"
.endc
.end
