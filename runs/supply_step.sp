pam4_th trim held across the supply range: calibrated at 1.98 V, read again at 1.62 V
.include $ROOT/spice/pam4_th.spice

* SUPPLY
* 1.98 V through the calibration, then down to 1.62 V in 100 ns with no new request.
vsupply vdd 0 PWL(0 1.98 1u 1.98 1.1u 1.62)

* LINE
* Idle through the coupling capacitors and pads, settled at the operating point.
rlinep srcp 0 50
rlinen srcn 0 50
ccouplep srcp padp 100n
ccouplen srcn padn 100n
cpadp padp 0 200f
cpadn padn 0 200f

* CLOCK AND CONTROL
* The clock swings to 1.8 V, inside the supply range, from 50 ohm with 100 ps edges.
vclock clocks 0 PULSE(0 1.8 9.93n 100p 100p 4.9n 10n)
rclock clocks clk 50
vreset resets 0 PWL(0 0 100n 0 100.1n 1.8)
rreset resets rst_n 1k
vrequest requests 0 0
rrequest requests cal_req 1k
vpowerdown powerdowns 0 0
rpowerdown powerdowns pd 1k

xdut vdd 0 padp padn clk rst_n cal_req pd outp outn cal_done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 pam4_th
cadcp outp 0 500f
cadcn outn 0 500f

.save v(outp) v(outn) v(cal_done)

.control
set num_threads=1

* FIXED MISMATCH, AS IN THE CHANNEL BENCH
let comparator_vth = @m.xdut.xcomparator.xminp.msky130_fd_pr__nfet_01v8[delvto] + 0.005
alter @m.xdut.xcomparator.xminp.msky130_fd_pr__nfet_01v8[delvto] = $&comparator_vth

tran 20p 1.45u
let dout = v(outp) - v(outn)
meas tran tdone when v(cal_done)=0.9 rise=1
let cal_us = (tdone - 100n) * 1e6
echo "cal_us = $&cal_us"
meas tran heldhigh avg dout from=955.5n to=959.5n
meas tran heldlow avg dout from=1435.5n to=1439.5n
let residual_198_mv = heldhigh * 1000
let residual_162_mv = heldlow * 1000
let shift_mv = (heldlow - heldhigh) * 1000
echo "residual_198_mv = $&residual_198_mv"
echo "residual_162_mv = $&residual_162_mv"
echo "shift_mv = $&shift_mv"
.endc
.end
