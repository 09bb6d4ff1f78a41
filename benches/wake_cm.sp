offset error of a calibration right after wake: the pins' power-down level against their running level
* The line is AC-coupled through about 100 nF, so after pd falls the pins keep their power-down
* level for tens of microseconds while the calibration takes one. The error is the step of the
* pins' common mode at wake times the held output's sensitivity to that common mode.
* Operating points give the two levels (pins free); the sensitivity comes from two short runs
* with the pins held through 50 ohm 50 mV above and below their running level, as the charged
* coupling capacitors hold them, read late in the fourth hold, where the calibration reads.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pds 0 dc 0
rpd pds pd 1k
xbias vdd 0 pd ibcg vbp bias_ok th_bias

* PINS: a common-mode source behind 50 ohm a side, the line idle
vline line 0 dc {0.76*vdd}
rlinep line inp 50
rlinen line inn 50
cpadp inp 0 200f
cpadn inn 0 200f

* CLOCK: 100 MHz, 80 ps edges, high at the operating point, falling at 5 ns + k x 10 ns
vclk clks 0 pulse({vdd} 0 5n 80p 80p 4.92n 10n)
rclk clks clk 50

* SIGNAL PATH, DAC AT MID SCALE (128), COMPARATOR IDLE AND ADC AS LOADS
xin vdd 0 pd inp inn tp tn ibcg th_inbuf
xclk vdd 0 pd clk phi phib th_clkdrv
xcore vdd 0 tp tn phi phib vbp outp outn th_core
* ROUTES BETWEEN THE CELLS: the estimated loads of pam4_th (spice/th_routes.spice)
.include $ROOT/spice/th_routes.spice
xroutes 0 inp inn tp tn phi phib outp outn vbp clk th_routes
vt0 t0 0 0
vt7 t7 0 {vdd}
xdac vdd 0 vbp t0 t0 t0 t0 t0 t0 t0 t7 tp tn th_dac
xcomp vdd 0 outp outn t0 clk t0 q th_comp
cloadp outp 0 500f
cloadn outn 0 500f

.csparam vsup={vdd}
.save v(outp) v(outn) v(phi) v(inp) v(inn)

.control
set num_threads=1

* LEVELS: pins free, in power-down and running
alter rlinep = 1e12
alter rlinen = 1e12
alter vpd dc = $&vsup
op
let cm_pd = (v(inp) + v(inn)) / 2
set cm_pd = "$&cm_pd"
alter vpd dc = 0
op
let cm_run = (v(inp) + v(inn)) / 2
let cm_step_mv = ($cm_pd - cm_run) * 1000
set cm_run = "$&cm_run"
set cm_step = "$&cm_step_mv"
echo "pd_pin_cm_v = $cm_pd"
echo "run_pin_cm_v = $&cm_run"
echo "cm_step_mv = $&cm_step_mv"

* SENSITIVITY: held output with the pins 50 mV above, then below, their running level
alter rlinep = 50
alter rlinen = 50
let level_high = $cm_run + 0.05
let level_low = $cm_run - 0.05
set level_low = "$&level_low"
alter vline dc = $&level_high
tran 20p 40n 0 20p
meas tran tfall when v(phi)=$&vsup/2 fall=4
let t1 = tfall + 3.5n
let t2 = tfall + 4.5n
let dout = v(outp) - v(outn)
meas tran held_high avg dout from=$&t1 to=$&t2
set held_high = "$&held_high"
alter vline dc = $level_low
tran 20p 40n 0 20p
meas tran tfall when v(phi)=$&vsup/2 fall=4
let t1 = tfall + 3.5n
let t2 = tfall + 4.5n
let dout = v(outp) - v(outn)
meas tran held_low avg dout from=$&t1 to=$&t2
let cm_sensitivity_mv_v = ($held_high - held_low) / 0.1 * 1000
let wake_cm_error_mv = abs($cm_step * cm_sensitivity_mv_v / 1000)
echo "cm_sensitivity_mv_v = $&cm_sensitivity_mv_v"
echo "wake_cm_error_mv = $&wake_cm_error_mv"
.endc
.end
