hold droop of the core alone, top level held and the input at the opposite level
* The slope is taken between the means of the first and last 0.5 ns of a window from 1.5 ns
* to 4.5 ns after phi falls, once the follower has settled. The tenth hold is read, because the
* bias node recovers from the first clock edges over several periods and slopes both hold nodes.
* tp and tn come from level sources through the buffer's output: 80 ohm, with 150 fF for the
* common-gate drain, the DAC outputs and the wire. Their common mode of 0.36 vdd is the buffer's
* at 1.98 V and about 0.1 V above it at 1.62 V. The top PAM4 level is 200 mV across tp and tn.
.param cm = {0.36 * vdd}
.param step = 0.1
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8

* SUPPLY
vdd vdd 0 {vdd}

* TOP BIAS: a kit pfet diode of eight top fingers, fed from a kit poly resistor
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xrbias vbp 0 0 sky130_fd_pr__res_high_po W=1 L=90

* INPUT: buffer output levels, 30 ps edges, through the buffer's output impedance
vsp sp 0 pwl(0 {cm+step} 96n {cm+step} 96.03n {cm-step})
vsn sn 0 pwl(0 {cm-step} 96n {cm-step} 96.03n {cm+step})
rsourcep sp tp 80
rsourcen sn tn 80
csourcep tp 0 150f
csourcen tn 0 150f

* CLOCK: 100 MHz, 80 ps edges, through the product's own driver (schematic); phi falls near
* 5.75 ns and every 10 ns after. The pedestal settles through the window, and how far depends on
* when phib rises against phi, so a driver with that cell's skew at each corner is used.
.include $ROOT/build/xschem/th_clkdrv.spice
vclk clks 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rclk clks clk 50
xclk vdd 0 0 clk phi phib th_clkdrv

* CORE AND ADC LOADS
xdut vdd 0 tp tn phi phib vbp outp outn th_core
cloadp outp 0 500f
cloadn outn 0 500f

.save v(xdut.hp) v(xdut.hn) v(phi) v(vbp) v(outp) v(outn) i(vdd)
.control
set num_threads=1
tran 2p 100.2n 0 10p
meas tran tfall when v(phi)=0.9 fall=10
meas tran itop avg i(vdd) from=92n to=95n
let t1 = tfall + 1.5e-9
let t2 = tfall + 2.0e-9
let t3 = tfall + 4.0e-9
let t4 = tfall + 4.5e-9
meas tran hp_a avg v(xdut.hp) from=$&t1 to=$&t2
meas tran hp_b avg v(xdut.hp) from=$&t3 to=$&t4
meas tran hn_a avg v(xdut.hn) from=$&t1 to=$&t2
meas tran hn_b avg v(xdut.hn) from=$&t3 to=$&t4
let droop_p = abs(hp_b - hp_a) / 2.5 * 1e6
let droop_n = abs(hn_b - hn_a) / 2.5 * 1e6
let droop = max(droop_p, droop_n)
let supply_ma = -itop * 1e3
echo "supply_ma = $&supply_ma"
echo "droop_hp_uv_ns = $&droop_p"
echo "droop_hn_uv_ns = $&droop_n"
echo "droop_uv_ns = $&droop"
.endc
.end
