pam4_th bias start-up after supply ramps of 1 us and 1 ms and from the operating point
* Both references are read through their real loads: the CG current in a CG-unit replica on ibcg,
* the V/R current in a follower top on vbp_ref. The core's loop is closed here as th_bias closes it,
* so that the same mismatch sample can also be swept with vn held: the sweep counts the loop's
* stable states and gives the V/R current that each start is expected to reach.

.param tramp=1u
.param vstart=0
.csparam vddc={vdd}
vsup vin 0 pwl(0 {vstart} {tramp} {vdd})
rsup vin vdd 1
xbias vdd 0 vn vn ibcg vbp_ref bias_ok th_bias_core

* PROBE: holds vn only in the sweep; 1e15 ohm leaves the starts untouched
rforce vn vforce 1e15
vforce vforce 0 0

* CG replica on ibcg, current read at the pin
xrep irep irep rrep rrep sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xrrep vdd rrep 0 sky130_fd_pr__res_high_po w=5.73 l=3
vicg irep ibcg 0

* FOLLOWER TOPS: 2 x 104 units on vbp_ref, the first one read
xtop1 ftop1 vbp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=208 nf=104
+ ad=15.08 as=15.08 pd=268.32 ps=268.32 nrd=0.0014 nrs=0.0014
xtop2 ftop2 vbp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=208 nf=104
+ ad=15.08 as=15.08 pd=268.32 ps=268.32 nrd=0.0014 nrs=0.0014
vivr ftop1 fl1 0
xftl1 fl1 0 0 sky130_fd_pr__res_high_po w=5.73 l=20
xftl2 ftop2 0 0 sky130_fd_pr__res_high_po w=5.73 l=20

* DAC at mid-scale into its 80 ohm loads
xdac vdd 0 vbp_ref vdd 0 0 0 0 0 0 vdd outp outn th_dac
xrp1 outp cm 0 sky130_fd_pr__res_high_po w=5.73 l=1.54
xrp2 outp cm 0 sky130_fd_pr__res_high_po w=5.73 l=1.54
xrn1 outn cm 0 sky130_fd_pr__res_high_po w=5.73 l=1.54
xrn2 outn cm 0 sky130_fd_pr__res_high_po w=5.73 l=1.54
vcm cm 0 pwl(0 {0.41*vstart/vdd} {tramp} 0.41)

.save i(vicg) i(vivr) v(bias_ok) v(vdd) i(vforce) v(xbias.vdiv) v(xbias.okref)

.control
set num_threads=1
* Values are carried from one plot to the next as strings.
set w5 = 0
set w1 = 0
set wok = 0
set mf = 1
* STATES: vn held and swept; a stable state is where the net current into vn falls through zero.
* The sweep runs first: after a transient, ngspice started it from the last state and returned
* points that do not solve the circuit.
alterparam vstart=$&vddc
reset
alter rforce = 1e-3
dc vforce 0.3 0.95 2.5m
let j = i(vforce)
let n = length(j)
let ivs = i(vivr)
let down = (j[0,n-2] gt 0) * (j[1,n-1] le 0)
* a net current out of vn at the bottom of the sweep is a state with no current
let states = mean(down)*(n - 1) + (j[0] le 0)
let jp = j[0,n-2]
let jn = j[1,n-1]
let ip = ivs[0,n-2]
let in = ivs[1,n-1]
let expect = vecmax(down*(ip + (in - ip)*jp/(jp - jn + 1e-18)))
let sm = v(xbias.vdiv) - v(xbias.okref)
let smp = sm[0,n-2]
let smn = sm[1,n-1]
let smargin = 1e3*vecmax(down*(smp + (smn - smp)*jp/(jp - jn + 1e-18)) - 10*(1 - down))
let okhigh = v(bias_ok) gt $&vddc/2
let iok = vecmin(ivs + 1*(1 - okhigh))
let oktrip = iok/(expect + 1e-12)
echo "states: $&states stable, expected V/R current $&expect, bias_ok high from $&iok"
set states = "$&states"
set expect = "$&expect"
set oktrip = "$&oktrip"
set smargin = "$&smargin"
* STARTS: ramps from 0 V everywhere (uic); a ramp of 0 is the operating point with the supply up
foreach run 0 1u 1m
  let tr = $run
  if tr > 0
    alterparam tramp=$run
    alterparam vstart=0
  else
    alterparam tramp=1u
    alterparam vstart=$&vddc
  end
  reset
  let tr = $run
  let tstop = tr + 4u - 1u*(tr eq 0)
