// Runner of the real-number model:
//   vvp -n build/model/pam4_th_model.vvp +params=FILE +mode=levels|calibrate [+seed=N]
// levels: reset held, trim at mid-scale, 34 samples of the 17-symbol PAM4 pattern.
// calibrate: line idle, rst_n released at 20 ns, th_cal run to cal_done.
`timescale 1ns/1ps

module pam4_th_model_run;

  localparam real CLK_NS = 10.0;       // track while high, hold while low; first fall at 10 ns
  localparam real UI_NS = 1.0;         // 1 GBd
  localparam int  SAMPLES = 34;        // the pattern twice round
  localparam int  CAL_LIMIT = 2000;    // clock cycles

  int  pattern [17] = '{0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0};
  real level_v [4] = '{-0.2, -0.2 / 3.0, 0.2 / 3.0, 0.2};   // at the pins, 400 mVppd

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_req = 1'b0;
  logic       pd = 1'b0;               // never powered down here
  logic       vdd_up = 1'b1;
  real        v_in = 0.0;
  real        v_out;
  logic       cal_done;
  logic [7:0] trim;

  pam4_th_model dut (.*);

  always #(CLK_NS / 2.0) clk = ~clk;

  task automatic stop(input string message);
    $fdisplay(32'h8000_0002, "pam4_th_model_run: %s", message);
    $fatal(1, "no figures");
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // PARAMETER FILE: "name = value" lines, "#" starts a comment, every parameter exactly once.
  task automatic load_params(input string path);
    int    fd;
    int    line_no = 0;
    int    cut;
    int    eq;
    int    index;
    string line;
    string name;
    string rest;
    real   value;
    bit    seen [];
    seen = new[dut.PARAM_COUNT];
    fd = $fopen(path, "r");
    if (fd == 0) stop({"cannot read ", path});
    while ($fgets(line, fd) > 0) begin
      line_no++;
      cut = line.len();
      for (int i = line.len() - 1; i >= 0; i--) if (line[i] == "#") cut = i;
      if (cut == 0) continue;
      line = line.substr(0, cut - 1);
      if ($sscanf(line, "%s", name) < 1) continue;
      eq = -1;
      for (int i = line.len() - 1; i >= 0; i--) if (line[i] == "=") eq = i;
      if (eq <= 0 || eq == line.len() - 1) stop($sformatf("%s:%0d: not 'name = value'", path, line_no));
      if ($sscanf(line.substr(0, eq - 1), "%s%s", name, rest) != 1)
        stop($sformatf("%s:%0d: not 'name = value'", path, line_no));
      if ($sscanf(line.substr(eq + 1, line.len() - 1), "%f%s", value, rest) != 1)
        stop($sformatf("%s:%0d: %s is not a number", path, line_no, name));
      index = -1;
      for (int i = 0; i < dut.PARAM_COUNT; i++) if (dut.param_names[i] == name) index = i;
      if (index < 0) stop($sformatf("%s:%0d: unknown parameter %s", path, line_no, name));
      if (seen[index]) stop($sformatf("%s:%0d: %s given twice", path, line_no, name));
      seen[index] = 1'b1;
      void'(dut.set_param(name, value));
    end
    $fclose(fd);
    for (int i = 0; i < dut.PARAM_COUNT; i++)
      if (!seen[i]) stop($sformatf("%s: %s missing", path, dut.param_names[i]));
  endtask

  // LEVELS: symbol j of the pattern is on the line from 9.5 + j ns to 10.5 + j ns, so sample k
  // (clk falling at 10 + 10k ns) sees symbol 10k mod 17 and, one symbol earlier, 10k - 1.
  task automatic run_levels();
    real sum [4] = '{0.0, 0.0, 0.0, 0.0};
    real low [4];
    real high [4];
    int  count [4] = '{0, 0, 0, 0};
    real isi = 0.0;
    fork
      begin
        v_in = level_v[pattern[16]];
        #(CLK_NS - UI_NS / 2.0);
        for (int j = 0; ; j++) begin
          v_in = level_v[pattern[j % 17]];
          #(UI_NS);
        end
      end
    join_none
    for (int k = 0; k < SAMPLES; k++) begin
      int  level;
      real out_mv;
      @(negedge clk);
      #0.1;
      level = pattern[(10 * k) % 17];
      out_mv = v_out * 1.0e3;
      if (count[level] == 0 || out_mv < low[level]) low[level] = out_mv;
      if (count[level] == 0 || out_mv > high[level]) high[level] = out_mv;
      sum[level] += out_mv;
      count[level]++;
    end
    for (int i = 0; i < 4; i++) $display("level%0d_mv = %0.6f", i, sum[i] / count[i]);
    for (int i = 0; i < 4; i++) if (high[i] - low[i] > isi) isi = high[i] - low[i];
    $display("isi_mv = %0.6f", isi);
  endtask

  // CALIBRATE: precal is the last hold at trim 128; residual the first hold after cal_done.
  task automatic run_calibrate();
    int  cycles = 0;
    real precal = 0.0;
    real residual;
    real final_out;
    v_in = 0.0;
    fork
      forever begin
        @(negedge clk);
        #0.1;
        if (trim != 8'd128) break;
        precal = magnitude(v_out * 1.0e3);
      end
    join_none
    #20 rst_n = 1'b1;
    while (cal_done !== 1'b1) begin
      @(posedge clk);
      cycles++;
      #0.1;
      if (cycles > CAL_LIMIT) stop($sformatf("no cal_done within %0d cycles", CAL_LIMIT));
    end
    @(negedge clk);
    #0.1;
    final_out = v_out * 1.0e3;
    residual = magnitude(final_out);
    $display("precal_mv = %0.6f", precal);
    $display("residual_mv = %0.6f", residual);
    $display("final_out_mv = %0.6f", final_out);
    $display("trim_code = %0d", trim);
    $display("cal_cycles = %0d", cycles);
  endtask

  initial begin
    string path;
    string mode;
    int    seed;
    if (!$value$plusargs("params=%s", path)) stop("no +params=FILE");
    if (!$value$plusargs("mode=%s", mode)) stop("no +mode=levels|calibrate");
    if (mode != "levels" && mode != "calibrate") stop({"unknown mode ", mode});
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    load_params(path);
    dut.comp.seed = seed;
    if (mode == "levels") run_levels();
    else run_calibrate();
    $finish(0);
  end

endmodule
