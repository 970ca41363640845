// SAR wrapper for ngspice co-simulation
`timescale 1ns / 1ps
module lpf_sar_cosim (
    input  logic [3:0] in_bits,
    output logic [12:0] out_bits
);

  logic clock;

  // Buffer the clock pin with the kit's clock buffer
  // The cell is simulated through the kit's Verilog model. As transistors its fast edges
  // quadrupled the time points of every calibration run.
  sky130_fd_sc_hd__clkbuf_1 clock_buffer (
      .X(clock),
      .A(in_bits[3])
  );

  lpf_sar sar (
      .clk(clock),
      .rst_n(in_bits[2]),
      .ready(in_bits[1]),
      .cmp(in_bits[0]),
      .code(out_bits[12:6]),
      .cal_done(out_bits[5]),
      .replica_en(out_bits[4]),
      .replica_reset(out_bits[3]),
      .step_en(out_bits[2]),
      .step_negative(out_bits[1]),
      .cmp_clk(out_bits[0])
  );

  // Report each search result to the analog log
  // The sample is taken at the edge that ends the search, before the registers update.
  always @(posedge sar.clock) begin
    if (sar.state == sar.LATCH && sar.bit_index == 3'd0) begin
      if (sar.search) $display("lpf_sar: search_negative = %0d", sar.decided);
      else $display("lpf_sar: search_positive = %0d", sar.decided);
      $fflush;
    end
  end

  // Report the clock cycles from the bias ready flag to cal_done
  // The count runs on the clock before the gate, so an edge that the gate lets through
  // after cal_done would show as a longer count in a rerun, not here.
  int cycles = -1;
  always @(posedge in_bits[3] or negedge in_bits[2]) begin
    if (!in_bits[2]) cycles <= -1;
    else if (cycles < 0 && in_bits[1]) cycles <= 1;
    else if (cycles > 0 && !out_bits[5]) cycles <= cycles + 1;
  end
  always @(posedge out_bits[5]) begin
    $display("lpf_sar: ready_to_done_cycles = %0d", cycles);
    $fflush;
  end

endmodule
