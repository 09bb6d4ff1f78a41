clock driver alone: lag of phib's rise after phi's fall at the core's pins, the core as the load
* The sample is taken as phi falls; the half-size dummies on phib must turn on only once the
* switches are off, or the charge they should take back escapes into the line. The lag is read
* between 50 % crossings at the core's pins at phi's second fall. Every edge of that period is
* searched from 7.5 ns before the fall, in the low phase before phi's rise: a phib that leads phi
* gives a negative figure, one in phase with phi about -5 ns; a crossing not found voids the run. The four edges (10 to 90 %) are printed for the record.
* The clock driver is the extraction of its layout (signoff lists it); so is th_core, its load.
.param cm = {0.36 * vdd}
.options method=gear
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK: 100 MHz from 50 ohm with 100 ps edges through a kit buffer, as a logic-level source
* drives the clk pin. phi falls near 6.3 and 16.3 ns.
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clks clka 50
xbuffer clka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* DRIVER, RUNNING (pd low)
xdut vdd 0 0 clk phi phib th_clkdrv

* CORE AS THE LOAD: track nodes at the buffer's common mode (0.36 vdd, as in the core's decks)
* through its 80 ohm and 150 fF, the follower tops biased by a kit pfet diode of eight top
* fingers fed from a kit poly resistor, the ADC's 500 fF on each output.
vcm cms 0 {cm}
rtp cms tp 80
rtn cms tn 80
ctp tp 0 150f
ctn tn 0 150f
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xrbias vbp 0 0 sky130_fd_pr__res_high_po W=1 L=90
xcore vdd 0 tp tn phi phib vbp outp outn th_core
cloadp outp 0 500f
cloadn outn 0 500f

* ROUTES BETWEEN THE CELLS: the estimated loads of pam4_th (spice/th_routes.spice), phi and
* phib from the driver to the switches among them. No line in this deck: the pins' go to ground.
.include $ROOT/spice/th_routes.spice
xroutes 0 0 0 tp tn phi phib outp outn vbp clk th_routes

.csparam vsup={vdd}
.save v(phi) v(phib) v(clk)
.control
set num_threads=1
tran 1p 19n

* Every crossing starts from a sentinel: a measure that finds no crossing leaves it in place, and
* then no figure is printed and the run fails.
let v10 = 0.1 * vsup
let v50 = 0.5 * vsup
let v90 = 0.9 * vsup
let phifall = -1
let phibrise = -1
let pf90 = -1
let pf10 = -1
let pr10 = -1
let pr90 = -1
let br10 = -1
let br90 = -1
let bf90 = -1
let bf10 = -1
meas tran phifall when v(phi)=$&v50 fall=2
if phifall gt 0
  let from = phifall - 7.5e-9
  meas tran phibrise when v(phib)=$&v50 rise=1 td=$&from
  * Edges of the same period: phi's rise and phib's fall before phi's fall, phib's rise after.
  meas tran pr10 when v(phi)=$&v10 rise=1 td=$&from
  meas tran pr90 when v(phi)=$&v90 rise=1 td=$&from
  meas tran bf90 when v(phib)=$&v90 fall=1 td=$&from
  meas tran bf10 when v(phib)=$&v10 fall=1 td=$&from
  meas tran pf90 when v(phi)=$&v90 fall=1 td=$&from
  meas tran pf10 when v(phi)=$&v10 fall=1 td=$&from
  meas tran br10 when v(phib)=$&v10 rise=1 td=$&from
  meas tran br90 when v(phib)=$&v90 rise=1 td=$&from
end
let found = (phifall gt 0) and (phibrise gt 0) and (pf90 gt 0) and (pf10 gt 0) and (pr10 gt 0) and (pr90 gt 0) and (br10 gt 0) and (br90 gt 0) and (bf90 gt 0) and (bf10 gt 0)
if found
  let clkdrv_lag_ps = (phibrise - phifall) * 1e12
  let phi_fall_ps = (pf10 - pf90) * 1e12
  let phi_rise_ps = (pr90 - pr10) * 1e12
  let phib_rise_ps = (br90 - br10) * 1e12
  let phib_fall_ps = (bf10 - bf90) * 1e12
  echo "clkdrv_lag_ps = $&clkdrv_lag_ps"
  echo "phi_fall_ps = $&phi_fall_ps"
  echo "phi_rise_ps = $&phi_rise_ps"
  echo "phib_rise_ps = $&phib_rise_ps"
  echo "phib_fall_ps = $&phib_fall_ps"
else
  echo "clkdrv_lag: a crossing of phi or phib is missing, no figure"
  quit 1
end
.endc
.end