* 2 ns steps for the 1 us ramp; the 1 ms ramp may take 1 us steps where nothing moves
  set tstep = 2n
  set tmax = 2n
  set start = uic
  if tr > 1e-5
    set tstep = 10n
    set tmax = 1u
  end
  if tr eq 0
    set tmax = 10n
    set start = ""
  end
  set tsv = "$&tstop"
  tran $tstep $tsv 0 $tmax $start
  let tr = $run
  let tstop = tr + 4u - 1u*(tr eq 0)
  let tend = tstop - 10n
  let icg = i(vicg)
  let ivr = i(vivr)
  meas tran icgf find icg at=$&tend
  meas tran ivrf find ivr at=$&tend
  meas tran okend find v(bias_ok) at=$&tend
  let ecg = abs(icg/(abs(icgf) + 1e-12) - 1)
  let evr = abs(ivr/(abs(ivrf) + 1e-12) - 1)
  let emax = ecg*(ecg ge evr) + evr*(evr gt ecg)
* FIRST SAMPLE BACK IN BAND FOR GOOD, FIRST SAMPLE OF BIAS_OK HIGH (vector searches, they cannot fail)
  let t5 = vecmin(time + 1*(time le vecmax(time*(emax gt 0.05))))
  let t1 = vecmin(time + 1*(time le vecmax(time*(emax gt 0.01))))
  let okhigh = v(bias_ok) gt $&vddc/2
  let tok = vecmin(time + 1*(1 - okhigh))
  let rose = tok lt 1
  let ecgok = vecmax(ecg*(time eq tok))
  let evrok = vecmax(evr*(time eq tok))
  let s5 = (t5 - tr)*1e6
  let s1 = (t1 - tr)*1e6
  let sok = (tok - tr)*1e6*rose
  let frac = (1 - ecgok*(ecgok ge evrok) - evrok*(evrok gt ecgok))*rose
  let okmiss = okend lt $&vddc/2
  echo "start $run: settle5 $&s5 us, settle1 $&s1 us, bias_ok $&sok us (rose $&rose, high at end $&okend), currents at bias_ok $&frac of final, icg $&icgf, ivr $&ivrf"
  set ivr_$run = "$&ivrf"
  set miss_$run = "$&okmiss"
  if tr > 0
    let worst5 = $w5
    let worst1 = $w1
    let worstok = $wok
    let minfrac = $mf
    let worst5 = s5*(s5 ge worst5) + worst5*(worst5 gt s5)
    let worst1 = s1*(s1 ge worst1) + worst1*(worst1 gt s1)
    let worstok = sok*(sok ge worstok) + worstok*(worstok gt sok)
    let minfrac = frac*(frac le minfrac) + minfrac*(minfrac lt frac)
    set w5 = "$&worst5"
    set w1 = "$&worst1"
    set wok = "$&worstok"
    set mf = "$&minfrac"
  end
end

let expect = $expect
let ok1 = $ivr_1u
let ok2 = $ivr_1m
let ok3 = $ivr_0
let f1 = ok1/(expect + 1e-12)*(expect gt 0)
let f2 = ok2/(expect + 1e-12)*(expect gt 0)
let f3 = ok3/(expect + 1e-12)*(expect gt 0)
let fmin = f1*(f1 le f2) + f2*(f2 lt f1)
let fmin = fmin*(fmin le f3) + f3*(f3 lt fmin)
let missing = $miss_1u + $miss_1m + $miss_0
echo "settle_us = $w5"
echo "settle1_us = $w1"
echo "bias_ok_us = $wok"
echo "ok_current_frac = $mf"
echo "vr_states = $states"
echo "vr_frac_1us = $&f1"
echo "vr_frac_1ms = $&f2"
echo "vr_frac_op = $&f3"
echo "vr_frac_min = $&fmin"
echo "bias_ok_missing = $&missing"
echo "ok_trip_frac = $oktrip"
echo "ok_supply_mv = $smargin"
.endc
.end
