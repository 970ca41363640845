// Calibration sequencer and SAR search
`timescale 1ns / 1ps
module lpf_sar #(
    parameter int WAIT_CYCLES = 352,
    parameter int RESET_CYCLES = 16,
    parameter int INTEGRATE_CYCLES = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       cmp,
    output logic [6:0] code,
    output logic       cal_done,
    output logic       replica_en,
    output logic       replica_reset,
    output logic       step_en,
    output logic       step_negative,
    output logic       cmp_clk
);

  typedef enum logic [2:0] {
    WAIT_READY,
    SETTLE,
    RESET,
    INTEGRATE,
    LATCH,
    DONE
  } state_t;

  state_t state;
  logic [1:0] reset_sync;
  logic [1:0] ready_sync;
  logic [8:0] count;
  logic [2:0] bit_index;
  logic [6:0] trial;
  logic [6:0] first_result;
  logic search;
  logic pass;
  logic [6:0] decided;
  logic [7:0] sum;
  logic clock;

  // Stop the clock once the code is applied
  // The gate opens again as soon as rst_n clears cal_done, so the reset synchroniser
  // can run on the gated clock too.
  lpf_clock_gate gate (
      .clk(clk),
      .enable(!cal_done),
      .gated_clk(clock)
  );

  // Synchronise the reset release
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  // Synchronise the bias ready flag
  always_ff @(posedge clock or negedge reset_sync[1]) begin
    if (!reset_sync[1]) ready_sync <= 2'b00;
    else ready_sync <= {ready_sync[0], ready};
  end

  // The second search steps negative, so its decision is inverted here
  assign pass = cmp ^ search;
  assign decided = pass ? trial & ~(7'd1 << bit_index) : trial;
  assign sum = {1'b0, first_result} + {1'b0, decided} + 8'd1;

  always_ff @(posedge clock or negedge reset_sync[1]) begin
    if (!reset_sync[1]) begin
      state <= WAIT_READY;
      count <= '0;
      bit_index <= 3'd6;
      trial <= 7'b1000000;
      first_result <= '0;
      search <= 1'b0;
      // Hold mid-scale before the search, because at code 0 the OTA bias is low enough that
      // the output common mode at the fast corner leaves its window.
      code <= 7'b1000000;
      cal_done <= 1'b0;
      replica_en <= 1'b0;
      replica_reset <= 1'b1;
      step_en <= 1'b0;
      step_negative <= 1'b0;
      cmp_clk <= 1'b0;
    end else begin
      case (state)
        // Power the replica and wait for the bias
        WAIT_READY: begin
          replica_en <= 1'b1;
          count <= '0;
          if (ready_sync[1]) state <= SETTLE;
        end

        // Let the replica settle before the first decision
        SETTLE: begin
          count <= count + 1'b1;
          if (count == WAIT_CYCLES - 1) begin
            count <= '0;
            code <= trial;
            state <= RESET;
          end
        end

        // Hold the integrator in reset at the trial code
        RESET: begin
          count <= count + 1'b1;
          if (count == RESET_CYCLES - 1) begin
            count <= '0;
            replica_reset <= 1'b0;
            step_en <= 1'b1;
            state <= INTEGRATE;
          end
        end

        // Integrate the step, then strobe the comparator
        INTEGRATE: begin
          count <= count + 1'b1;
          if (count == INTEGRATE_CYCLES - 1) begin
            count <= '0;
            cmp_clk <= 1'b1;
            state <= LATCH;
          end
        end

        // Keep or clear the trial bit
        LATCH: begin
          cmp_clk <= 1'b0;
          replica_reset <= 1'b1;
          step_en <= 1'b0;
          if (bit_index != 3'd0) begin
            trial <= decided | (7'd1 << (bit_index - 1'b1));
            code <= decided | (7'd1 << (bit_index - 1'b1));
            bit_index <= bit_index - 1'b1;
            state <= RESET;
          end else if (!search) begin
            first_result <= decided;
            search <= 1'b1;
            step_negative <= 1'b1;
            bit_index <= 3'd6;
            trial <= 7'b1000000;
            code <= 7'b1000000;
            state <= RESET;
          end else begin
            code <= sum[7:1];
            state <= DONE;
          end
        end

        // Apply the mean code and power the replica down
        DONE: begin
          cal_done <= 1'b1;
          replica_en <= 1'b0;
          replica_reset <= 1'b1;
          step_negative <= 1'b0;
        end

        default: state <= WAIT_READY;
      endcase
    end
  end

endmodule

// Clock gate with the enable latched while the clock is low
module lpf_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule
