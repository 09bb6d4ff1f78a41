input buffer alone: small-signal gain from the pins to tp and tn at 10 MHz, loaded by its next stage
* The line is 100 ohm differential, AC-coupled through 100 nF a side, with the 200 fF pads, as in
* the ac bench. The buffer is biased by th_bias and loaded as in pam4_th: the trim DAC at mid
* scale on tp and tn, the drawn core tracking (its clock driver holds phi high), the ADC's 500 fF
* on the core's outputs, and the route estimates of th_routes. The gain is read at the pins,
* (tp - tn) / (inp - inn), so the line's divider does not enter it.
* th_inbuf and th_core are their extractions (signoff lists them); th_bias, th_dac and
* th_clkdrv are their schematics.
.include $ROOT/build/xschem/th_bias.spice
.include $ROOT/build/xschem/th_dac.spice
.include $ROOT/build/xschem/th_clkdrv.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 0 ibcg vbp bias_ok th_bias

* LINE, AC COUPLING AND PADS
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp spr 50 noisy=0
rsn sn snr 50 noisy=0
ccp spr inp 100n
ccn snr inn 100n
cpadp inp 0 200f
cpadn inn 0 200f

* BUFFER AND ITS LOAD
xin vdd 0 0 inp inn tp tn ibcg th_inbuf
vt0 t0 0 0
vt7 t7 0 {vdd}
xdac vdd 0 vbp t0 t0 t0 t0 t0 t0 t0 t7 tp tn th_dac
vclk clk 0 {vdd}
xclk vdd 0 0 clk phi phib th_clkdrv
xcore vdd 0 tp tn phi phib vbp outp outn th_core
cloadp outp 0 500f
cloadn outn 0 500f
.include $ROOT/spice/th_routes.spice
xroutes 0 inp inn tp tn phi phib outp outn vbp clk th_routes

.control
set num_threads=1
op
let cm = (v(tp) + v(tn)) / 2
echo "track_cm_v = $&cm"
ac dec 20 1e6 100e6
let g = mag((v(tp) - v(tn)) / (v(inp) - v(inn)))
* A measure that finds nothing leaves the sentinel, and then no figure is printed.
let g10 = -1
meas ac g10 find g at=10e6
if g10 gt 0
  echo "inbuf_gain = $&g10"
else
  echo "inbuf_gain: no gain found at 10 MHz, no figure"
  quit 1
end
.endc
.end
