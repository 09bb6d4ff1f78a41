dc transfer of the input buffer, pins to tp and tn
* Equal and opposite currents at the pins sweep the differential input without moving the
* common mode that the buffer sets for itself.
* Only pins are read: a drawn th_inbuf has no device names (its fingers are renumbered). The
* pair's overdrive, Vdsat and current come from a copy of Mcgp outside the cell, held at the
* voltages of ibcg, inp and tp; the replica's current is the current out of the ibcg pin.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 0 vbcg vbp bias_ok th_bias
vref vbcg ibcg 0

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

* COPY OF Mcgp AT THE PINS' VOLTAGES
* Sizes and junctions as in xschem/th_inbuf.sch; the buffers draw no current from the cell.
ecg_g cg_g 0 ibcg 0 1
ecg_s cg_s 0 inp 0 1
ecg_d cg_d 0 tp 0 1
xcopy cg_d cg_g cg_s cg_s sky130_fd_pr__pfet_01v8_lvt L=0.35 W=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
+ nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
op
let cm = (v(tp) + v(tn)) / 2
let vsd = v(inp) - v(tp)
let vsg = v(inp) - v(ibcg)
let vov = abs(@m.xcopy.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcopy.msky130_fd_pr__pfet_01v8_lvt[vth])
let icg = abs(@m.xcopy.msky130_fd_pr__pfet_01v8_lvt[id]) * 1000
let vpin = v(inp)
let vg = v(ibcg)
echo "track_cm_v = $&cm"
echo "cg_vov_v = $&vov"
echo "cg_vsd_v = $&vsd"
let vdsat = abs(@m.xcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "cg_vdsat_v = $&vdsat"
let margin = (vsd - vdsat) * 1000
echo "cg_margin_mv = $&margin"
echo "cg_vsg_v = $&vsg"
echo "cg_current_ma = $&icg"
echo "pin_v = $&vpin"
echo "gate_v = $&vg"
let iref = abs(i(vref)) * 1e6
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
