hold noise estimate from the track-mode noise at the hold nodes
* ngspice has no periodic noise analysis, so this is an estimate. In track the hold nodes carry
* the switch kT/C together with the buffer, bias and DAC noise, band-limited by the track
* bandwidth; integrated over all frequencies this is the noise that the falling phi samples.
* The line's own 50 ohm resistors are noiseless, as the line noise is not the sampler's.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 0 ibcg vbp bias_ok th_bias

* LINE, AC COUPLING AND PADS
vsp sp 0 dc 0 ac 1
esn sn 0 sp 0 -1
rsp sp spr 50 noisy=0
rsn sn snr 50 noisy=0
ccp spr inp 100n
ccn snr inn 100n
cpadp inp 0 200f
cpadn inn 0 200f

* SIGNAL PATH, TRACK
xin vdd 0 0 inp inn tp tn ibcg th_inbuf
vclk clk 0 {vdd}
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

.control
set num_threads=1
noise v(xcore.hp, xcore.hn) vsp dec 20 1e4 50e9
setplot noise2
* onoise_total is already the rms value, in V
let vn = onoise_total
let vn_uv = vn * 1e6
let snr_db = 20 * log10(0.1414 / vn)
echo "noise_uv_rms = $&vn_uv"
echo "snr_db = $&snr_db"
.endc
.end
