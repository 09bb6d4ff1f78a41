model agreement: the whole pam4_th on transistors at the reset trim, PAM4 sampled at symbol centres
* rst_n stays low, so th_cal holds the trim at mid-scale (128) and the comparator is idle. The
* line and clock are the channel bench's, 1540 ns earlier, so the first opening comes 15.2 ns
* after the operating point. Each held sample moves by about 0.18 mV from one round of the
* pattern to the next, the coupling's drift under the pattern's mean; the first one by 0.36 mV.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/pam4_th.spice

* SUPPLY
vsupply vdd 0 {vdd}

* LINE
* 100 ohm differential source, 50 ohm a side, AC-coupled, 200 fF pads. Open-circuit levels
* -3 -1 1 3 x 133 mV differential give 400 mVppd across the terminated pins. Edges are 50 ps
* linear ramps. Symbols 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 repeat every 17 ns from 14.7 ns.
vlinep linep 0 PWL(
+ 0.000n 0.00000 13.675n 0.00000 13.725n -0.20000 14.675n -0.20000 14.725n -0.20000 16.675n -0.20000
+ 16.725n -0.06667 17.675n -0.06667 17.725n -0.20000 18.675n -0.20000 18.725n 0.06667 19.675n 0.06667
+ 19.725n -0.20000 20.675n -0.20000 20.725n 0.20000 21.675n 0.20000 21.725n -0.06667 23.675n -0.06667
+ 23.725n 0.06667 24.675n 0.06667 24.725n -0.06667 25.675n -0.06667 25.725n 0.20000 26.675n 0.20000
+ 26.725n 0.06667 28.675n 0.06667 28.725n 0.20000 30.675n 0.20000 30.725n -0.20000 31.675n -0.20000
+ r=14.675n)
vlinen linen 0 PWL(
+ 0.000n 0.00000 13.675n 0.00000 13.725n 0.20000 14.675n 0.20000 14.725n 0.20000 16.675n 0.20000
+ 16.725n 0.06667 17.675n 0.06667 17.725n 0.20000 18.675n 0.20000 18.725n -0.06667 19.675n -0.06667
+ 19.725n 0.20000 20.675n 0.20000 20.725n -0.20000 21.675n -0.20000 21.725n 0.06667 23.675n 0.06667
+ 23.725n -0.06667 24.675n -0.06667 24.725n 0.06667 25.675n 0.06667 25.725n -0.20000 26.675n -0.20000
+ 26.725n -0.06667 28.675n -0.06667 28.725n -0.20000 30.675n -0.20000 30.725n 0.20000 31.675n 0.20000
+ r=14.675n)
rlinep linep srcp 50
rlinen linen srcn 50
ccouplep srcp padp 100n
ccouplen srcn padn 100n
cpadp padp 0 200f
cpadn padn 0 200f

* CLOCK AND CONTROL
vclock clocks 0 PULSE(0 {vdd} 9.93n 100p 100p 4.9n 10n)
rclock clocks clk 50
vreset resets 0 0
rreset resets rst_n 1k
vrequest requests 0 0
rrequest requests cal_req 1k
vpowerdown powerdowns 0 0
rpowerdown powerdowns pd 1k

xdut vdd 0 padp padn clk rst_n cal_req pd outp outn cal_done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 pam4_th

* COUPLING AT THE OPERATING POINT
* The logic drives mid-scale only 1.3 ns into the run, so the operating point sees trim 0, and
* the coupling capacitors would keep that state's pin offset (about 2 mV) for their 10 us time
* constant. The operating point holds both pins at their own common mode instead (pin_cm_v of
* dc.sp, filled in by benches/model.py), so the capacitors start with no differential charge: the
* line then meets the pins as in dc.sp, around their own common mode with no offset of its own.
.param pin_cm = $PIN_CM
.ic v(padp)={pin_cm} v(padn)={pin_cm}

* ADC
cadcp outp 0 500f
cadcn outn 0 500f

.csparam vhalf={vdd/2}
.save v(outp) v(outn) v(linep) v(linen)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)

.control
set num_threads=1

* A 20 ps step, as in the channel bench: 30 ps and 50 ps move the mean levels by up to 0.24 mV.
tran 20p 348.5n
let dout = v(outp) - v(outn)
let dline = v(linep) - v(linen)

* TRIM IN FORCE
let code = 0
let bit = 1
foreach node trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
  meas tran vtrim find v($node) at=345n
  if vtrim > vhalf
    let code = code + bit
  end
  let bit = bit * 2
end
echo "trim_code = $&code"

* HELD LEVELS
* The line's open-circuit level at each sampling instant, and the held output 3 ns into hold.
echo "# index vin index vheld" > held.txt
let count = 34
let k = 0
while k < count
  let tsample = 15.2e-9 + k * 10e-9
  let theld = tsample + 3e-9
  meas tran sin find dline at=$&tsample
  meas tran sout find dout at=$&theld
  echo "$&k $&sin $&k $&sout" >> held.txt
  let k = k + 1
end
.endc
.end
