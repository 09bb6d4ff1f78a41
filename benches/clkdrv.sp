pam4_th clock driver: switch-gate edges, phib skew and power into the real core
* The driver has its own supply source, so its power is read apart from the core's.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vddclk vddc 0 {vdd}
xbias vdd 0 0 ibcg vbp bias_ok th_bias

* CLOCK: 100 MHz from 50 ohm with 100 ps edges
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clks clk 50
xclk vddc 0 0 clk phi phib th_clkdrv

* CORE AS THE LOAD, TRACK NODES HELD AT THE TRACK COMMON MODE THROUGH 80 OHM
vcm cm 0 0.45
rtp cm tp 80
rtn cm tn 80
xcore vdd 0 tp tn phi phib vbp outp outn th_core
* ROUTES BETWEEN THE CELLS: the estimated loads of pam4_th (spice/th_routes.spice)
.include $ROOT/spice/th_routes.spice
* No line in this deck: the pins' routes go to ground.
xroutes 0 0 0 tp tn phi phib outp outn vbp clk th_routes
cloadp outp 0 500f
cloadn outn 0 500f

.csparam vsup={vdd}
.save v(phi) v(phib) i(vddclk)
.control
set num_threads=1
tran 1p 32n
let v10 = 0.1 * vsup
let v50 = 0.5 * vsup
let v90 = 0.9 * vsup
meas tran f90 when v(phi)=$&v90 fall=2
meas tran f10 when v(phi)=$&v10 fall=2
meas tran r10 when v(phi)=$&v10 rise=2
meas tran r90 when v(phi)=$&v90 rise=2
meas tran b10 when v(phib)=$&v10 rise=2
meas tran b90 when v(phib)=$&v90 rise=2
meas tran phifall when v(phi)=$&v50 fall=2
meas tran phibrise when v(phib)=$&v50 rise=2
meas tran iclk avg i(vddclk) from=11n to=31n
let phi_fall_ps = (f10 - f90) * 1e12
let phi_rise_ps = (r90 - r10) * 1e12
let phib_rise_ps = (b90 - b10) * 1e12
let skew_ps = (phibrise - phifall) * 1e12
let power_mw = -iclk * vsup * 1000
echo "phi_fall_ps = $&phi_fall_ps"
echo "phi_rise_ps = $&phi_rise_ps"
echo "phib_rise_ps = $&phib_rise_ps"
echo "skew_ps = $&skew_ps"
echo "power_mw = $&power_mw"
.endc
.end
