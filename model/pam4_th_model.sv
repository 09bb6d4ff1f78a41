// Real-number model of pam4_th: one module per analog cell, evaluated at the clock edges, around the
// unchanged calibration logic (rtl/th_cal.sv). Voltages are differential (p minus n); the top ports
// are in volts, the cells work in mV. Track while clk is high, hold while it is low.
//   buffer      b(v) = buf_gain * v * (1 - buf_k3 * v^2)
//   DAC         d(code) = sum_i (bit_i - 1/2) * dac_w_i
//   tracked     t = b(v_now) - track_settle * (b(v_now) - b(v_prev)) + buf_offset + d(trim)
//   held        h = t + pedestal + pedestal_slope * t + memory * (b(v_now) - b(v_prev))   (M4)
//   output      out = follower_gain * h + follower_offset
//   comparator  strobed as clk rises: swap low q = out + n > comp_threshold0,
//               swap high q = out + n < comp_threshold1
// v_now is the line when clk falls, v_prev the line one symbol (1 ns) earlier, each as half the
// open-circuit differential of the 100 ohm source (the pin voltage into a matched load: +-200 mV at
// the top PAM4 level); the IP's own input resistance is folded into buf_gain. The parameters come
// from block simulations (benches/model.py) or from one transistor run (benches/offset_mc.py).
`timescale 1ns/1ps

// BIAS
// bias_ok rises a fixed time after the supply comes up; a supply drop restarts it from off.
// Power-down turns it off as a supply drop does (its vdd_up is the supply and not pd).
module th_bias_model #(
    parameter real STARTUP_NS = 200.0  // constant-gm core, V/R reference and their start-up
) (
    input  logic vdd_up,               // supply present
    output logic bias_ok
);

  always begin : start_up
    bias_ok = 1'b0;
    wait (vdd_up === 1'b1);
    #(STARTUP_NS) bias_ok = 1'b1;
    wait (vdd_up !== 1'b1);
  end

  always @(negedge vdd_up) disable start_up;

endmodule

// CLOCK DRIVER
// Inverter chain: its delay is left out, so the switches open as clk falls.
module th_clkdrv_model (
    input  logic clk,
    output logic phi,                  // switches, closed while high
    output logic phib                  // dummies
);

  assign phi  = clk;
  assign phib = ~clk;

endmodule

// TRIM DAC
// PMOS current steering into the buffer loads: d(code) = sum_i (bit_i - 1/2) * w_i at tp - tn.
module th_dac_model (
    input  logic [7:0] trim,
    output real        dac_mv
);

  real dac_w0_mv, dac_w1_mv, dac_w2_mv, dac_w3_mv;  // change of tp - tn when bit i goes 0 -> 1;
  real dac_w4_mv, dac_w5_mv, dac_w6_mv, dac_w7_mv;  // bit 0 is the half-step cell

  always @* begin
    dac_mv = (trim[0] - 0.5) * dac_w0_mv + (trim[1] - 0.5) * dac_w1_mv
           + (trim[2] - 0.5) * dac_w2_mv + (trim[3] - 0.5) * dac_w3_mv
           + (trim[4] - 0.5) * dac_w4_mv + (trim[5] - 0.5) * dac_w5_mv
           + (trim[6] - 0.5) * dac_w6_mv + (trim[7] - 0.5) * dac_w7_mv;
  end

endmodule

// INPUT BUFFER
// PMOS common-gate pair into R_L || R_pu, with the DAC currents in the same loads.
module th_inbuf_model #(
    parameter real UI_NS = 1.0         // line symbol time, 1 GBd
) (
    input  real v_pin,                 // inp - inn, V
    input  real dac_mv,                // DAC contribution at tp - tn
    output real tp_mv,                 // tp - tn in track
    output real step_mv                // b(v_now) - b(v_prev), the last symbol's step at tp - tn
);

  real buf_gain;                       // gm * R_th
  real buf_k3;                         // common-gate compression, 1/V^2
  real buf_offset_mv;                  // pair and load mismatch, every DAC bit at 1/2
  real track_settle;                   // track pole: part of the last step not yet settled

  real v_prev;                         // the pins one symbol earlier
  real b_now_mv;
  real b_prev_mv;

  always @(v_pin) v_prev <= #(UI_NS) v_pin;

  always @* begin
    // b(v) = G * v * (1 - k3 * v^2): common-gate compression
    b_now_mv  = 1.0e3 * buf_gain * v_pin * (1.0 - buf_k3 * v_pin * v_pin);
    b_prev_mv = 1.0e3 * buf_gain * v_prev * (1.0 - buf_k3 * v_prev * v_prev);
    step_mv   = b_now_mv - b_prev_mv;
    // one-step settling of the track pole, then the buffer offset and the DAC
    tp_mv     = b_now_mv - track_settle * step_mv + buf_offset_mv + dac_mv;
  end

endmodule

// SAMPLING CORE
// Switches onto the hold capacitors, PMOS source followers to outp/outn.
module th_core_model (
    input  logic phi,
    input  logic phib,                 // its dummies' charge is part of pedestal_mv
    input  real  tp_mv,
    input  real  step_mv,
    output real  out_mv                // outp - outn
);

  real pedestal_mv;                    // charge injection and clock feedthrough left by the dummies
  real pedestal_slope;                 // the pedestal's growth with the tracked value, mV per mV
  real memory;                         // last step's share in the held value, follower drag less cross devices (M4)
  real follower_gain;                  // source-follower gain, outp - outn over hp - hn
  real follower_offset_mv;             // follower pair mismatch

  real hold_mv;                        // hp - hn

  // Track: the hold nodes follow tp/tn.
  always @(posedge phi or tp_mv)
    if (phi) hold_mv <= tp_mv;

  // Opening: the pedestal, a line in the tracked value, and the follower's lag behind the last step
  // coupled in through its gate capacitance over Chold.
  always @(negedge phi)
    hold_mv <= tp_mv + pedestal_mv + pedestal_slope * tp_mv + memory * step_mv;

  always @* out_mv = follower_gain * hold_mv + follower_offset_mv;

endmodule

// COMPARATOR
// Swap transmission gates, StrongARM strobed at the rising clk edge (end of hold), SR latch.
module th_comp_model (
    input  logic clk,
    input  logic en,                   // clock gate: idle outside a calibration
    input  logic swap,                 // inputs exchanged
    input  real  in_mv,                // outp - outn
    output logic q
);

  real comp_threshold0_mv;             // in_mv at which q flips, swap low (q = 1 above it)
  real comp_threshold1_mv;             // in_mv at which q flips, swap high (q = 1 below it)
  real comp_noise_mv;                  // rms input noise
  integer seed = 1;                    // of the noise draw

  real noise_mv;

  initial q = 1'b0;

  // The latch holds q between strobes; it is valid 0.4 ns after the strobe.
  always @(posedge clk) begin
    if (en) begin
      noise_mv = comp_noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
      if (swap) q <= #0.4 (in_mv + noise_mv < comp_threshold1_mv);
      else      q <= #0.4 (in_mv + noise_mv > comp_threshold0_mv);
    end
  end

endmodule

// TOP
module pam4_th_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       pd,             // power-down: th_bias off, th_cal stops its clock
    input  logic       vdd_up,         // supply present: th_bias starts when it rises
    input  real        v_in,           // line: half the open-circuit differential, V
    output real        v_out,          // outp - outn, V
    output logic       cal_done,
    output logic [7:0] trim
);

  localparam int PARAM_COUNT = 20;

  logic bias_ok;
  logic phi;
  logic phib;
  logic comp_q;
  logic comp_en;
  logic swap;
  real  dac_mv;
  real  tp_mv;
  real  step_mv;
  real  out_mv;

  th_bias_model   bias   (.vdd_up(vdd_up & ~pd), .bias_ok);
  th_clkdrv_model clkdrv (.clk, .phi, .phib);
  th_dac_model    dac    (.trim, .dac_mv);
  th_inbuf_model  inbuf  (.v_pin(v_in), .dac_mv, .tp_mv, .step_mv);
  th_core_model   core   (.phi, .phib, .tp_mv, .step_mv, .out_mv);
  th_comp_model   comp   (.clk, .en(comp_en), .swap, .in_mv(out_mv), .q(comp_q));
  th_cal          cal    (.clk, .rst_n, .cal_req, .pd, .comp_q, .bias_ok, .trim, .comp_en, .swap,
                          .cal_done);

  assign v_out = out_mv * 1.0e-3;

  // PARAMETERS
  string param_names [PARAM_COUNT] = '{
      "buf_gain", "buf_k3", "buf_offset_mv", "track_settle",
      "dac_w0_mv", "dac_w1_mv", "dac_w2_mv", "dac_w3_mv",
      "dac_w4_mv", "dac_w5_mv", "dac_w6_mv", "dac_w7_mv",
      "pedestal_mv", "pedestal_slope", "memory", "follower_gain", "follower_offset_mv",
      "comp_threshold0_mv", "comp_threshold1_mv", "comp_noise_mv"};

  // Sets one parameter by its name; 0 for a name the model does not have.
  function automatic bit set_param(input string name, input real value);
    set_param = 1'b1;
    if      (name == "buf_gain")           inbuf.buf_gain = value;
    else if (name == "buf_k3")             inbuf.buf_k3 = value;
    else if (name == "buf_offset_mv")      inbuf.buf_offset_mv = value;
    else if (name == "track_settle")       inbuf.track_settle = value;
    else if (name == "dac_w0_mv")          dac.dac_w0_mv = value;
    else if (name == "dac_w1_mv")          dac.dac_w1_mv = value;
    else if (name == "dac_w2_mv")          dac.dac_w2_mv = value;
    else if (name == "dac_w3_mv")          dac.dac_w3_mv = value;
    else if (name == "dac_w4_mv")          dac.dac_w4_mv = value;
    else if (name == "dac_w5_mv")          dac.dac_w5_mv = value;
    else if (name == "dac_w6_mv")          dac.dac_w6_mv = value;
    else if (name == "dac_w7_mv")          dac.dac_w7_mv = value;
    else if (name == "pedestal_mv")        core.pedestal_mv = value;
    else if (name == "pedestal_slope")     core.pedestal_slope = value;
    else if (name == "memory")             core.memory = value;
    else if (name == "follower_gain")      core.follower_gain = value;
    else if (name == "follower_offset_mv") core.follower_offset_mv = value;
    else if (name == "comp_threshold0_mv") comp.comp_threshold0_mv = value;
    else if (name == "comp_threshold1_mv") comp.comp_threshold1_mv = value;
    else if (name == "comp_noise_mv")      comp.comp_noise_mv = value;
    else                                   set_param = 1'b0;
  endfunction

endmodule
