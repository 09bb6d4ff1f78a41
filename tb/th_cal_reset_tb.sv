`timescale 1ns/1ps

module th_cal_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal_req = 1'b0;
  logic       comp_q = 1'bx;
  logic       bias_ok = 1'b0;
  logic [7:0] trim;
  logic       comp_en;
  logic       swap;
  logic       cal_done;
  logic [10:0] unknown = '0;           // one flag for each output bit

  th_cal dut (.*);

  always #5 clk = ~clk;


  task automatic sample();
    logic [10:0] outputs;
    outputs = {trim, comp_en, swap, cal_done};
    for (int i = 0; i < 11; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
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
    repeat (150) begin
      @(negedge clk);
      comp_q = $urandom_range(0, 1);
      sample();
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
