th_comp: offset, resolve time, idle power and swap

.param cm = 1.15
.param rsource = 300

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK, 100 MHz through 50 ohm
vclock clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clk_source clk 50

* CONTROLS
venable en_source 0 pwl(0 {vdd} 1301n {vdd} 1301.1n 0)
renable en_source en 1k
vswap swap_source 0 pwl(0 0 1061n 0 1061.1n {vdd} 1121n {vdd} 1121.1n 0)
rswap swap_source swap 1k

* INPUT, differential vd around cm, source impedance and 500 fF per side
vdiff vd 0 pwl(0 -3m 20n -3m 1020n 3m 1021n 5m 1091n 5m 1091.1n -5m 1121n -5m 1121.1n 1m
+ 1131n 1m 1131.1n -1m 1141n -1m 1141.1n 1m 1151n 1m 1151.1n -1m)
binp inp_source 0 v = {cm} + v(vd)/2
binn inn_source 0 v = {cm} - v(vd)/2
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
save v(q) v(inp) v(inn) v(clk) v(xdut.strobe) i(vsupply)
tran 20p 1560n
let vdin = v(inp) - v(inn)
meas tran tflip when v(q)=half rise=1 td=25n
meas tran offset_v find vdin at=tflip
let offset_mv = offset_v*1000
meas tran qstraight find v(q) at=1059n
meas tran qswapped find v(q) at=1089n
meas tran qswapneg find v(q) at=1119n
let swap_ok = (qstraight gt half) and (qswapped lt half) and (qswapneg gt half)
meas tran tclkfall when v(clk)=half fall=1 td=1132n
meas tran tstrobe1 when v(xdut.strobe)=half rise=1 td=1132n
meas tran tq1 when v(q)=half fall=1 td=1132n
meas tran tstrobe2 when v(xdut.strobe)=half rise=1 td=1142n
meas tran tq2 when v(q)=half rise=1 td=1142n
let strobe_ns = (tstrobe1 - tclkfall)*1e9
let resolve1 = (tq1 - tstrobe1)*1e9
let resolve2 = (tq2 - tstrobe2)*1e9
let resolve_ns = max(resolve1, resolve2)
meas tran idle_current avg i(vsupply) from=1350n to=1550n
let idle_uw = -idle_current*supply*1e6
echo "offset_mv = $&offset_mv"
echo "resolve_ns = $&resolve_ns"
echo "strobe_ns = $&strobe_ns"
echo "idle_uw = $&idle_uw"
echo "swap_ok = $&swap_ok"
.endc
.end
