th_cal in d_cosim closing the offset loop through th_comp

.param offset = 23.4m
.param cm = 1.1
.param rfollower = 300

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK, RESET, REQUEST AND BIAS
vclock clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clk_source clk 50
vreset rst_source 0 pwl(0 0 100n 0 100.1n {vdd})
rreset rst_source rst_n 50
vrequest req_source 0 0
rrequest req_source cal_req 50
vbias bias_source 0 pwl(0 0 50n 0 50.1n {vdd})
rbias bias_source bias_ok 50

* LOGIC
* Equal thresholds: an input between them would reach the logic as x, and 0-x-1 counts as two clock edges.
xclock_buffer clk vss vss vdd vdd clk_logic sky130_fd_sc_hd__buf_2
abridge_in [clk_logic rst_n cal_req q bias_ok] [clk_d rst_n_d cal_req_d q_d bias_ok_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
acalibration [clk_d rst_n_d cal_req_d q_d bias_ok_d]
+ [trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d comp_en_d swap_d cal_done_d] th_cal_logic
* Built by: iverilog -g2012 -s th_cal_cosim -o build/cosim/th_cal_cosim.vvp rtl/th_cal.sv spice/th_cal_cosim.sv
.model th_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/th_cal_cosim.vvp"]
abridge_out [trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d comp_en_d swap_d cal_done_d]
+ [trim7_a trim6_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a comp_en_a swap_a cal_done_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* KIT BUFFERS BETWEEN LOGIC AND ANALOG
xbuffer7 trim7_a vss vss vdd vdd trim7 sky130_fd_sc_hd__buf_2
xbuffer6 trim6_a vss vss vdd vdd trim6 sky130_fd_sc_hd__buf_2
xbuffer5 trim5_a vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuffer4 trim4_a vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuffer3 trim3_a vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuffer2 trim2_a vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuffer1 trim1_a vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuffer0 trim0_a vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffer_enable comp_en_a vss vss vdd vdd comp_en sky130_fd_sc_hd__buf_2
xbuffer_swap swap_a vss vss vdd vdd swap sky130_fd_sc_hd__buf_2
xbuffer_done cal_done_a vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
cdone cal_done 0 5f

* CHANNEL STAND-IN: offset plus the trim DAC, follower impedance and 500 fF per side
bcode code 0 v = (128*v(trim7) + 64*v(trim6) + 32*v(trim5) + 16*v(trim4)
+ + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {vdd}
bdifference difference 0 v = {offset} + (2*v(code) - 255) * 0.3125m
bplus plus_source 0 v = {cm} + v(difference)/2
bminus minus_source 0 v = {cm} - v(difference)/2
rplus plus_source outp {rfollower}
rminus minus_source outn {rfollower}
cplus outp 0 500f
cminus outn 0 500f

* COMPARATOR
xcomparator vdd vss outp outn swap clk comp_en q th_comp
cq q 0 5f

.ic v(q)=0
.csparam half = {vdd/2}

.control
set num_threads=1
save v(cal_done) v(code) v(outp) v(outn) v(q) v(swap) v(comp_en) v(difference)
tran 20p 1300n
meas tran done_time when v(cal_done)=half rise=1 td=100n
let cal_us = (done_time - 100n) * 1e6
meas tran trim_final find v(code) at=1290n
let trim_code = floor(trim_final + 0.5)
meas tran residual find v(difference) at=1290n
let residual_mv = residual * 1000
echo "cal_us = $&cal_us"
echo "trim_code = $&trim_code"
echo "residual_mv = $&residual_mv"
.endc
.end
