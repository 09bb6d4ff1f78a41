// Single-vector wrapper of th_cal for the XSPICE d_cosim instance.
`timescale 1ns/1ps

module th_cal_cosim (
    input  logic [5:0]  inputs,        // clk rst_n cal_req pd comp_q bias_ok
    output logic [10:0] outputs        // trim[7:0] comp_en swap cal_done
);

  th_cal calibration (
      .clk     (inputs[5]),
      .rst_n   (inputs[4]),
      .cal_req (inputs[3]),
      .pd      (inputs[2]),
      .comp_q  (inputs[1]),
      .bias_ok (inputs[0]),
      .trim    (outputs[10:3]),
      .comp_en (outputs[2]),
      .swap    (outputs[1]),
      .cal_done(outputs[0])
  );

endmodule
