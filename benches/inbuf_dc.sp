dc transfer of the input buffer, pins to tp and tn
* Equal and opposite currents at the pins sweep the differential input without moving the
* common mode that the buffer sets for itself.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 0 ibcg vbp bias_ok th_bias

* PINS AND PADS
vsense 0 xs 0
iinp xs inp dc 0
finn inn 0 vsense 1
cpadp inp 0 200f
cpadn inn 0 200f
xin vdd 0 0 inp inn tp tn ibcg th_inbuf

* TRIM DAC AT MID SCALE (128)
vt0 t0 0 0
vt7 t7 0 {vdd}
xdac vdd 0 vbp t0 t0 t0 t0 t0 t0 t0 t7 tp tn th_dac

.control
set num_threads=1
op
let cm = (v(tp) + v(tn)) / 2
let vsd = v(inp) - v(tp)
let vsg = v(inp) - v(ibcg)
let vov = abs(@m.xin.xmcgp.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xin.xmcgp.msky130_fd_pr__pfet_01v8_lvt[vth])
let icg = abs(@m.xin.xmcgp.msky130_fd_pr__pfet_01v8_lvt[id]) * 1000
let vpin = v(inp)
let vg = v(ibcg)
echo "track_cm_v = $&cm"
echo "cg_vov_v = $&vov"
echo "cg_vsd_v = $&vsd"
let vdsat = abs(@m.xin.xmcgp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "cg_vdsat_v = $&vdsat"
let margin = (vsd - vdsat) * 1000
echo "cg_margin_mv = $&margin"
echo "cg_vsg_v = $&vsg"
echo "cg_current_ma = $&icg"
echo "pin_v = $&vpin"
echo "gate_v = $&vg"
let iref = abs(@m.xin.xmrep.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo "icg_ref_ua = $&iref"
dc iinp -3m 3m 20u
let vd = v(inp) - v(inn)
let vo = v(tp) - v(tn)
meas dc o200p find vo when vd=0.2
meas dc o200n find vo when vd=-0.2
meas dc o67p find vo when vd=0.0666667
meas dc o67n find vo when vd=-0.0666667
let gain = (o67p - o67n) / 0.1333333
let compression_pct = (1 - (o200p - o200n) / (3 * (o67p - o67n))) * 100
echo "gain = $&gain"
echo "compression_pct = $&compression_pct"
.endc
.end
