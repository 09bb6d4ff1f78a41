supply current of each analog cell in power-down, clk stopped, from a short transient
* Each cell has its own supply source; a current that one cell drives into another's net (the
* bias pulling ibcg and vbp to vdd) is counted in the cell that drives it.

vdd vdd 0 {vdd}
vbias vdd vbias 0
vinbuf vdd vinbuf 0
vclock vdd vclock 0
vcore vdd vcore 0
vdac vdd vdac 0
vcomp vdd vcomp 0
vpd pd 0 {vdd}

* CELLS IN POWER-DOWN: pins free, clock low, trim at mid-scale, comparator disabled
xbias vbias 0 pd ibcg vbp bias_ok th_bias
xin vinbuf 0 pd inp inn tp tn ibcg th_inbuf
cpadp inp 0 200f
cpadn inn 0 200f
rclk clk 0 50
xclk vclock 0 pd clk phi phib th_clkdrv
xcore vcore 0 tp tn phi phib vbp outp outn th_core
* ROUTES BETWEEN THE CELLS: the estimated loads of pam4_th (spice/th_routes.spice)
.include $ROOT/spice/th_routes.spice
xroutes 0 inp inn tp tn phi phib outp outn vbp clk th_routes
vt0 t0 0 0
vt7 t7 0 {vdd}
xdac vdac 0 vbp t0 t0 t0 t0 t0 t0 t0 t7 tp tn th_dac
xcomp vcomp 0 outp outn t0 clk t0 q th_comp
cloadp outp 0 500f
cloadn outn 0 500f

* The comparator's SR latch is bistable: an operating point left free can rest at its metastable
* point, with a crowbar current that the latch never carries. The currents are read at the end of
* a short transient that starts with q held low.
.ic v(q)=0

.control
set num_threads=1
tran 100p 40n
meas tran bias avg i(vbias) from=30n to=40n
meas tran inbuf avg i(vinbuf) from=30n to=40n
meas tran clock avg i(vclock) from=30n to=40n
meas tran core avg i(vcore) from=30n to=40n
meas tran dac avg i(vdac) from=30n to=40n
meas tran comp avg i(vcomp) from=30n to=40n
meas tran pin avg v(inp) from=30n to=40n
let bias_ua = bias * 1e6
let inbuf_ua = inbuf * 1e6
let clock_ua = clock * 1e6
let core_ua = core * 1e6
let dac_ua = dac * 1e6
let comp_ua = comp * 1e6
let cells_ua = bias_ua + inbuf_ua + clock_ua + core_ua + dac_ua + comp_ua
echo "bias_pd_ua = $&bias_ua"
echo "inbuf_pd_ua = $&inbuf_ua"
echo "clkdrv_pd_ua = $&clock_ua"
echo "core_pd_ua = $&core_ua"
echo "dac_pd_ua = $&dac_ua"
echo "comp_pd_ua = $&comp_ua"
echo "cells_pd_ua = $&cells_ua"
echo "pd_pin_v = $&pin"
.endc
.end
