pam4_th bias start-up after supply ramps of 1 us, 1 ms and 10 ms, from pd's fall and from the operating point
* Both references are read through their real loads: the CG current in a CG-unit replica on ibcg,
* the V/R current in a follower top on vbp_ref. The core's loop is closed here as th_bias closes it,
* so that the same mismatch sample can also be swept with vn held: the sweep counts the loop's
* stable states and gives the V/R current that each start is expected to reach. A sweep of the
* supply gives each current's settled value at the supply where bias_ok rises.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tramp=1u
.param vstart=0
.param pdstart=0
.param tdip=1
.param vdip=1.38
.csparam vddc={vdd}
.csparam vdipc={vdip}

* SUPPLY: ramp, then a dip below 1.4 V for 1 us at tdip
vsup vin 0 pwl(0 {vstart} {tramp} {vdd} {tdip} {vdd} {tdip+50n} {vdip} {tdip+1.05u} {vdip} {tdip+1.1u} {vdd})
rsup vin vdd 1
vbias vdd vddb 0
xbias vddb 0 pd vn vn ibcg vbp_ref bias_ok th_bias_core

* PD: kit buffer, high from the start then low at 0.2 us when pdstart is 1
vpdin pdin 0 pwl(0 {pdstart*vdd} 0.2u {pdstart*vdd} 0.21u 0)
xpdbuf pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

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

* Gear: the trapezoidal rule rings point to point on ibcg after pd's fall
.options method=gear

.save i(vicg) i(vivr) i(vbias) v(bias_ok) v(vdd) i(vforce)

.control
set num_threads=1
* Values are carried from one plot to the next as strings.
set w5 = 0
set w1 = 0
set wok = 0
set mf = 1
set werr = 0
set wvdd = 0
set wrise = 0
set vfmin = 1
set missing = 0

* STATES: vn held and swept; a stable state is where the net current into vn falls through zero.
* The sweeps run first: after a transient, ngspice started them from the last state and returned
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
let okhigh = v(bias_ok) gt $&vddc/2
let iok = vecmin(ivs + 1*(1 - okhigh))
let oktrip = iok/(expect + 1e-12)
echo "states: $&states stable, expected V/R current $&expect, bias_ok high from $&iok"
set states = "$&states"
set expect = "$&expect"
set oktrip = "$&oktrip"

* SETTLED CURRENTS against the supply (plot dc2), swept down from the operating point
reset
dc vsup $&vddc 0.9 -5m
let vdc = v(vdd)
let icgdc = i(vicg)
let ivrdc = i(vivr)
let okdc = v(bias_ok) gt v(vdd)/2
let vtrip = vecmax(vdc*(1 - okdc))
let smargin = 1e3*($&vddc - vtrip)
echo "supply check: bias_ok low below $&vtrip V"
set smargin = "$&smargin"

* STARTS: ramps from 0 V everywhere (uic); pd's fall with the supply up; the operating point,
* then a supply dip
foreach run 1u 1m 10m pd op
  strcmp ispd $run pd
  strcmp isop $run op
  set start = uic
  set tstep = 2n
  set tmax = 2n
  if $ispd eq 0
    alterparam tramp=0.1u
    alterparam vstart=$&vddc
    alterparam pdstart=1
    alterparam tdip=1
    let tr = 0.21u
    let tstop = 3.21u
    set start = ""
  else
    if $isop eq 0
      alterparam tramp=0.1u
      alterparam vstart=$&vddc
      alterparam pdstart=0
      alterparam tdip=0.5u
      let tr = 0
      let tstop = 4u
      set start = ""
      set tmax = 10n
    else
      alterparam tramp=$run
      alterparam vstart=0
      alterparam pdstart=0
      alterparam tdip=1
      let tr = $run
      let tstop = tr + 4u
