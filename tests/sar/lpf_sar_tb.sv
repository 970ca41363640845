// Self-checking testbench of the calibration logic
`timescale 1ns / 1ps
module lpf_sar_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic ready = 1'b0;
  logic cmp;
  logic [6:0] code;
  logic cal_done, replica_en, replica_reset, step_en, step_negative, cmp_clk;

  int failures = 0;
  int unknown_outputs = 0;
  int threshold_positive;
  int threshold_negative;

  lpf_sar dut (.*);

  always #31.25 clk = ~clk;

  // Replica and comparator model: the step passes the reference above a threshold code
  always_comb begin
    if (step_negative) cmp = !(int'(code) > threshold_negative);
    else cmp = int'(code) > threshold_positive;
  end

  // Count cycles between the step release and the strobe
  int since_release = -1;
  int reset_length = 0;
  int strobes = 0;
  int ready_cycle = -1;
  int cycle = 0;
  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (replica_reset) reset_length <= reset_length + 1;
    if (since_release >= 0) since_release <= since_release + 1;
  end

  always @(negedge replica_reset) begin
    if (rst_n && reset_length < 16) begin
      $display("FAIL: reset held %0d cycles", reset_length);
      failures++;
    end
    if (rst_n && !step_en) begin
      #1;
      if (!step_en) begin
        $display("FAIL: step not applied with the reset release");
        failures++;
      end
    end
    since_release = 0;
  end

  always @(posedge replica_reset) reset_length = 0;

  always @(posedge cmp_clk) begin
    strobes++;
    if (since_release != 12) begin
      $display("FAIL: strobe %0d cycles after the release", since_release);
      failures++;
    end
    if (ready_cycle < 0 || cycle - ready_cycle < 352) begin
      $display("FAIL: strobe only %0d cycles after ready", cycle - ready_cycle);
      failures++;
    end
  end

  task automatic check_known(string where);
    if ((^{code, cal_done, replica_en, replica_reset, step_en, step_negative, cmp_clk}) === 1'bx) begin
      $display("FAIL: unknown output %s: %b", where, {code, cal_done, replica_en, replica_reset, step_en, step_negative, cmp_clk});
      unknown_outputs++;
    end
  endtask

  task automatic calibrate(int positive, int negative, int expected);
    threshold_positive = positive;
    threshold_negative = negative;
    strobes = 0;
    rst_n = 1'b0;
    ready = 1'b0;
    ready_cycle = -1;
    #100;
    check_known("in reset");
    if (replica_en || cal_done || cmp_clk) begin
      $display("FAIL: replica or done active in reset");
      failures++;
    end
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    ready = 1'b1;
    ready_cycle = cycle;
    wait (cal_done);
    repeat (2) @(posedge clk);
    check_known("after calibration");
    if (code !== expected[6:0]) begin
      $display("FAIL: thresholds %0d and %0d gave code %0d, expected %0d", positive, negative, code, expected);
      failures++;
    end
    if (strobes != 14) begin
      $display("FAIL: %0d strobes", strobes);
      failures++;
    end
    if (replica_en) begin
      $display("FAIL: replica still enabled after calibration");
      failures++;
    end
    $display("thresholds %0d and %0d: code %0d", positive, negative, code);
  endtask

  initial begin
    #5 rst_n = 1'b0;
    #1 check_known("at reset");
    calibrate(59, 59, 59);
    calibrate(61, 57, 59);
    calibrate(57, 62, 60);
    calibrate(0, 0, 0);
    calibrate(127, 127, 127);
    calibrate(-1, 127, 64);
    calibrate(100, 20, 60);

    // an enable toggle in the middle of a search starts again
    threshold_positive = 40;
    threshold_negative = 44;
    rst_n = 1'b1;
    #5000;
    rst_n = 1'b0;
    calibrate(40, 44, 42);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
