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
  localparam real WAKE_LIMIT_NS = 3000.0;  // pd's fall to cal_done
  localparam logic [7:0] MID_SCALE = 8'd128;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_req = 1'b0;
  logic       pd = 1'b0;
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

  // The clock can be stopped (in either level) and restarted on its own grid.
  bit clk_running = 1'b1;
  always #(CLK_NS / 2.0) if (clk_running) clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  // GATED CLOCK
  // Edges of th_cal's gated clock, and those of them that came with the synchronised pd set.
  int gated_edges = 0;
  int power_down_edges = 0;
  always @(posedge dut.cal.gated_clk) begin
    gated_edges++;
    if (dut.cal.power_down === 1'b1) power_down_edges++;
  end

  // UNKNOWN OUTPUTS
  // Every output of th_cal, from the first reset on, whenever one changes. An unknown bit makes
  // the parity unknown (Icarus 13's $isunknown misreads a concatenation).
  bit watch_outputs = 1'b0;
  always @(trim, cal_done, dut.comp_en, dut.swap)
    if (watch_outputs && (^{trim, cal_done, dut.comp_en, dut.swap}) === 1'bx) begin
      failures++;
      $display("FAIL at %0t ns: unknown output, trim %b cal_done %b comp_en %b swap %b", $time,
               trim, cal_done, dut.comp_en, dut.swap);
    end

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
    set_param("pedestal_slope", 0.0);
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

  // POWER-DOWN STEPS
  // The code a calibration from reset gives for these offsets; the calibration ends done.
  task automatic reference_trim(input real channel_mv, input real comparator_mv,
                                output logic [7:0] code);
    int cycles;
    set_offsets(channel_mv, comparator_mv);
    reset_pulse();
    wait_done(400, cycles);
    check(cal_done === 1'b1, "no cal_done in the reference calibration");
    code = trim;
  endtask

  // pd's rise, off the clock edges, and the abort: synchroniser, then one gated edge.
  task automatic enter_power_down(input string what, output logic [7:0] kept);
    int edges_before;
    logic [7:0] at_rise;
    edges_before = power_down_edges;
    #3 pd = 1'b1;
    at_rise = trim;
    repeat (4) @(posedge clk);
    #1;
    kept = trim;
    check(power_down_edges > edges_before,
          $sformatf("%s: th_cal saw no clock edge with pd set", what));
    check(cal_done === 1'b0 && dut.comp_en === 1'b0 && dut.swap === 1'b0,
          $sformatf("%s: pd leaves cal_done %b comp_en %b swap %b", what, cal_done, dut.comp_en,
                    dut.swap));
    check(kept === at_rise, $sformatf("%s: trim %0d at pd's rise, %0d after", what, at_rise, kept));
  endtask

  // Power-down held: the gated clock stopped, the outputs still.
  task automatic hold_power_down(input string what, input int cycles, input logic [7:0] kept);
    int edges_before;
    edges_before = gated_edges;
    repeat (cycles) @(posedge clk);
    #1;
    check(gated_edges == edges_before,
          $sformatf("%s: %0d gated clock edges in power-down", what, gated_edges - edges_before));
    check(trim === kept && cal_done === 1'b0 && dut.comp_en === 1'b0 && dut.swap === 1'b0,
          $sformatf("%s: in power-down trim %0d (kept %0d) cal_done %b comp_en %b", what, trim, kept,
                    cal_done, dut.comp_en));
  endtask

  // pd's fall: the bias restarts, and a whole calibration must give the reference code.
  task automatic leave_power_down(input string what, input logic [7:0] kept,
                                  input logic [7:0] expected);
    int cycles;
    #3 pd = 1'b0;
    wait (dut.bias_ok === 1'b1);
    check(trim === kept && cal_done === 1'b0,
          $sformatf("%s: trim %0d before the bias is up, kept %0d", what, trim, kept));
    wait_done(600, cycles);
    wake_end(what, expected);
  endtask

  // The end of a calibration that follows a wake or a lost bias.
  task automatic wake_end(input string what, input logic [7:0] expected);
    real residual;
    check(cal_done === 1'b1, $sformatf("%s: no cal_done", what));
    check(trim === expected, $sformatf("%s: trim %0d, a reset gives %0d", what, trim, expected));
    held_mv(residual);
    check(residual <= HALF_LSB_MV && residual >= -HALF_LSB_MV,
          $sformatf("%s: residual %0.3f mV", what, residual));
  endtask

  // POWER-DOWN IN EACH PHASE OF A CALIBRATION
  // The offset moves while the IP is off; pd's fall must calibrate as a reset does, within
  // WAKE_LIMIT_NS.
  task automatic power_down_in(input int phase);
    string      names [5] = '{"waiting for bias", "settling", "first search", "second search", "done"};
    string      what;
    logic [7:0] expected;
    logic [7:0] kept;
    int         cycles;
    longint     fall_cycle;
    what = {"pd while ", names[phase]};
    reference_trim(ideal_code_mv(77.3), 2.5, expected);
    set_offsets(ideal_code_mv(18.6), -1.2);
    case (phase)
      0: begin
        reset_with_late_bias(30);
        repeat (5) @(posedge clk);
        check(dut.bias_ok === 1'b0, {what, ": the bias is already up"});
      end
      1: begin
        reset_pulse();
        wait (dut.bias_ok === 1'b1);
        repeat (8) @(posedge clk);
        check(trim == 8'd129 && dut.comp_en === 1'b0, {what, ": not settling"});
      end
      2: begin
        reset_pulse();
        wait (dut.comp_en === 1'b1);
        repeat (3) @(trim);
      end
      3: begin
        reset_pulse();
        wait (dut.swap === 1'b1);
        repeat (3) @(trim);
      end
      default: begin
        reset_pulse();
        wait_done(400, cycles);
      end
    endcase
    enter_power_down(what, kept);
    set_offsets(ideal_code_mv(77.3), 2.5);
    hold_power_down(what, 40, kept);
    fall_cycle = cycle;
    leave_power_down(what, kept, expected);
    cycles = cycle - fall_cycle;
    $display("cycles from pd's fall, pd while %s: %0d", names[phase], cycles);
    check_full_wake(what, cycles);
    check(cycles * CLK_NS <= WAKE_LIMIT_NS, $sformatf("%s: %0d cycles from pd's fall", what, cycles));
  endtask

  // A wake is a whole start-up: the bias's settling count, then both searches.
  task automatic check_full_wake(string what, int cycles);
    check(cycles >= dut.bias.STARTUP_NS / CLK_NS + MIN_CAL_CYCLES,
          $sformatf("%s: cal_done %0d cycles after pd's fall, shorter than a start-up", what, cycles));
  endtask

  // BIAS_OK FALLING LATE IN POWER-DOWN
  // The bias's own turn-off outlasts the abort: the bias synchroniser must not carry its last 1
  // into the wake, or the calibration starts before the bias is up again.
  task automatic late_bias_fall();
    string      what = "bias_ok falling after the clock stops";
    logic [7:0] expected;
    logic [7:0] kept;
    int         cycles;
    longint     fall_cycle;
    reference_trim(ideal_code_mv(29.9), 0.3, expected);
    force dut.cal.bias_ok = 1'b1;
    enter_power_down(what, kept);
    repeat (4) @(posedge clk);
    release dut.cal.bias_ok;
    hold_power_down(what, 20, kept);
    fall_cycle = cycle;
    leave_power_down(what, kept, expected);
    cycles = cycle - fall_cycle;
    check_full_wake(what, cycles);
  endtask

  // PD PULSES SHORTER THAN A CLOCK PERIOD
  // Width and start before a rising clk edge: a pulse across the edge reaches th_cal, one between
  // edges does not, but the bias drops with either. Both must end in a new calibration.
  task automatic short_pulses();
    real        width [4] = '{3.0, 0.4, 3.0, 8.0};
    real        early_ns [4] = '{1.0, 0.2, 4.5, 9.0};
    string      what;
    logic [7:0] expected;
    int         edges_before;
    int         cycles;
    reference_trim(ideal_code_mv(51.8), -3.3, expected);
    foreach (width[i]) begin
      what = $sformatf("pd pulse of %0.1f ns from %0.1f ns before clk", width[i], early_ns[i]);
      repeat (5) @(posedge clk);
      edges_before = power_down_edges;
      #(CLK_NS - early_ns[i]) pd = 1'b1;
      #(width[i]) pd = 1'b0;
      repeat (5) @(posedge clk);
      #1;
      $display("%s: %0s th_cal", what, power_down_edges > edges_before ? "reaches" : "misses");
      check(cal_done === 1'b0 && dut.comp_en === 1'b0,
            $sformatf("%s: cal_done %b with the bias down", what, cal_done));
      wait_done(600, cycles);
      wake_end(what, expected);
    end
  endtask

  // REQUEST DURING POWER-DOWN
  // A pulse inside power-down and a rise held across pd's fall are both ignored: one calibration
  // follows the wake, and cal_done stays high after it.
  task automatic request_in_power_down();
    string      what = "cal_req in power-down";
    logic [7:0] expected;
    logic [7:0] kept;
    reference_trim(ideal_code_mv(95.1), 0.7, expected);
    enter_power_down(what, kept);
    check(kept === expected, $sformatf("%s: trim %0d kept, calibrated %0d", what, kept, expected));
    #2 cal_req = 1'b1;
    repeat (3) @(posedge clk);
    #2 cal_req = 1'b0;
    hold_power_down(what, 10, kept);
    #2 cal_req = 1'b1;
    hold_power_down(what, 10, kept);
    leave_power_down(what, kept, expected);
    repeat (120) @(posedge clk);
    check(cal_done === 1'b1, {what, ": the held request restarted the calibration"});
    #2 cal_req = 1'b0;
    repeat (10) @(posedge clk);
    check(cal_done === 1'b1 && trim === expected, {what, ": cal_req's fall moved the outputs"});
  endtask

  // RESET DURING POWER-DOWN
  // Reset sets mid-scale at once; released in power-down, the clock stays stopped until pd falls.
  // Then reset held across pd's fall: the calibration follows its release.
  task automatic reset_in_power_down();
    string      what = "reset in power-down";
    logic [7:0] expected;
    logic [7:0] kept;
    int         cycles;
    reference_trim(ideal_code_mv(8.4), 4.1, expected);
    enter_power_down(what, kept);
    #2 rst_n = 1'b0;
    #1;
    check(trim === MID_SCALE && cal_done === 1'b0 && dut.comp_en === 1'b0 && dut.swap === 1'b0,
          $sformatf("%s: trim %0d cal_done %b", what, trim, cal_done));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    hold_power_down(what, 20, MID_SCALE);
    leave_power_down(what, MID_SCALE, expected);
    what = "reset across pd's fall";
    enter_power_down(what, kept);
    #2 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #3 pd = 1'b0;
    repeat (40) @(posedge clk);
    #1;
    check(trim === MID_SCALE && cal_done === 1'b0, {what, ": reset does not hold"});
    rst_n = 1'b1;
    wait_done(400, cycles);
    check(cycles <= 100, $sformatf("%s: %0d cycles from the release, bias up", what, cycles));
    wake_end(what, expected);
  endtask

  // CLOCK STOPPED IN POWER-DOWN
  // pd rises with clk stopped low; clk restarts in power-down and stops again, high; pd falls and
  // the bias comes up with clk stopped; then pd pulses inside one stop, longer and shorter than the
  // bias start-up.
  task automatic clock_stopped();
    string      what = "pd with clk stopped";
    logic [7:0] expected;
    logic [7:0] calibrated;
    logic [7:0] kept;
    int         cycles;
    reference_trim(ideal_code_mv(110.45), 1.6, expected);
    reference_trim(ideal_code_mv(62.2), -0.9, calibrated);
    @(negedge clk);
    #1 clk_running = 1'b0;
    #50 pd = 1'b1;
    #500;
    check(cal_done === 1'b1 && trim === calibrated, {what, ": outputs moved with clk stopped"});
    clk_running = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    kept = trim;
    check(kept === calibrated && cal_done === 1'b0 && dut.comp_en === 1'b0,
          {what, ": no power-down after clk restarts"});
    hold_power_down(what, 20, kept);
    set_offsets(ideal_code_mv(110.45), 1.6);
    @(posedge clk);
    #1 clk_running = 1'b0;
    #300 pd = 1'b0;
    #(dut.bias.STARTUP_NS + 500.0);
    check(trim === kept && cal_done === 1'b0, {what, ": outputs moved with clk stopped"});
    clk_running = 1'b1;
    wait_done(400, cycles);
    check(cycles <= 100, $sformatf("%s: %0d cycles after clk restarts, bias up", what, cycles));
    wake_end(what, expected);

    what = "pd pulse inside a clk stop, longer than the bias start-up";
    @(negedge clk);
    #1 clk_running = 1'b0;
    #20 pd = 1'b1;
    #100 pd = 1'b0;
    #(dut.bias.STARTUP_NS + 100.0);
    clk_running = 1'b1;
    repeat (20) @(posedge clk);
    #1;
    check(cal_done === 1'b1 && trim === expected, {what, ": outputs moved"});

    what = "pd pulse inside a clk stop, shorter than the bias start-up";
    @(negedge clk);
    #1 clk_running = 1'b0;
    #20 pd = 1'b1;
    #30 pd = 1'b0;
    #50 clk_running = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check(cal_done === 1'b0, {what, ": cal_done high with the bias down"});
    wait_done(600, cycles);
    wake_end(what, expected);
  endtask

  // BIAS LOST MID-CALIBRATION
  // A supply dip drops bias_ok in each phase: the calibration aborts within three cycles and a
  // whole one follows the bias's return.
  task automatic bias_loss_in(input int phase);
    string      names [4] = '{"settling", "first search", "second search", "done"};
    string      what;
    logic [7:0] expected;
    int         cycles;
    longint     return_cycle;
    what = {"bias lost while ", names[phase]};
    reference_trim(ideal_code_mv(44.44), -1.8, expected);
    if (phase != 3) reset_pulse();
    case (phase)
      0: begin
        wait (dut.bias_ok === 1'b1);
        repeat (8) @(posedge clk);
      end
      1: begin
        wait (dut.comp_en === 1'b1);
        repeat (3) @(trim);
      end
      2: begin
        wait (dut.swap === 1'b1);
        repeat (3) @(trim);
      end
      default: ;
    endcase
    #3 vdd_up = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check(cal_done === 1'b0 && dut.comp_en === 1'b0 && dut.swap === 1'b0,
          $sformatf("%s: cal_done %b comp_en %b swap %b", what, cal_done, dut.comp_en, dut.swap));
    repeat (10) @(posedge clk);
    #3 vdd_up = 1'b1;
    wait (dut.bias_ok === 1'b1);
    return_cycle = cycle;
    wait_done(400, cycles);
    check(cycle - return_cycle >= MIN_CAL_CYCLES,
          $sformatf("%s: cal_done %0d cycles after the bias returns", what, cycle - return_cycle));
    wake_end(what, expected);
  endtask

  task automatic power_down();
    for (int phase = 0; phase < 5; phase++) power_down_in(phase);
    late_bias_fall();
    short_pulses();
    request_in_power_down();
    reset_in_power_down();
    clock_stopped();
    for (int phase = 0; phase < 4; phase++) bias_loss_in(phase);
  endtask

  // SEQUENCE
  initial begin
    ideal_model();
    set_offsets(0.0, 0.0);
    repeat (3) @(negedge clk);
    watch_outputs = 1'b1;
    rst_n = 1'b1;
    wait (dut.bias_ok === 1'b1);
    sweep_fractions();
    swap_cancellation();
    request_restart();
    reset_abort();
    handshake();
    full_scale();
    cycle_count();
    power_down();
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    $display("failures = %0d", failures + 1);
    $fatal(1, "th_cal bench timed out");
  end

endmodule
