th_comp: offset in both swap states, resolve time and idle power

.param cm = 1.0
.param rsource = 250

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK, 100 MHz through 50 ohm
* Low first, so the comparator starts in reset; it strobes as the clock rises at 5, 15 and 25 ns.
vclock clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclock clk_source clk 50

* CONTROLS
venable en_source 0 pwl(0 {vdd} 31n {vdd} 31.1n 0)
renable en_source en 1k
vswap swap_source 0 0
rswap swap_source swap 1k

* INPUT
* Each side from the follower's output impedance with the ADC's 500 fF, as outp and outn drive
* it. The search sets vdiff; vstep adds -2 mV from 21 ns for the resolve time.
vdiff vd 0 0
vstep vs 0 pwl(0 0 21n 0 21.1n -2m)
binp inp_source 0 v = {cm} + (v(vd) + v(vs))/2
binn inn_source 0 v = {cm} - (v(vd) + v(vs))/2
rinp inp_source inp {rsource}
rinn inn_source inn {rsource}
cinp inp 0 500f
cinn inn 0 500f

xdut vdd vss inp inn swap clk en q th_comp
cq q 0 10f

.ic v(q)=0 v(xdut.qb)={vdd}
.csparam half = {vdd/2}
.csparam supply = {vdd}

.control
set num_threads=1
save v(q)

* OFFSET IN EACH SWAP STATE
* The decision of the second strobe, at a static input, bisected over +-64 mV to 0.03 mV.
* A threshold outside the range prints nothing. Every vector that outlives one transient is
* made before the first one, so that it stays in the constant plot.
let found = 0
let state = 0
let vswap = 0
let decision_low = 0
let decision_high = 0
let decision_middle = 0
let low = 0
let high = 0
let middle = 0
let k = 0
let offset_mv = 0
let offset_swapped_mv = 0
let q_straight = 0
let q_swapped = 0
let vresolve = 0
while state < 2
  let vswap = state * supply
  alter vswap dc = $&vswap
  alter vdiff dc = -64m
  tran 20p 20n
  meas tran qlow find v(q) at=19.8n
  let decision_low = qlow gt half
  alter vdiff dc = 64m
  tran 20p 20n
  meas tran qhigh find v(q) at=19.8n
  let decision_high = qhigh gt half
  let low = -64m
  let high = 64m
  if decision_low ne decision_high
    let k = 0
    while k < 12
      let middle = (low + high) / 2
      alter vdiff dc = $&middle
      tran 20p 20n
      meas tran qmiddle find v(q) at=19.8n
      let decision_middle = qmiddle gt half
      if decision_middle eq decision_low
        let low = middle
      else
        let high = middle
      end
      let k = k + 1
      destroy all
    end
    if state = 0
      let offset_mv = (low + high) / 2 * 1000
      let q_straight = decision_low
      echo "offset_mv = $&offset_mv"
    else
      let offset_swapped_mv = (low + high) / 2 * 1000
      let q_swapped = decision_low
      echo "offset_swapped_mv = $&offset_swapped_mv"
    end
    let found = found + 1
  end
  destroy all
  let state = state + 1
end
if found = 2
  let swap_error_mv = abs(offset_mv + offset_swapped_mv)
  echo "swap_error_mv = $&swap_error_mv"
  let swap_ok = q_straight ne q_swapped
  echo "swap_ok = $&swap_ok"
end

* RESOLVE TIME AND IDLE POWER
* Swap low, 1 mV above the threshold, then 1 mV below from 21 ns; en falls at 31 ns.
alter vswap dc = 0
if found = 2
  let vresolve = offset_mv / 1000 + 1m
end
alter vdiff dc = $&vresolve
save v(q) v(clk) v(xdut.strobe) i(vsupply)
tran 20p 250n
meas tran tclock when v(clk)=half rise=1 td=22n
meas tran tstrobe when v(xdut.strobe)=half rise=1 td=22n
meas tran qlast find v(q) at=29.8n
meas tran qprevious find v(q) at=19.8n
if found = 2
  if (qlast gt half) ne (qprevious gt half)
    meas tran tq when v(q)=half cross=1 td=22n
    let resolve_ns = (tq - tstrobe) * 1e9
    echo "resolve_ns = $&resolve_ns"
  end
end
let strobe_ns = (tstrobe - tclock) * 1e9
echo "strobe_ns = $&strobe_ns"
meas tran idle_current avg i(vsupply) from=50n to=250n
let idle_uw = -idle_current * supply * 1e6
echo "idle_uw = $&idle_uw"
.endc
.end
