pam4_th power-up: 1 us supply ramp, rst_n released at its end, line idle through its coupling capacitors
.include $ROOT/spice/pam4_th.spice

* SUPPLY
vsupply vdd 0 PWL(0 0 1u {vdd})

* LINE
* Idle, 50 ohm a side through 100 nF that start discharged, as at power-up, with 200 fF pads.
rlinep srcp 0 50
rlinen srcn 0 50
ccouplep srcp padp 100n
ccouplen srcn padn 100n
cpadp padp 0 200f
cpadn padn 0 200f

* CLOCK AND CONTROL
* The clock starts with the supply in range; rst_n is released at the end of the ramp.
vclock clocks 0 PULSE(0 {vdd} 1u 100p 100p 4.9n 10n)
rclock clocks clk 50
vreset resets 0 PWL(0 0 1u 0 1.0001u {vdd})
rreset resets rst_n 1k
vrequest requests 0 0
rrequest requests cal_req 1k
vpowerdown powerdowns 0 0
rpowerdown powerdowns pd 1k

xdut vdd 0 padp padn clk rst_n cal_req pd outp outn cal_done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 pam4_th
cadcp outp 0 500f
cadcn outn 0 500f

.csparam vhalf={vdd/2}
.save v(outp) v(outn) v(cal_done) v(padp) v(padn) v(xdut.bias_ok)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)

.control
set num_threads=1

* FIXED MISMATCH, AS IN THE CHANNEL BENCH
let comparator_vth = @m.xdut.xcomparator.xminp.msky130_fd_pr__nfet_01v8[delvto] + 0.005
alter @m.xdut.xcomparator.xminp.msky130_fd_pr__nfet_01v8[delvto] = $&comparator_vth

tran 20p 2.6u uic
let dout = v(outp) - v(outn)

meas tran tbias when v(xdut.bias_ok)=$&vhalf rise=1
let bias_ok_us = tbias * 1e6
echo "bias_ok_us = $&bias_ok_us"
meas tran tdone when v(cal_done)=$&vhalf rise=1
let cal_us = (tdone - 1u) * 1e6
echo "cal_us = $&cal_us"
meas tran pinrelease find v(padp) at=1u
meas tran pinend find v(padp) at=2.55u
echo "pin_cm_release_v = $&pinrelease"
echo "pin_cm_end_v = $&pinend"
meas tran heldend avg dout from=2.5856u to=2.5896u
let residual_mv = heldend * 1000
echo "residual_mv = $&residual_mv"
let code = 0
let bit = 1
foreach node trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
  meas tran vtrim find v($node) at=2.5u
  if vtrim > vhalf
    let code = code + bit
  end
  let bit = bit * 2
end
echo "trim_code = $&code"
.endc
.end
