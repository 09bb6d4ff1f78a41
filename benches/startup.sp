pam4_th bias start-up after supply ramps of 1 us and 1 ms
* Both references are read through their real loads: the CG current in a CG-unit replica on ibcg,
* the V/R current in a follower top on vbp_ref. The second run repeats the first with a 1 ms ramp.
* Every node starts at 0 V with the supply (uic), as at power-up.

.param tramp=1u
.csparam vddc={vdd}
vsup vin 0 pwl(0 0 {tramp} {vdd})
rsup vin vdd 1
xbias vdd 0 ibcg vbp_ref bias_ok th_bias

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
vcm cm 0 pwl(0 0 {tramp} 0.41)

.control
set num_threads=1
let worst5 = 0
let worst1 = 0
let worstok = 0
let minfrac = 1
foreach ramp 1u 1m
  alterparam tramp=$ramp
  reset
  let tr = $ramp
  let tstop = tr + 4u
  if tr > 1e-5
    tran 10n $&tstop 0 200n uic
  else
    tran 2n $&tstop 0 2n uic
  end
  let tr = $ramp
  let tstop = tr + 4u
  let tfrom = tstop - 0.5u
  let icg = i(vicg)
  let ivr = i(vivr)
  meas tran icgf avg icg from=$&tfrom to=$&tstop
  meas tran ivrf avg ivr from=$&tfrom to=$&tstop
  let ecg = abs(icg/icgf - 1)
  let evr = abs(ivr/ivrf - 1)
  let emax = ecg
  let emax = ecg*(ecg ge evr) + evr*(evr gt ecg)
  meas tran t5cg when ecg=0.05 cross=last
  meas tran t5vr when evr=0.05 cross=last
  meas tran t5 when emax=0.05 cross=last
  meas tran t1 when emax=0.01 cross=last
  meas tran tok when v(bias_ok)=$&vddc*0.5 rise=1
  meas tran fcg find ecg at=tok
  meas tran fvr find evr at=tok
  let s5 = (t5 - tr)*1e6
  let s1 = (t1 - tr)*1e6
  let sok = (tok - tr)*1e6
  let frac = 1 - fcg*(fcg ge fvr) - fvr*(fvr gt fcg)
  echo "ramp $ramp: settle5 $&s5 us (cg at $&t5cg, vr at $&t5vr), settle1 $&s1 us, bias_ok $&sok us, currents at bias_ok $&frac of final, icg $&icgf, ivr $&ivrf"
  let worst5 = s5*(s5 ge worst5) + worst5*(worst5 gt s5)
  let worst1 = s1*(s1 ge worst1) + worst1*(worst1 gt s1)
  let worstok = sok*(sok ge worstok) + worstok*(worstok gt sok)
  let minfrac = frac*(frac le minfrac) + minfrac*(minfrac lt frac)
  set w5 = "$&worst5"
  set w1 = "$&worst1"
  set wok = "$&worstok"
  set mf = "$&minfrac"
  let worst5 = $w5
  let worst1 = $w1
  let worstok = $wok
  let minfrac = $mf
end
echo "settle_us = $w5"
echo "settle1_us = $w1"
echo "bias_ok_us = $wok"
echo "ok_current_frac = $mf"
.endc
.end
