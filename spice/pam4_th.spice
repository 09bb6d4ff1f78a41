* pam4_th: differential PAM4 track-and-hold with start-up offset calibration
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/th_routes.spice

.subckt pam4_th vdd vss inp inn clk rst_n cal_req pd outp outn cal_done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7

* POWER-DOWN
* One kit buffer drives pd to the analog cells; each makes its own complement.
xbuffer_pd pd vss vss vdd vdd pd_a sky130_fd_sc_hd__buf_2

* BIAS
xbias vdd vss pd_a ibcg vbp_ref bias_ok th_bias

* SIGNAL PATH
xinbuf vdd vss pd_a inp inn tp tn ibcg th_inbuf
xdac vdd vss vbp_ref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 tp tn th_dac
xclock vdd vss pd_a clk phi phib th_clkdrv
xcore vdd vss tp tn phi phib vbp_ref outp outn th_core

* COMPARATOR
xcomparator vdd vss outp outn swap clk comp_en comp_q th_comp

* ROUTES BETWEEN THE CELLS
* Estimated loads (spice/th_routes.spice), until the macro's routes are drawn and extracted.
xroutes vss inp inn tp tn phi phib outp outn vbp_ref clk th_routes

* LOGIC
* th_cal runs in Icarus through d_cosim. Pins reach it through kit buffers; its outputs leave
* through bridges with 100 ps edges and kit buffers, so every analog cell sees a real driver.
xbuffer_clk clk vss vss vdd vdd clk_logic sky130_fd_sc_hd__buf_2
xbuffer_rst rst_n vss vss vdd vdd rst_n_logic sky130_fd_sc_hd__buf_2
xbuffer_req cal_req vss vss vdd vdd cal_req_logic sky130_fd_sc_hd__buf_2
abridge_in [clk_logic rst_n_logic cal_req_logic pd_a comp_q bias_ok]
+ [clk_d rst_n_d cal_req_d pd_d comp_q_d bias_ok_d] to_digital
acalibration [clk_d rst_n_d cal_req_d pd_d comp_q_d bias_ok_d]
+ [trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d comp_en_d swap_d cal_done_d]
+ th_cal_logic
abridge_out [trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d comp_en_d swap_d cal_done_d]
+ [trim7_a trim6_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a comp_en_a swap_a cal_done_a]
+ to_analog
xbuffer_t7 trim7_a vss vss vdd vdd trim7 sky130_fd_sc_hd__buf_2
xbuffer_t6 trim6_a vss vss vdd vdd trim6 sky130_fd_sc_hd__buf_2
xbuffer_t5 trim5_a vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuffer_t4 trim4_a vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuffer_t3 trim3_a vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuffer_t2 trim2_a vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuffer_t1 trim1_a vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuffer_t0 trim0_a vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffer_en comp_en_a vss vss vdd vdd comp_en sky130_fd_sc_hd__buf_2
xbuffer_swap swap_a vss vss vdd vdd swap sky130_fd_sc_hd__buf_2
xbuffer_done cal_done_a vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2

* The bridges' threshold and levels follow the supply of the corner. One threshold, not a band:
* a slow clock edge crossing a band gives Icarus 0, x, 1, which it takes as two rising edges.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model th_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/th_cal_cosim.vvp"]
.ends pam4_th
