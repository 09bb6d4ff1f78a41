pam4_th follower headroom: top PAM4 level held, trim at both ends
* A differential DC current at the pins sets +200 mV across them (the top level on hp) without
* touching the common mode. The clock is held high, so the hold nodes track that level.

.param idc_top = 2m
.param code_high = 0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 0 ibcg vbp bias_ok th_bias

* LINE, AC COUPLING AND PADS
rsp sp 0 50
rsn sn 0 50
ccp sp inp 100n
ccn sn inn 100n
cpadp inp 0 200f
cpadn inn 0 200f
itopp 0 inp {idc_top}
itopn inn 0 {idc_top}

* SIGNAL PATH
xin vdd 0 0 inp inn tp tn ibcg th_inbuf
vclk clk 0 {vdd}
xclk vdd 0 0 clk phi phib th_clkdrv
xcore vdd 0 tp tn phi phib vbp outp outn th_core
cloadp outp 0 500f
cloadn outn 0 500f

* TRIM DAC, ALL BITS FROM ONE SOURCE
vtrim t 0 0
xdac vdd 0 vbp t t t t t t t t tp tn th_dac

.csparam vsup={vdd}
.control
set num_threads=1
let worst = 10
foreach code 0 255
  if $code = 0
    alter vtrim dc = 0
  else
    alter vtrim dc = $&vsup
  end
  op
  let hold = v(xcore.hp)
  let vsd = v(vdd) - v(outp)
  let vdsat = abs(@m.xcore.xmtp.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = (vsd - vdsat) * 1000
  echo "hold_top_v_$code = $&hold"
  echo "top_vsd_v_$code = $&vsd"
  echo "top_vdsat_v_$code = $&vdsat"
  echo "top_margin_mv_$code = $&margin"
  if margin < worst * 1000
    let worst = margin / 1000
  end
end
let worst_mv = worst * 1000
echo "top_margin_mv = $&worst_mv"
.endc
.end
