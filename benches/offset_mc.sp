pam4_th offset_mc: reset, the two searches on transistors with the line idle, each decision with the output it saw
.include $ROOT/spice/pam4_th.spice

* SUPPLY
vsupply vdd 0 {vdd}

* LINE
* Idle: 100 ohm differential source at 0 V, AC-coupled, 200 fF pads.
rlinep srcp 0 50
rlinen srcn 0 50
ccouplep srcp padp 100n
ccouplen srcn padn 100n
cpadp padp 0 200f
cpadn padn 0 200f

* CLOCK AND CONTROL
* 100 MHz from 50 ohm with 100 ps edges, rising at 9.93 ns + k x 10 ns as in the channel.
* rst_n is released at 20 ns; the logic then decides on the rising edges 40 ns apart.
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
.save i(vsupply) v(outp) v(outn) v(cal_done) v(xdut.comp_en) v(xdut.comp_q) v(xdut.swap)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)

.control
set num_threads=1
tran 100p 825n
let dout = v(outp) - v(outn)

* BEFORE CALIBRATION
* Mid-scale trim, the last hold before the logic leaves reset and sets its first trial.
meas tran heldpre avg dout from=68.8n to=69.8n
let precal_out_mv = heldpre * 1000
echo "precal_out_mv = $&precal_out_mv"

* SUPPLY POWER
* Comparator idle, mid-scale trim. A bias reference resting in its low-current state shows here.
meas tran isupply avg i(vsupply) from=40n to=68n
let supply_mw = -isupply * vsup * 1000
echo "supply_mw = $&supply_mw"

* CALIBRATION DONE
* A sample whose bias stays in its low state never raises cal_done: it prints neither figure.
meas tran donemax max v(cal_done) from=20n to=825n
if donemax > vhalf
  meas tran tdone when v(cal_done)=$&vhalf rise=1
  let cal_us = (tdone - 20n) * 1e6
  echo "cal_us = $&cal_us"

* RESIDUAL
* Late in the third hold after cal_done, where the ADC reads.
  let tedge = 9.93n + 10n * floor((tdone - 9.93n) / 10n)
  let tfrom = tedge + 28.8n
  let tto = tedge + 29.8n
  if tto < 825n
    meas tran heldpost avg dout from=$&tfrom to=$&tto
    let final_out_mv = heldpost * 1000
    echo "final_out_mv = $&final_out_mv"
  end

* TRIM CODE
  let code = 0
  let bit = 1
  foreach node trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
    meas tran vtrim find v($node) at=$&tto
    if vtrim > vhalf
      let code = code + bit
    end
    let bit = bit * 2
  end
  echo "trim_code = $&code"

* DECISIONS
* The logic registers a decision on the rising edges 4, 8 ... 56 cycles after comp_en rose. The
* comparator made it as the clock rose one cycle earlier, on outp - outn at the end of that hold:
* the output is read over the last nanosecond of that hold, where the residual is read, with the
* code in force then. One line per decision: search, step, code, output in mV, comp_q.
  meas tran tenable when v(xdut.comp_en)=$&vhalf rise=1
  let tstart = 9.93n + 10n * floor((tenable - 9.93n) / 10n)
  echo "# search step code out_mv q" > decisions.txt
  let search = 1
  while search < 3
    let step = 1
    while step < 8
      let tdecide = tstart + 40n * (step + 7 * (search - 1))
      let tfrom = tdecide - 11.2n
      let tto = tdecide - 10.2n
      meas tran vheld avg dout from=$&tfrom to=$&tto
      let out_mv = vheld * 1000
      let tq = tdecide - 0.05n
      meas tran vq find v(xdut.comp_q) at=$&tq
      let q = vq gt vhalf
      let code = 0
      let bit = 1
      foreach node trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
        meas tran vtrim find v($node) at=$&tto
        if vtrim > vhalf
          let code = code + bit
        end
        let bit = bit * 2
      end
      echo "$&search $&step $&code $&out_mv $&q" >> decisions.txt
      let step = step + 1
    end
    let search = search + 1
  end
end
.endc
.end
