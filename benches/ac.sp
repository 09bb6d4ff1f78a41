track-mode ac of the signal path, 100 ohm line to the hold nodes
* The clock is held high through the clock driver, so the switches track. A differential
* DC current at the pins sets about the top PAM4 level (+200 mV across the pins) without touching
* the common mode that the buffer sets for itself.

.param idc_top = 2m

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 0 ibcg vbp bias_ok th_bias

* LINE, AC COUPLING AND PADS
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp spr 50 noisy=0
rsn sn snr 50 noisy=0
ccp spr pc 100n
ccn snr nc 100n
vip pc inp 0
vin nc inn 0
cpadp inp 0 200f
cpadn inn 0 200f
itopp 0 inp {idc_top}
itopn inn 0 {idc_top}

* SIGNAL PATH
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
op
let vpin = v(inp) - v(inn)
let vhold = v(xcore.hp)
let vout = v(outp)
echo "op_vpin_diff_v = $&vpin"
echo "op_hold_top_v = $&vhold"
echo "op_outp_v = $&vout"
ac dec 40 1e6 20e9
let hd = v(xcore.hp) - v(xcore.hn)
let vd = v(sp) - v(sn)
let h = mag(hd / vd)
meas ac h0 find h at=10e6
let hn = h / h0
meas ac bw when hn=0.7071067811865476 fall=1
let bw_ghz = bw / 1e9
echo "bw_ghz = $&bw_ghz"
* The transfer in dB against its 10 MHz value, for the datasheet's plot (make plots).
let hn_db = 20 * log10(hn)
wrdata transfer.txt hn_db
let zd = (v(inp) - v(inn)) / i(vip)
let gam = mag((zd - 100) / (zd + 100))
let s11 = 20 * log10(gam)
meas ac s11w max s11 from=10e6 to=1e9
let rzd = real(zd)
meas ac zin_diff_ohm find rzd at=100e6
echo "s11_db = $&s11w"
* Ron x Chold from the phase of the hold-node pole behind the switch, R_th x C(tp) from the
* phase of the pin-to-tp transfer, both at 1 GHz
let hsw = (v(xcore.hp) - v(xcore.hn)) / (v(tp) - v(tn))
let htp = (v(tp) - v(tn)) / (v(inp) - v(inn))
let psw = -cph(hsw)
let ptp = -cph(htp)
let mtp = mag(htp)
meas ac psw1 find psw at=1e9
meas ac ptp1 find ptp at=1e9
meas ac htp0 find mtp at=10e6
let ron_chold_ps = tan(psw1) / (2 * 3.141592653589793 * 1e9) * 1e12
let rth_ctp_ps = tan(ptp1) / (2 * 3.141592653589793 * 1e9) * 1e12
echo "ron_chold_ps = $&ron_chold_ps"
echo "rth_ctp_ps = $&rth_ctp_ps"
echo "gain_lf = $&htp0"
.endc
.end
