pam4_th channel: start-up calibration with the line idle, then PAM4 sampled at symbol centres
.include $ROOT/spice/pam4_th.spice

* SUPPLY
vsupply vdd 0 {vdd}

* LINE
* 100 ohm differential source, 50 ohm a side, AC-coupled, 200 fF pads. Open-circuit levels
* -3 -1 1 3 x 133 mV differential give 400 mVppd across the terminated pins. Edges are 50 ps
* linear ramps (30 ps from 20 to 80%). Symbols 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 (every level
* after every level) repeat every 17 ns from 874.7 ns; idle before, while the logic calibrates.
vlinep linep 0 PWL(
+ 0.000n 0.00000 873.675n 0.00000 873.725n -0.20000 874.675n -0.20000 874.725n -0.20000 876.675n -0.20000
+ 876.725n -0.06667 877.675n -0.06667 877.725n -0.20000 878.675n -0.20000 878.725n 0.06667 879.675n 0.06667
+ 879.725n -0.20000 880.675n -0.20000 880.725n 0.20000 881.675n 0.20000 881.725n -0.06667 883.675n -0.06667
+ 883.725n 0.06667 884.675n 0.06667 884.725n -0.06667 885.675n -0.06667 885.725n 0.20000 886.675n 0.20000
+ 886.725n 0.06667 888.675n 0.06667 888.725n 0.20000 890.675n 0.20000 890.725n -0.20000 891.675n -0.20000
+ r=874.675n)
vlinen linen 0 PWL(
+ 0.000n 0.00000 873.675n 0.00000 873.725n 0.20000 874.675n 0.20000 874.725n 0.20000 876.675n 0.20000
+ 876.725n 0.06667 877.675n 0.06667 877.725n 0.20000 878.675n 0.20000 878.725n -0.06667 879.675n -0.06667
+ 879.725n 0.20000 880.675n 0.20000 880.725n -0.20000 881.675n -0.20000 881.725n 0.06667 883.675n 0.06667
+ 883.725n -0.06667 884.675n -0.06667 884.725n 0.06667 885.675n 0.06667 885.725n -0.20000 886.675n -0.20000
+ 886.725n -0.06667 888.675n -0.06667 888.725n -0.20000 890.675n -0.20000 890.725n 0.20000 891.675n 0.20000
+ r=874.675n)
rlinep linep srcp 50
rlinen linen srcn 50
ccouplep srcp padp 100n
ccouplen srcn padn 100n
cpadp padp 0 200f
cpadn padn 0 200f

* CLOCK AND CONTROL
* 100 MHz from 50 ohm with 100 ps edges. The clock driver delays the switch by about 70 ps at
* tt, so clk leads by that much and the switch opens at the centre of every tenth symbol.
vclock clocks 0 PULSE(0 {vdd} 9.93n 100p 100p 4.9n 10n)
rclock clocks clk 50
vreset resets 0 PWL(0 0 20n 0 20.1n {vdd})
rreset resets rst_n 1k
vrequest requests 0 0
rrequest requests cal_req 1k
vpowerdown powerdowns 0 0
rpowerdown powerdowns pd 1k

xdut vdd 0 padp padn clk rst_n cal_req pd outp outn cal_done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 pam4_th

* ADC
cadcp outp 0 500f
cadcn outn 0 500f

.csparam vhalf={vdd/2}
.csparam vsup={vdd}
.save v(outp) v(outn) v(linep) v(linen) v(cal_done) i(vsupply) v(xdut.tp) v(xdut.tn) v(xdut.phi)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)

.control
set num_threads=1

* FIXED MISMATCH
* One comparator input's threshold moved by 5 mV, which the swapped search must cancel.
let comparator_vth = @m.xdut.xcomparator.xminp.msky130_fd_pr__nfet_01v8[delvto] + 0.005
alter @m.xdut.xcomparator.xminp.msky130_fd_pr__nfet_01v8[delvto] = $&comparator_vth

tran 20p 1220n
let dout = v(outp) - v(outn)
let dline = v(linep) - v(linen)

* CALIBRATION
* A calibration that leaves more than the specification's 4 mV gives no cal_us, so it fails.
meas tran heldpre avg dout from=68.8n to=69.8n
let precal_mv = abs(heldpre) * 1000
echo "precal_mv = $&precal_mv"
meas tran heldidle avg dout from=865.5n to=869.5n
let residual_mv = abs(heldidle) * 1000
echo "residual_mv = $&residual_mv"
meas tran tdone when v(cal_done)=$&vhalf rise=1
let cal_us = (tdone - 20n) * 1e6
if residual_mv le 4
  echo "cal_us = $&cal_us"
end
meas tran cmtrack avg v(xdut.tp) from=861n to=864n
echo "track_cm_v = $&cmtrack"
let code = 0
let bit = 1
foreach node trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
  meas tran vtrim find v($node) at=860n
  if vtrim > vhalf
    let code = code + bit
  end
  let bit = bit * 2
end
echo "trim_code = $&code"

* SAMPLING INSTANT
* The switch should open at the symbol centre, 875.2 ns.
meas tran tphi when v(xdut.phi)=$&vhalf fall=1 td=870n
let sample_offset_ps = (tphi - 875.2n) * 1e12
echo "sample_offset_ps = $&sample_offset_ps"

* POWER
* Whole clock periods of the pattern, comparator idle.
meas tran isupply avg i(vsupply) from=885.2n to=1215.2n
let power_mw = -isupply * vsup * 1000
echo "power_mw = $&power_mw"

* HELD LEVELS
* The line's open-circuit level at each sampling instant, and the held output 3 ns into hold.
echo "# index vin index vheld" > held.txt
let count = 34
let k = 0
while k < count
  let tsample = 875.2e-9 + k * 10e-9
  let theld = tsample + 3e-9
  meas tran sin find dline at=$&tsample
  meas tran sout find dout at=$&theld
  echo "$&k $&sin $&k $&sout" >> held.txt
  let k = k + 1
end
.endc
.end