* the slow ramps may take long steps where nothing moves
      if tr > 1e-5
        set tstep = 10n
        set tmax = 1u
      end
      if tr > 1e-3
        set tmax = 5u
      end
    end
  end
  set trv = "$&tr"
  set tsv = "$&tstop"
  reset
  tran $tstep $tsv 0 $tmax $start
  let tr = $trv
  let tstop = $tsv
  let tend = tstop - 10n
  let icg = i(vicg)
  let ivr = i(vivr)
  let vs = v(vdd)
  let n = length(time)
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
* RISES OF BIAS_OK: at the first and the last, each current against its settled value at that supply
  let up = okhigh[1,n-1]*(1 - okhigh[0,n-2])
  let rises = floor(mean(up)*(n - 1) + 0.5)
  let tlast = vecmax(time[1,n-1]*up)
  let tfirst = vecmin(time[1,n-1] + 1*(1 - up))
  let erise = 0
  foreach edge first last
    let tedge = t$edge
    let vedge = vecmax(vs*(time eq tedge))
    let wdc = 1 - abs(dc2.vdc - vedge)/5m
    let wdc = wdc*(wdc gt 0)
    let icgs = mean(wdc*dc2.icgdc)/(mean(wdc) + 1e-12)
    let ivrs = mean(wdc*dc2.ivrdc)/(mean(wdc) + 1e-12)
    let ecgr = abs(vecmax(icg*(time eq tedge))/(abs(icgs) + 1e-12) - 1)
    let evrr = abs(vecmax(ivr*(time eq tedge))/(abs(ivrs) + 1e-12) - 1)
    let eedge = (ecgr*(ecgr ge evrr) + evrr*(evrr gt ecgr))*(rises gt 0)
    let erise = eedge*(eedge ge erise) + erise*(erise gt eedge)
  end
  let vok = vecmax(vs*(time eq tlast))
  echo "start $run: settle5 $&s5 us, settle1 $&s1 us, bias_ok $&sok us (rises $&rises, last at $&vok V, high at end $&okend), currents at bias_ok $&frac of final, $&erise off settled, icg $&icgf, ivr $&ivrf"
  set ivr_$run = "$&ivrf"
  let missing = $missing + okmiss
  set missing = "$&missing"
  let worsterr = $werr
  let worsterr = erise*(erise ge worsterr) + worsterr*(worsterr gt erise)
  set werr = "$&worsterr"
  if $isop eq 0
* DIP: bias_ok high before it and low during it; its one rise comes after the supply returns
    let tdip = 0.5u
    let before = vecmin(okhigh + (time lt tdip - 0.1u) + (time gt tdip))
    let during = vecmax((1 - okhigh)*(time gt tdip)*(time lt tdip + 1.05u))
    let after = (tfirst gt tdip + 1.05u)*(rises eq 1)*(okend gt $&vddc/2)
    let dipdrop = before*during*after
    set dipdrop = "$&dipdrop"
  else
    let worst5 = $w5
    let worst1 = $w1
    let worstok = $wok
    let minfrac = $mf
    let maxrise = $wrise
    let worst5 = s5*(s5 ge worst5) + worst5*(worst5 gt s5)
    let worst1 = s1*(s1 ge worst1) + worst1*(worst1 gt s1)
    let worstok = sok*(sok ge worstok) + worstok*(worstok gt sok)
    let minfrac = frac*(frac le minfrac) + minfrac*(minfrac lt frac)
    let maxrise = rises*(rises ge maxrise) + maxrise*(maxrise gt rises)
    set w5 = "$&worst5"
    set w1 = "$&worst1"
    set wok = "$&worstok"
    set mf = "$&minfrac"
    set wrise = "$&maxrise"
  end
  if tr > 1e-5
* highest supply of the last rise on the slow ramps; the corner's supply if bias_ok never rose
    let vokr = vok*(rises gt 0) + $&vddc*(rises eq 0)
    let worstv = $wvdd
    let worstv = vokr*(vokr ge worstv) + worstv*(worstv gt vokr)
    set wvdd = "$&worstv"
  end
  if $ispd eq 0
* POWER-DOWN CURRENT of the bias cell alone, averaged while pd is high
    let pdwin = (time gt 0.1u)*(time lt 0.19u)
    let pdua = 1e6*mean(i(vbias)*pdwin)/mean(pdwin)
    set pdua = "$&pdua"
  end
end

let expect = $expect
let f1 = $ivr_1u/(expect + 1e-12)*(expect gt 0)
let f2 = $ivr_1m/(expect + 1e-12)*(expect gt 0)
let f3 = $ivr_op/(expect + 1e-12)*(expect gt 0)
let f4 = $ivr_10m/(expect + 1e-12)*(expect gt 0)
let f5 = $ivr_pd/(expect + 1e-12)*(expect gt 0)
let fmin = f1*(f1 le f2) + f2*(f2 lt f1)
let fmin = fmin*(fmin le f3) + f3*(f3 lt fmin)
let fmin = fmin*(fmin le f4) + f4*(f4 lt fmin)
let fmin = fmin*(fmin le f5) + f5*(f5 lt fmin)
echo "settle_us = $w5"
echo "settle1_us = $w1"
echo "bias_ok_us = $wok"
echo "ok_current_frac = $mf"
echo "vr_states = $states"
echo "vr_frac_1us = $&f1"
echo "vr_frac_1ms = $&f2"
echo "vr_frac_10ms = $&f4"
echo "vr_frac_op = $&f3"
echo "vr_frac_pd = $&f5"
echo "vr_frac_min = $&fmin"
echo "bias_ok_missing = $missing"
echo "ok_trip_frac = $oktrip"
echo "ok_supply_mv = $smargin"
echo "ok_current_err = $werr"
echo "ok_vdd_v = $wvdd"
echo "ok_rises_max = $wrise"
echo "dip_drop = $dipdrop"
echo "pd_ua = $pdua"
.endc
.end
