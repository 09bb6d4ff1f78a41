`timescale 1ns/1ps

module th_cal_reset_tb;

  // Two copies of th_cal from time 0: one awake, one in power-down. After 150 cycles each
  // changes its pd state and runs 150 more.
  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal_req = 1'b0;
  logic       comp_q = 1'bx;
  logic       bias_ok = 1'b0;
  logic       pd_awake = 1'b0;
  logic       pd_asleep = 1'b1;
  logic [7:0] trim_awake;
  logic [7:0] trim_asleep;
  logic       comp_en_awake;
  logic       comp_en_asleep;
  logic       swap_awake;
  logic       swap_asleep;
  logic       cal_done_awake;
  logic       cal_done_asleep;
  logic [21:0] unknown = '0;           // one flag for each output bit of each copy

  th_cal awake (.clk, .rst_n, .cal_req, .pd(pd_awake), .comp_q, .bias_ok, .trim(trim_awake),
                .comp_en(comp_en_awake), .swap(swap_awake), .cal_done(cal_done_awake));
  th_cal asleep (.clk, .rst_n, .cal_req, .pd(pd_asleep), .comp_q, .bias_ok, .trim(trim_asleep),
                 .comp_en(comp_en_asleep), .swap(swap_asleep), .cal_done(cal_done_asleep));

  always #5 clk = ~clk;

  task automatic sample();
    logic [21:0] outputs;
    outputs = {trim_asleep, comp_en_asleep, swap_asleep, cal_done_asleep,
               trim_awake, comp_en_awake, swap_awake, cal_done_awake};
    for (int i = 0; i < 22; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  task automatic run(input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      comp_q = $urandom_range(0, 1);
      sample();
    end
  endtask

  initial begin
    rst_n = 1'b0;
    #1 sample();
    repeat (4) begin
      @(negedge clk);
      sample();
    end
    rst_n = 1'b1;
    bias_ok = 1'b1;
    run(150);
    pd_awake = 1'b1;
    pd_asleep = 1'b0;
    run(150);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
