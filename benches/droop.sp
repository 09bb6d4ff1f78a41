hold droop with the top level held and the input at the opposite level
* The slope is taken between the means of the first and last 0.5 ns of a window from 1.5 ns
* to 4.5 ns after phi falls, once the follower has settled.
* The line sits at the top PAM4 level (+200 mV across the pins) through ten track phases,
* the switch opens, and the line moves to the bottom level while the nodes hold. The first
* periods after the operating point carry the bias loop's recovery from the first clock edges,
* which slopes both hold nodes by as much as the leakage: the tenth hold is read instead.

.param vtop = 0.2
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 0 ibcg vbp bias_ok th_bias

* LINE, AC COUPLING AND PADS
vsp sp 0 pwl(0 0 0.2n 0 0.23n {vtop} 96n {vtop} 96.03n {-vtop})
vsn sn 0 pwl(0 0 0.2n 0 0.23n {-vtop} 96n {-vtop} 96.03n {vtop})
rsp sp spr 50
rsn sn snr 50
ccp spr inp 100n
ccn snr inn 100n
cpadp inp 0 200f
cpadn inn 0 200f

* CLOCK: 100 MHz, 80 ps edges, falls at 5.5 ns and every 10 ns after
vclk clks 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rclk clks clk 50

* SIGNAL PATH
xin vdd 0 0 inp inn tp tn ibcg th_inbuf
xclk vdd 0 0 clk phi phib th_clkdrv
xcore vdd 0 tp tn phi phib vbp outp outn th_core
* ROUTES BETWEEN THE CELLS: the estimated loads of pam4_th (spice/th_routes.spice)
.include $ROOT/spice/th_routes.spice
xroutes 0 inp inn tp tn phi phib outp outn vbp clk th_routes

* TRIM DAC AT MID SCALE (128), AND LOADS
vt0 t0 0 0
vt7 t7 0 {vdd}
xdac vdd 0 vbp t0 t0 t0 t0 t0 t0 t0 t7 tp tn th_dac
cloadp outp 0 500f
cloadn outn 0 500f

.save v(xcore.hp) v(xcore.hn) v(phi) v(tp) v(tn)
.control
set num_threads=1
tran 2p 100.2n 0 10p
meas tran tfall when v(phi)=0.9 fall=10
meas tran hp_held find v(xcore.hp) at=96n
meas tran hn_held find v(xcore.hn) at=96n
let t1 = tfall + 1.5e-9
let t2 = tfall + 2.0e-9
let t3 = tfall + 4.0e-9
let t4 = tfall + 4.5e-9
meas tran hp_a avg v(xcore.hp) from=$&t1 to=$&t2
meas tran hp_b avg v(xcore.hp) from=$&t3 to=$&t4
meas tran hn_a avg v(xcore.hn) from=$&t1 to=$&t2
meas tran hn_b avg v(xcore.hn) from=$&t3 to=$&t4
let sp = abs(hp_b - hp_a) / 2.5
let sn = abs(hn_b - hn_a) / 2.5
let droop_p = sp * 1e6
let droop_n = sn * 1e6
let droop = max(droop_p, droop_n)
echo "droop_hp_uv_ns = $&droop_p"
echo "droop_hn_uv_ns = $&droop_n"
echo "droop_uv_ns = $&droop"
.endc
.end
