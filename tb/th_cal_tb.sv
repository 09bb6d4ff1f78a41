`timescale 1ns/1ps

module th_cal_tb;

  // CHANNEL STAND-IN
  localparam real STEP_MV = 0.625;     // one trim step
  localparam real LSB_MV = 1.25;       // one step of a search
  localparam real HALF_LSB_MV = 0.625;
  localparam int MIN_CAL_CYCLES = 16 + 2 * 7 * 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_req = 1'b0;
  logic       comp_q = 1'b0;
  logic       bias_ok = 1'b1;
  logic [7:0] trim;
  logic       comp_en;
  logic       swap;
  logic       cal_done;

  real channel_offset_mv = 0.0;
  real comparator_offset_mv = 0.0;
  int  failures = 0;
  longint cycle = 0;

  th_cal dut (.*);

  always #5 clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  function automatic real output_mv(input logic [7:0] code);
    return channel_offset_mv + (2.0 * code - 255.0) * STEP_MV / 2.0;
  endfunction

  // The comparator strobes a short delay into the hold phase and its latch keeps the decision.
  always @(negedge clk) begin
    if (comp_en) begin
      real seen_mv;
      #1;
      seen_mv = swap ? -output_mv(trim) : output_mv(trim);
      comp_q <= (seen_mv + comparator_offset_mv > 0.0);
    end
  end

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
      channel_offset_mv = ideal_code_mv(whole[w] + fraction[f]);
      comparator_offset_mv = comparator[c];
      reset_pulse();
      wait_done(400, cycles);
      residual = output_mv(trim);
      check(cal_done, $sformatf("no cal_done, offset %0.4f mV", channel_offset_mv));
      check(residual <= HALF_LSB_MV + 1e-9 && residual >= -HALF_LSB_MV - 1e-9,
            $sformatf("code %0.2f comparator %0.1f mV: trim %0d residual %0.4f mV",
                      whole[w] + fraction[f], comparator[c], trim, residual));
    end
  endtask

  // SWAP CANCELS THE COMPARATOR OFFSET
  task automatic swap_cancellation();
    int  cycles;
    real first_mv;
    real second_mv;
    channel_offset_mv = ideal_code_mv(40.3);
    comparator_offset_mv = 8.0;
    reset_pulse();
    wait_done(400, cycles);
    first_mv = output_mv({dut.first_code, 1'b1}) + STEP_MV;
    second_mv = output_mv(trim) * 2.0 - first_mv;
    check(first_mv < -8.0 + HALF_LSB_MV + 1e-9 && first_mv > -8.0 - HALF_LSB_MV - 1e-9,
          $sformatf("first search lands at %0.3f mV, expected near -8", first_mv));
    check(second_mv < 8.0 + HALF_LSB_MV + 1e-9 && second_mv > 8.0 - HALF_LSB_MV - 1e-9,
          $sformatf("second search lands at %0.3f mV, expected near +8", second_mv));
    check(output_mv(trim) <= HALF_LSB_MV && output_mv(trim) >= -HALF_LSB_MV,
          $sformatf("swap leaves %0.3f mV", output_mv(trim)));
  endtask

  // REQUEST DURING A CALIBRATION RESTARTS IT
  task automatic request_restart();
    int cycles;
    longint request_cycle;
    channel_offset_mv = ideal_code_mv(20.5);
    comparator_offset_mv = 1.5;
    reset_pulse();
    repeat (50) @(posedge clk);
    channel_offset_mv = ideal_code_mv(100.26);
    @(negedge clk);
    cal_req = 1'b1;
    request_cycle = cycle;
    repeat (4) @(negedge clk);
    cal_req = 1'b0;
    wait_done(400, cycles);
    check(cycle - request_cycle >= MIN_CAL_CYCLES,
          $sformatf("restart done after only %0d cycles", cycle - request_cycle));
    check(output_mv(trim) <= HALF_LSB_MV && output_mv(trim) >= -HALF_LSB_MV,
          $sformatf("restart leaves %0.3f mV", output_mv(trim)));
  endtask

  // RESET DURING A CALIBRATION
  task automatic reset_abort();
    int cycles;
    channel_offset_mv = ideal_code_mv(90.7);
    comparator_offset_mv = -2.0;
    reset_pulse();
    repeat (60) @(posedge clk);
    #2 rst_n = 1'b0;
    #1;
    check(trim == 8'd128 && !cal_done && !comp_en && !swap,
          $sformatf("reset gives trim %0d cal_done %b comp_en %b swap %b", trim, cal_done, comp_en, swap));
    repeat (3) @(negedge clk);
    check(trim == 8'd128 && !cal_done, "reset does not hold");
    rst_n = 1'b1;
    wait_done(400, cycles);
    check(cal_done && output_mv(trim) <= HALF_LSB_MV && output_mv(trim) >= -HALF_LSB_MV,
          "no calibration after an aborting reset");
  endtask

  // HANDSHAKE: cal_done falls within 3 cycles of a request, and the next rise is a full calibration
  task automatic request_at(input int before_end, input string what);
    int     cycles;
    int     end_cycles;
    longint request_cycle;
    bit     seen_low;
    channel_offset_mv = ideal_code_mv(33.77);
    comparator_offset_mv = 0.4;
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
    channel_offset_mv = ideal_code_mv(70.2);
    comparator_offset_mv = 0.0;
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
    comparator_offset_mv = 0.0;
    channel_offset_mv = ideal_code_mv(127.9);
    reset_pulse();
    wait_done(400, cycles);
    check(trim == 8'd255, $sformatf("offset past the top of the range gives trim %0d", trim));
    channel_offset_mv = ideal_code_mv(-0.4);
    reset_pulse();
    wait_done(400, cycles);
    check(trim == 8'd2, $sformatf("offset past the bottom of the range gives trim %0d", trim));
  endtask

  // CYCLES FROM RESET RELEASE
  task automatic cycle_count();
    int cycles;
    int delays[5] = '{0, 1, 10, 30, 50};
    channel_offset_mv = ideal_code_mv(12.49);
    comparator_offset_mv = 0.0;
    bias_ok = 1'b1;
    reset_pulse();
    wait_done(400, cycles);
    $display("cycles from reset release, bias up: %0d", cycles);
    check(cycles <= 100, $sformatf("%0d cycles with the bias up", cycles));
    foreach (delays[d]) begin
      bias_ok = 1'b0;
      reset_pulse();
      fork
        begin
          repeat (delays[d]) @(posedge clk);
          #1 bias_ok = 1'b1;
        end
      join_none
      wait_done(400, cycles);
      $display("cycles from reset release, bias after %0d: %0d", delays[d], cycles);
      check(cycles <= 150, $sformatf("%0d cycles with the bias %0d cycles late", cycles, delays[d]));
      check(output_mv(trim) <= HALF_LSB_MV && output_mv(trim) >= -HALF_LSB_MV, "late bias residual");
    end
  endtask

  // SEQUENCE
  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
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
