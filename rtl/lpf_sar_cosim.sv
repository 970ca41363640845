// SAR wrapper for ngspice co-simulation
`timescale 1ns / 1ps
module lpf_sar_cosim (
    input  logic [3:0] in_bits,
    output logic [12:0] out_bits
);

  lpf_sar sar (
      .clk(in_bits[3]),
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

endmodule
