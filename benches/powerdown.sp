pam4_th power-down: supply current with clk running, then pd falls and the IP wakes and calibrates
.include $ROOT/spice/pam4_th.spice

* SUPPLY
vsupply vdd 0 {vdd}

* LINE
* Idle: 100 ohm differential source at 0 V, AC-coupled, 200 fF pads. The operating point is
* taken in power-down, so the coupling capacitors start charged to the pins' power-down level,
* as after a long power-down.
rlinep srcp 0 50
rlinen srcn 0 50
ccouplep srcp padp 100n
ccouplen srcn padn 100n
cpadp padp 0 200f
cpadn padn 0 200f

* CLOCK AND CONTROL
* 100 MHz from 50 ohm with 100 ps edges, running throughout. rst_n is released at 20 ns with
* pd high; pd falls at 300 ns through 1 kohm with a 1 ns edge.
vclock clocks 0 PULSE(0 {vdd} 9.93n 100p 100p 4.9n 10n)
rclock clocks clk 50
vreset resets 0 PWL(0 0 20n 0 20.1n {vdd})
rreset resets rst_n 1k
vrequest requests 0 0
rrequest requests cal_req 1k
vpowerdown powerdowns 0 PWL(0 {vdd} 300n {vdd} 301n 0)
rpowerdown powerdowns pd 1k

xdut vdd 0 padp padn clk rst_n cal_req pd outp outn cal_done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 pam4_th

* ADC
cadcp outp 0 500f
cadcn outn 0 500f

* Gear: the bias's start-up after pd's fall stops the trapezoidal rule at ff, 125 C
* (timestep too small at 1.03 us).
.options method=gear

.csparam vhalf={vdd/2}
.save i(vsupply) v(outp) v(outn) v(padp) v(padn) v(cal_done) v(xdut.bias_ok) v(xdut.phi)

.control
set num_threads=1
tran 100p 2000n

* POWER-DOWN
* Whole clock periods, well after reset and the logic's clock gate have settled.
meas tran isupply avg i(vsupply) from=150.2n to=290.2n
let pd_current_ua = -isupply * 1e6
echo "pd_current_ua = $&pd_current_ua"
meas tran outp_rest avg v(outp) from=150.2n to=290.2n
meas tran outn_rest avg v(outn) from=150.2n to=290.2n
meas tran pins_rest avg v(padp) from=150.2n to=290.2n
meas tran phi_high max v(xdut.phi) from=150.2n to=290.2n
echo "pd_outp_v = $&outp_rest"
echo "pd_outn_v = $&outn_rest"
echo "pd_pin_v = $&pins_rest"
echo "pd_phi_max_v = $&phi_high"

* WAKE
* pd's fall to cal_done; a wake that never calibrates leaves no crossing and fails the bench.
meas tran tbias when v(xdut.bias_ok)=$&vhalf rise=1 td=301n
meas tran tdone when v(cal_done)=$&vhalf rise=1 td=301n
let wake_bias_us = (tbias - 300.5n) * 1e6
let wake_us = (tdone - 300.5n) * 1e6
echo "wake_bias_us = $&wake_bias_us"
echo "wake_us = $&wake_us"
meas tran pins_wake avg v(padp) from=1990n to=2000n
echo "wake_pin_v = $&pins_wake"
.endc
.end
