# th_cal timing constraints, for the stock OpenROAD flow (flow/config.mk). Units: ns, pF.
current_design th_cal

# 100 MHz sampling clock, shared with the analog cells (comparator strobe, clock driver).
create_clock -name clk -period 10.0 [get_ports clk]

# 5% derate on cell and net delays, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every port meets a kit buffer: inputs are driven by one, outputs drive one (about 2.4 fF of
# pin, plus wire).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# rst_n, cal_req, pd and bias_ok are asynchronous. cal_req, pd and bias_ok are each synchronised
# inside by two flip-flops; rst_n's release reaches the gated flip-flops while their clock is
# stopped, and pd's synchroniser restarts it. No setup or hold relation to clk, only a bound on
# the wire into the first stage. The zero input delay only ties them to clk (so that no port is
# left unclocked): the max-delay bound replaces the setup check and the hold check is dropped.
set async_inputs [get_ports {rst_n cal_req pd bias_ok}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# comp_q comes from the comparator, which the analog side strobes with the same rising clk edge
# (taken at the clk port). Its latch output arrives 0.39 ns after clk at the earliest. The late
# bound of 2 ns is a budget, not a measurement: it leaves the StrongARM room to regenerate a
# small input at the slow corner, and most of the cycle to the decision logic.
set_input_delay -clock clk -min 0.39 [get_ports comp_q]
set_input_delay -clock clk -max 2.0  [get_ports comp_q]

# Outputs (trim to the DAC, comp_en and swap to the comparator, cal_done to the PHY) pass through
# kit buffers to cells that act on them at a later clk edge: 1 ns budget outside, and no hold
# margin demanded beyond the clock edge itself.
set outputs [all_outputs]
set_output_delay -clock clk -max 1.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
