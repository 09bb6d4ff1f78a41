pam4_th calibration: reset, the two searches with the line idle, the residual read late in hold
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

xdut vdd 0 padp padn clk rst_n cal_req outp outn cal_done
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
tran 100p 850n
let dout = v(outp) - v(outn)

* BEFORE CALIBRATION
* Mid-scale trim, the last hold before the logic leaves reset and sets its first trial.
meas tran heldpre avg dout from=68.8n to=69.8n
let precal_mv = abs(heldpre) * 1000
echo "precal_mv = $&precal_mv"

* SUPPLY POWER
* Comparator idle, mid-scale trim. A bias reference resting in its low-current state shows here.
meas tran isupply avg i(vsupply) from=40n to=68n
let supply_mw = -isupply * vsup * 1000
echo "supply_mw = $&supply_mw"

* CALIBRATION DONE
* A sample whose bias stays in its low state never raises cal_done: it prints neither figure.
meas tran donemax max v(cal_done) from=20n to=850n
if donemax > vhalf
  meas tran tdone when v(cal_done)=$&vhalf rise=1
  let cal_us = (tdone - 20n) * 1e6
  echo "cal_us = $&cal_us"

* RESIDUAL
* Late in the third hold after cal_done, where the ADC reads.
  let tedge = 9.93n + 10n * floor((tdone - 9.93n) / 10n)
  let tfrom = tedge + 28.8n
  let tto = tedge + 29.8n
  if tto < 850n
    meas tran heldpost avg dout from=$&tfrom to=$&tto
    let residual_mv = abs(heldpost) * 1000
    echo "residual_mv = $&residual_mv"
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

* SWITCHING THRESHOLD OF EACH SEARCH
* The logic registers a decision on the rising edges 4, 8 ... 56 cycles after comp_en rose. The
* comparator made it as the clock rose one cycle earlier, on outp - outn at the end of that hold.
* Each search's threshold is the middle of the closest pair of held values decided either way.
  meas tran tenable when v(xdut.comp_en)=$&vhalf rise=1
  let tstart = 9.93n + 10n * floor((tenable - 9.93n) / 10n)
  let search = 1
  while search < 3
    let below = -1
    let above = 1
    let step = 1
    while step < 8
      let tdecide = tstart + 40n * (step + 7 * (search - 1))
      let theld = tdecide - 10.2n
      let tq = tdecide - 0.05n
      meas tran vheld find dout at=$&theld
      meas tran vq find v(xdut.comp_q) at=$&tq
      let high = vq gt vhalf
      if search = 2
        let high = 1 - high
      end
      if high
        if vheld < above
          let above = vheld
        end
      else
        if vheld > below
          let below = vheld
        end
      end
      let step = step + 1
    end
    if (below > -1) and (above < 1)
      let threshold_mv = (below + above) / 2 * 1000
      if search = 1
        echo "search1_mv = $&threshold_mv"
      else
        echo "search2_mv = $&threshold_mv"
      end
    end
    let search = search + 1
  end
end
.endc
.end
