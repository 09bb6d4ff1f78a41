// Offset calibration sequencer of the track-and-hold, two comparator-swapped successive-approximation searches.
`timescale 1ns/1ps

module th_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       pd,
    input  logic       comp_q,
    input  logic       bias_ok,
    output logic [7:0] trim,
    output logic       comp_en,
    output logic       swap,
    output logic       cal_done
);

  localparam int SETTLE_CYCLES = 16;
  localparam int BIT_CYCLES = 4;       // set, two track phases of settling, decide
  localparam logic [6:0] FIRST_TRIAL = 7'h40;
  localparam logic [7:0] MID_SCALE = 8'd128;

  typedef enum logic [1:0] {DONE, WAIT_BIAS, SETTLE, SEARCH} state_t;

  // POWER-DOWN SYNCHRONISER AND CLOCK GATE
  // Only these two flip-flops and the gate run on the free clk. Reset counts as power-down, so the
  // gated clock is stopped while rst_n is low and its first edge comes with the third clk edge
  // after the release.
  logic [1:0] pd_sync;
  logic       power_down;
  logic       asleep;                  // the sequencer has taken power_down
  logic       clock_on;
  logic       gated_clk;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pd_sync <= 2'b11;
    else        pd_sync <= {pd_sync[0], pd};
  end

  assign power_down = pd_sync[1];

  // The clock stops only once the sequencer has seen an edge with power_down set, and restarts as
  // soon as power_down falls. The gate's latch holds the enable through each high phase.
  assign clock_on = ~(power_down & asleep);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .GCLK(gated_clk),
      .GATE(clock_on),
      .CLK (clk)
  );

  // Every flip-flop below runs on gated_clk. rst_n reaches them directly: its release cannot meet
  // one of their clock edges, since their clock is stopped then.

  // INPUT SYNCHRONISERS
  logic [2:0] request_sync;            // two stages and the previous value
  logic [1:0] bias_sync;
  logic       request_edge;
  logic       request_arriving;
  logic       bias_ready;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      request_sync <= 3'b000;
      bias_sync    <= 2'b00;
    end else if (power_down) begin
      // The clock may stop after this edge: bias_ok falls in power-down, so no 1 may be carried
      // into the wake, and a cal_req level held across it is no edge.
      request_sync <= 3'b111;
      bias_sync    <= 2'b00;
    end else begin
      request_sync <= {request_sync[1:0], cal_req};
      bias_sync    <= {bias_sync[0], bias_ok};
    end
  end

  assign request_edge     = request_sync[1] & ~request_sync[2];
  assign request_arriving = request_sync[0] & ~request_sync[1];
  assign bias_ready       = bias_sync[1];

  // DECISION
  state_t     state;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic [6:0] code;
  logic [6:0] first_code;
  logic [6:0] decided_code;
  logic [6:0] trial_code;
  logic       too_high;
  logic [8:0] final_sum;
  logic       restart;

  // The comparator inputs are exchanged in the second search, so its decision is inverted there.
  assign too_high = comp_q ^ swap;

  always_comb begin
    decided_code = code;
    if (too_high) decided_code[bit_index] = 1'b0;
    trial_code = decided_code;
    if (bit_index != 3'd0) trial_code[bit_index - 3'd1] = 1'b1;
  end

  // Each search stops at the last trial point below its threshold, so the centre of the two
  // final bins is one half step above their mean. Two full-scale codes reach 256: hold 255.
  assign final_sum = {2'b00, first_code} + {2'b00, decided_code} + 9'd2;

  // A supply dip drops bias_ok: the decisions so far are void, cal_done falls, and a calibration
  // follows its return. In WAIT_BIAS the restart only holds what is already there.
  assign restart = power_down | request_edge | ~bias_ready;

  // SEQUENCER
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) asleep <= 1'b1;
    else        asleep <= power_down;
  end

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= WAIT_BIAS;
      count      <= '0;
      bit_index  <= 3'd6;
      code       <= FIRST_TRIAL;
      first_code <= '0;
      trim       <= MID_SCALE;
      comp_en    <= 1'b0;
      swap       <= 1'b0;
      cal_done   <= 1'b0;
    end else if (restart) begin
      // Power-down, a request and a loss of the bias abort alike and keep the trim; the
      // calibration starts again once the bias is up.
      state     <= WAIT_BIAS;
      count     <= '0;
      bit_index <= 3'd6;
      code      <= FIRST_TRIAL;
      comp_en   <= 1'b0;
      swap      <= 1'b0;
      cal_done  <= 1'b0;
    end else begin
      case (state)
        WAIT_BIAS: begin
          if (bias_ready) begin
            state <= SETTLE;
            count <= '0;
            trim  <= {FIRST_TRIAL, 1'b1};
          end
        end

        SETTLE: begin
          if (count == 4'(SETTLE_CYCLES - 1)) begin
            state   <= SEARCH;
            count   <= '0;
            comp_en <= 1'b1;
          end else begin
            count <= count + 4'd1;
          end
        end

        SEARCH: begin
          if (count != 4'(BIT_CYCLES - 1)) begin
            count <= count + 4'd1;
          end else begin
            count <= '0;
            if (bit_index != 3'd0) begin
              code      <= trial_code;
              bit_index <= bit_index - 3'd1;
              trim      <= {trial_code, 1'b1};
            end else if (!swap) begin
              first_code <= decided_code;
              code       <= FIRST_TRIAL;
              bit_index  <= 3'd6;
              swap       <= 1'b1;
              trim       <= {FIRST_TRIAL, 1'b1};
            end else begin
              trim    <= final_sum[8] ? 8'd255 : final_sum[7:0];
              comp_en <= 1'b0;
              swap    <= 1'b0;
              code    <= FIRST_TRIAL;
              bit_index <= 3'd6;
              // A request already in the synchroniser restarts at once, so cal_done never
              // rises for a calibration that began before the request.
              if (request_arriving) begin
                state <= WAIT_BIAS;
              end else begin
                state    <= DONE;
                cal_done <= 1'b1;
              end
            end
          end
        end

        default: ;  // DONE holds until a restart
      endcase
    end
  end

endmodule
