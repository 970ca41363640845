// Self-checking testbench of the calibration logic
`timescale 1ns / 1ps
module lpf_sar_tb;

  localparam int READY_TO_DONE = 762;
  localparam int CYCLE_LIMIT = 1000;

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
  bit reset_seen = 1'b0;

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

  // Check every output on every cycle once reset has been applied
  always @(negedge clk) begin
    if (reset_seen) check_known($sformatf("at cycle %0d", cycle));
  end

  always @(negedge rst_n) reset_seen = 1'b1;

  // Watch outputs and the internal clock for activity after cal_done
  int toggles = 0;
  bit watch = 1'b0;
  always @(code, replica_en, replica_reset, step_en, step_negative, cmp_clk, posedge dut.clock) begin
    if (watch) toggles++;
  end

  task automatic start(int positive, int negative);
    threshold_positive = positive;
    threshold_negative = negative;
    strobes = 0;
    watch = 1'b0;
    @(negedge clk);
    rst_n = 1'b0;
    ready = 1'b0;
    ready_cycle = -1;
    #100;
    check_known("in reset");
    if (replica_en || cal_done || cmp_clk || step_en || code !== 7'd0) begin
      $display("FAIL: outputs active in reset");
      failures++;
    end
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    @(negedge clk);
    ready = 1'b1;
    ready_cycle = cycle;
  endtask

  task automatic finish(int positive, int negative, int expected);
    int edges = 0;
    while (!cal_done && edges < CYCLE_LIMIT) begin
      @(posedge clk);
      edges++;
      #1;
    end
    if (!cal_done) begin
      $display("FAIL: no cal_done within %0d cycles", CYCLE_LIMIT);
      failures++;
    end else if (edges != READY_TO_DONE) begin
      $display("FAIL: cal_done at clock edge %0d after ready, expected %0d", edges, READY_TO_DONE);
      failures++;
    end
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
    if (replica_en || step_en || step_negative || !replica_reset) begin
      $display("FAIL: replica still active after calibration");
      failures++;
    end

    // Toggle the inputs after the search, which the gated logic must ignore
    toggles = 0;
    watch = 1'b1;
    repeat (20) begin
      @(negedge clk);
      threshold_positive = 127 - threshold_positive;
      threshold_negative = 127 - threshold_negative;
      ready = !ready;
    end
    ready = 1'b1;
    watch = 1'b0;
    if (toggles != 0) begin
      $display("FAIL: %0d output or clock toggles after cal_done", toggles);
      failures++;
    end
    if (!cal_done || code !== expected[6:0]) begin
      $display("FAIL: result lost after cal_done");
      failures++;
    end
    $display("thresholds %0d and %0d: code %0d after %0d cycles", positive, negative, code, edges);
  endtask

  task automatic calibrate(int positive, int negative, int expected);
    start(positive, negative);
    finish(positive, negative, expected);
  endtask

  // Abort a search at a given strobe and a fraction of a cycle, then run a whole calibration
  task automatic abort(int strobe_count, int positive, int negative, int expected);
    start(70, 30);
    wait (strobes == strobe_count);
    repeat (5) @(posedge clk);
    #17;
    rst_n = 1'b0;
    #1;
    check_known("in an aborted search");
    if (replica_en || cal_done || cmp_clk || step_en || step_negative || !replica_reset) begin
      $display("FAIL: outputs active after reset in strobe %0d", strobe_count);
      failures++;
    end
    #300;
    calibrate(positive, negative, expected);
  endtask

  initial begin
    $display("lpf_sar_tb: started");
    #5 rst_n = 1'b0;
    #1 check_known("at reset");
    calibrate(59, 59, 59);
    calibrate(61, 57, 59);

    // unequal searches in both orders, rounded half up
    calibrate(57, 62, 60);
    calibrate(62, 57, 60);
    calibrate(58, 61, 60);
    calibrate(61, 58, 60);
    calibrate(0, 1, 1);
    calibrate(1, 0, 1);
    calibrate(126, 127, 127);
    calibrate(127, 126, 127);

    // ends of the range
    calibrate(0, 0, 0);
    calibrate(127, 127, 127);
    calibrate(-1, 127, 64);
    calibrate(127, -1, 64);
    calibrate(100, 20, 60);

    // en low in the middle of either search starts again
    abort(3, 40, 44, 42);
    abort(10, 44, 41, 43);
    abort(0, 33, 34, 34);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Stop a hung run
  initial begin
    #(64.0 * CYCLE_LIMIT * 40);
    $display("FAIL: testbench timed out");
    failures++;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
