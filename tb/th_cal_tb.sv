`timescale 1ns/1ps

module th_cal_tb;

  // THE LOOP: th_cal closes through the real-number model of pam4_th (its DAC, core and comparator)
  // with ideal weights, 1.25 mV per code step; the comparator's two thresholds are the offset under
  // test, reversed by the swap.
  localparam real STEP_MV = 0.625;     // one trim step
  localparam real LSB_MV = 1.25;       // one step of a search
  localparam real HALF_LSB_MV = 0.625;
  localparam real CLK_NS = 10.0;
  localparam int MIN_CAL_CYCLES = 16 + 2 * 7 * 4;
  localparam int RAMP_CYCLES = 25;     // reset held over a supply ramp, longer than the bias start-up

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_req = 1'b0;
  logic       vdd_up = 1'b1;           // supply up from time 0
  real        v_in = 0.0;              // line idle
  real        v_out;
  logic       cal_done;
  logic [7:0] trim;

  real channel_offset_mv = 0.0;
  real comparator_offset_mv = 0.0;
  int  failures = 0;
  longint cycle = 0;

  pam4_th_model dut (.*);

  always #(CLK_NS / 2.0) clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  task automatic set_param(input string name, input real value);
    if (!dut.set_param(name, value)) begin
      failures++;
      $display("FAIL: the model has no parameter %s", name);
    end
  endtask

  // Unit gains, no compression, memory or pedestal, no comparator noise.
  task automatic ideal_model();
    set_param("buf_gain", 1.0);
    set_param("buf_k3", 0.0);
    set_param("track_settle", 0.0);
    for (int i = 0; i < 8; i++)
      set_param($sformatf("dac_w%0d_mv", i), i == 0 ? STEP_MV : STEP_MV * (1 << i));
    set_param("pedestal_mv", 0.0);
    set_param("memory", 0.0);
    set_param("follower_gain", 1.0);
    set_param("follower_offset_mv", 0.0);
    set_param("comp_noise_mv", 0.0);
  endtask

  // Offset of the track-and-hold (at the buffer) and of the comparator, which the swap reverses:
  // swap low, q = (out + offset > 0); swap high, q = (-out + offset > 0).
  task automatic set_offsets(input real channel_mv, input real comparator_mv);
    channel_offset_mv = channel_mv;
    comparator_offset_mv = comparator_mv;
    set_param("buf_offset_mv", channel_mv);
    set_param("comp_threshold0_mv", -comparator_mv);
    set_param("comp_threshold1_mv", comparator_mv);
  endtask

  // Output at a code by the weights set here (zero halfway between codes 127 and 128).
  function automatic real output_mv(input logic [7:0] code);
    return channel_offset_mv + (2.0 * code - 255.0) * STEP_MV / 2.0;
  endfunction

  // The model's output in the next hold, as the ADC reads it.
  task automatic held_mv(output real out_mv);
    @(negedge clk);
    #1;
    out_mv = v_out * 1.0e3;
  endtask

  // CHECK HELPERS
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at cycle %0d: %s", cycle, what);
    end
  endtask

  task automatic wait_done(input int limit, output int cycles);
    cycles = 0;
    while (!cal_done && cycles < limit) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  task automatic reset_pulse();
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  function automatic real ideal_code_mv(input real code_lsb);
    // channel offset that the trim cancels exactly at this code (in 1.25 mV steps)
    return (127.5 - 2.0 * code_lsb) * STEP_MV;
  endfunction

  // FRACTIONAL CODES, BOTH SIGNS, COMPARATOR OFFSETS
  task automatic sweep_fractions();
    int   whole[6] = '{5, 31, 60, 66, 97, 122};
    real  fraction[4] = '{0.01, 0.49, 0.51, 0.99};
    real  comparator[4] = '{0.0, 3.7, -6.2, 0.9};
    int   cycles;
    real  residual;
    foreach (whole[w]) foreach (fraction[f]) foreach (comparator[c]) begin
      set_offsets(ideal_code_mv(whole[w] + fraction[f]), comparator[c]);
      reset_pulse();
      wait_done(400, cycles);
      held_mv(residual);
      check(cal_done, $sformatf("no cal_done, offset %0.4f mV", channel_offset_mv));
      check(residual <= HALF_LSB_MV + 1e-9 && residual >= -HALF_LSB_MV - 1e-9,
            $sformatf("code %0.2f comparator %0.1f mV: trim %0d residual %0.4f mV",
                      whole[w] + fraction[f], comparator[c], trim, residual));
      check(residual - output_mv(trim) <= 1e-9 && residual - output_mv(trim) >= -1e-9,
            $sformatf("model output %0.4f mV at trim %0d, the weights give %0.4f mV",
                      residual, trim, output_mv(trim)));
    end
  endtask

  // SWAP CANCELS THE COMPARATOR OFFSET
  task automatic swap_cancellation();
    int  cycles;
    real first_mv;
    real second_mv;
    real residual;
    set_offsets(ideal_code_mv(40.3), 8.0);
    reset_pulse();
    wait_done(400, cycles);
    held_mv(residual);
    first_mv = output_mv({dut.cal.first_code, 1'b1}) + STEP_MV;
    second_mv = output_mv(trim) * 2.0 - first_mv;
    check(first_mv < -8.0 + HALF_LSB_MV + 1e-9 && first_mv > -8.0 - HALF_LSB_MV - 1e-9,
          $sformatf("first search lands at %0.3f mV, expected near -8", first_mv));
    check(second_mv < 8.0 + HALF_LSB_MV + 1e-9 && second_mv > 8.0 - HALF_LSB_MV - 1e-9,
          $sformatf("second search lands at %0.3f mV, expected near +8", second_mv));
    check(residual <= HALF_LSB_MV && residual >= -HALF_LSB_MV,
          $sformatf("swap leaves %0.3f mV", residual));
  endtask

  // REQUEST DURING A CALIBRATION RESTARTS IT
  task automatic request_restart();
    int cycles;
    longint request_cycle;
    real residual;
    set_offsets(ideal_code_mv(20.5), 1.5);
    reset_pulse();
    repeat (50) @(posedge clk);
    set_offsets(ideal_code_mv(100.26), comparator_offset_mv);
    @(negedge clk);
    cal_req = 1'b1;
    request_cycle = cycle;
    repeat (4) @(negedge clk);
    cal_req = 1'b0;
    wait_done(400, cycles);
    check(cycle - request_cycle >= MIN_CAL_CYCLES,
          $sformatf("restart done after only %0d cycles", cycle - request_cycle));
    held_mv(residual);
    check(residual <= HALF_LSB_MV && residual >= -HALF_LSB_MV,
          $sformatf("restart leaves %0.3f mV", residual));
  endtask

  // RESET DURING A CALIBRATION
  task automatic reset_abort();
    int cycles;
    real residual;
    set_offsets(ideal_code_mv(90.7), -2.0);
    reset_pulse();
    repeat (60) @(posedge clk);
    #2 rst_n = 1'b0;
    #1;
    check(trim == 8'd128 && !cal_done && !dut.cal.comp_en && !dut.cal.swap,
          $sformatf("reset gives trim %0d cal_done %b comp_en %b swap %b", trim, cal_done,
                    dut.cal.comp_en, dut.cal.swap));
    repeat (3) @(negedge clk);
    check(trim == 8'd128 && !cal_done, "reset does not hold");
    rst_n = 1'b1;
    wait_done(400, cycles);
    held_mv(residual);
    check(cal_done && residual <= HALF_LSB_MV && residual >= -HALF_LSB_MV,
          "no calibration after an aborting reset");
  endtask

  // HANDSHAKE: cal_done falls within 3 cycles of a request, and the next rise is a full calibration
  task automatic request_at(input int before_end, input string what);
    int     cycles;
    int     end_cycles;
    longint request_cycle;
    bit     seen_low;
    set_offsets(ideal_code_mv(33.77), 0.4);
    reset_pulse();
    wait_done(400, end_cycles);
    reset_pulse();
    repeat (end_cycles - before_end) @(posedge clk);
    #1 cal_req = 1'b1;
    request_cycle = cycle;
    seen_low = 1'b0;
    for (int i = 0; i < 4; i++) begin
      @(posedge clk);
      #1;
      if (i == 2) check(!cal_done, $sformatf("%s: cal_done still high 3 cycles after cal_req", what));
    end
    cal_req = 1'b0;
    check(!cal_done, $sformatf("%s: cal_done high once the PHY looks again", what));
    wait_done(400, cycles);
    check(cal_done, $sformatf("%s: no cal_done after the request", what));
    check(cycle - request_cycle >= MIN_CAL_CYCLES,
          $sformatf("%s: cal_done %0d cycles after cal_req, shorter than a calibration", what,
                    cycle - request_cycle));
  endtask

  task automatic handshake();
    int cycles;
    set_offsets(ideal_code_mv(70.2), 0.0);
    reset_pulse();
    wait_done(400, cycles);
    repeat (5) @(posedge clk);
    request_at(-5, "stale cal_done");
    for (int lead = 4; lead >= -2; lead--)
      request_at(lead, $sformatf("request %0d cycles before the end", lead));
  endtask

  // OFFSETS BEYOND THE TRIM RANGE
  // Both searches end at full scale: the code holds at its end instead of wrapping round.
  task automatic full_scale();
    int cycles;
    set_offsets(ideal_code_mv(127.9), 0.0);
    reset_pulse();
    wait_done(400, cycles);
    check(trim == 8'd255, $sformatf("offset past the top of the range gives trim %0d", trim));
    set_offsets(ideal_code_mv(-0.4), 0.0);
    reset_pulse();
    wait_done(400, cycles);
    check(trim == 8'd2, $sformatf("offset past the bottom of the range gives trim %0d", trim));
  endtask

  // CYCLES FROM RESET RELEASE
  // Late bias: the supply drops with the reset and comes back so that the model's bias_ok rises
  // `late` clock periods after the release (its start-up time before that).
  task automatic reset_with_late_bias(input int late);
    @(negedge clk);
    rst_n = 1'b0;
    vdd_up = 1'b0;
    fork
      #(RAMP_CYCLES * CLK_NS + late * CLK_NS + 1.0 - dut.bias.STARTUP_NS) vdd_up = 1'b1;
    join_none
    repeat (RAMP_CYCLES) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic cycle_count();
    int  cycles;
    int  delays[6] = '{0, 1, 10, 20, 30, 50};   // 20: supply ramp ending at the release
    real residual;
    set_offsets(ideal_code_mv(12.49), 0.0);
    reset_pulse();
    wait_done(400, cycles);
    $display("cycles from reset release, bias up: %0d", cycles);
    check(cycles <= 100, $sformatf("%0d cycles with the bias up", cycles));
    foreach (delays[d]) begin
      reset_with_late_bias(delays[d]);
      wait_done(400, cycles);
      $display("cycles from reset release, bias after %0d: %0d", delays[d], cycles);
      check(cycles <= 150, $sformatf("%0d cycles with the bias %0d cycles late", cycles, delays[d]));
      held_mv(residual);
      check(residual <= HALF_LSB_MV && residual >= -HALF_LSB_MV, "late bias residual");
    end
  endtask

  // SEQUENCE
  initial begin
    ideal_model();
    set_offsets(0.0, 0.0);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait (dut.bias_ok === 1'b1);
    sweep_fractions();
    swap_cancellation();
    request_restart();
    reset_abort();
    handshake();
    full_scale();
    cycle_count();
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    $display("failures = %0d", failures + 1);
    $fatal(1, "th_cal bench timed out");
  end

endmodule
