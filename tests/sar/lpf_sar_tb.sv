// Self-checking testbench of the calibration logic
`timescale 1ns / 1ps
module lpf_sar_tb;

  localparam int READY_TO_DONE = 762;
  localparam int CYCLE_LIMIT = 1000;
  localparam logic [6:0] RESET_CODE = 7'd64;
  localparam int BENCH_CYCLE_LIMIT = 1_000_000;
  localparam int SWEEP_POINTS = 64;
  localparam real CLOCK_PERIOD = 62.5;
  localparam real LATCH_TIME = 12 * CLOCK_PERIOD;
  localparam real STEP = 0.2;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic ready = 1'b0;
  logic cmp = 1'b0;
  logic [6:0] code;
  logic cal_done, replica_en, replica_reset, step_en, step_negative, cmp_clk;

  int failures = 0;
  int unknown_outputs = 0;
  int calibrations = 0;
  int aborts = 0;
  bit reset_seen = 1'b0;

  // Replica time constant at alpha 1 and input-referred offsets of the case under test
  real time_constant = 700.0;
  real replica_offset = 0.0;
  real comparator_offset = 0.0;

  lpf_sar dut (.*);

  always #31.25 clk = ~clk;

  // Replica and comparator model
  function automatic real alpha(int k);
    return 0.45 + k / 256.0;
  endfunction

  function automatic bit compare(int k, bit negative, real scale, real offset, real elapsed);
    real sign;
    real tau;
    real output_voltage;
    sign = negative ? -1.0 : 1.0;
    tau = scale / alpha(k);
    output_voltage = sign * STEP * (1.0 - $exp(-elapsed / tau));
    return output_voltage + offset > sign * STEP / 2.0;
  endfunction

  // Scale that puts the crossing of half the step exactly at a real code
  function automatic real scale_for(real ideal_code);
    return (0.45 + ideal_code / 256.0) * LATCH_TIME / $ln(2.0);
  endfunction

  // Reference search over every code
  // A step of either sign that has passed its reference at the latch means the code is too
  // high, so the search keeps the highest code at which the step has not passed it.
  function automatic int reference_search(bit negative);
    int result = 0;
    for (int k = 0; k < 128; k++) begin
      if (compare(k, negative, time_constant, replica_offset + comparator_offset, LATCH_TIME) == negative)
        result = k;
    end
    return result;
  endfunction

  function automatic string case_name();
    return $sformatf("T %.4f ns, offsets %.2f mV (replica) and %.2f mV (comparator)",
                     time_constant, 1.0e3 * replica_offset, 1.0e3 * comparator_offset);
  endfunction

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

  // Start the integration at the release
  real release_time = 0.0;
  int release_code = -1;
  always @(negedge replica_reset) begin
    if (rst_n && reset_length < 16) begin
      $display("FAIL: reset held %0d cycles", reset_length);
      failures++;
    end
    since_release = 0;
    release_time = $realtime;
    release_code = code;
    if (rst_n && !step_en) begin
      #1;
      if (!step_en) begin
        $display("FAIL: step not applied with the reset release");
        failures++;
      end
    end
  end

  always @(posedge replica_reset) reset_length = 0;

  // Latch the comparator at the strobe and hold it until the next one
  real elapsed;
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
    if (int'(code) != release_code) begin
      $display("FAIL: code %0d at strobe %0d, %0d at the release", code, strobes, release_code);
      failures++;
    end
    if (step_negative !== (strobes > 7)) begin
      $display("FAIL: step_negative %b at strobe %0d", step_negative, strobes);
      failures++;
    end

    // Decide on the replica output, which stays at zero unless it is powered and released
    elapsed = (replica_en && !replica_reset && step_en) ? $realtime - release_time : 0.0;
    cmp <= compare(code, step_negative, time_constant, replica_offset + comparator_offset, elapsed);
  end

  // Record the result of each search as the logic decides its last bit
  int search_result[2];
  always @(posedge dut.clock) begin
    if (dut.state == dut.LATCH && dut.bit_index == 3'd0) search_result[dut.search] = dut.decided;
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

  task automatic select(real scale, real offset_of_replica, real offset_of_comparator);
    time_constant = scale;
    replica_offset = offset_of_replica;
    comparator_offset = offset_of_comparator;
  endtask

  // Release the reset and raise ready after ten cycles
  task automatic release_reset();
    strobes = 0;
    search_result = '{-1, -1};
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    @(negedge clk);
  endtask

  task automatic raise_ready();
    ready = 1'b1;
    ready_cycle = cycle;
  endtask

  task automatic reset_idle();
    watch = 1'b0;
    @(negedge clk);
    rst_n = 1'b0;
    ready = 1'b0;
    ready_cycle = -1;
    #100;
    check_known("in reset");
    if (replica_en || cal_done || cmp_clk || step_en || code !== RESET_CODE) begin
      $display("FAIL: outputs active in reset");
      failures++;
    end
    release_reset();
  endtask

  task automatic start();
    reset_idle();
    raise_ready();
  endtask

  task automatic finish();
    int edges = 0;
    int positive = reference_search(1'b0);
    int negative = reference_search(1'b1);
    int expected = (positive + negative + 1) / 2;
    logic [6:0] applied;
    calibrations++;
    while (!cal_done && edges < CYCLE_LIMIT) begin
      @(posedge clk);
      edges++;
      #1;
    end
    if (!cal_done) begin
      $display("FAIL: %s: no cal_done within %0d cycles", case_name(), CYCLE_LIMIT);
      failures++;
      return;
    end else if (edges != READY_TO_DONE) begin
      $display("FAIL: cal_done at clock edge %0d after ready, expected %0d", edges, READY_TO_DONE);
      failures++;
    end
    repeat (2) @(posedge clk);
    check_known("after calibration");
    if (dut.first_result !== positive[6:0]) begin
      $display("FAIL: %s: positive search %0d, expected %0d", case_name(), dut.first_result, positive);
      failures++;
    end
    if (search_result[1] != negative) begin
      $display("FAIL: %s: negative search %0d, expected %0d", case_name(), search_result[1], negative);
      failures++;
    end
    if (code !== expected[6:0]) begin
      $display("FAIL: %s: code %0d, expected %0d", case_name(), code, expected);
      failures++;
    end
    if (strobes != 14) begin
      $display("FAIL: %s: %0d strobes", case_name(), strobes);
      failures++;
    end
    if (replica_en || step_en || step_negative || !replica_reset) begin
      $display("FAIL: replica still active after calibration");
      failures++;
    end

    // Toggle the inputs after the search, which the gated logic must ignore
    applied = code;
    toggles = 0;
    watch = 1'b1;
    repeat (20) begin
      @(negedge clk);
      cmp = !cmp;
      ready = !ready;
    end
    ready = 1'b1;
    watch = 1'b0;
    if (toggles != 0) begin
      $display("FAIL: %0d output or clock toggles after cal_done", toggles);
      failures++;
    end
    if (!cal_done || code !== applied) begin
      $display("FAIL: result lost after cal_done");
      failures++;
    end
  endtask

  task automatic calibrate(real scale, real offset_of_replica, real offset_of_comparator);
    select(scale, offset_of_replica, offset_of_comparator);
    start();
    finish();
  endtask

  // Report an abort point that never came
  task automatic expect_reached(bit reached, string point);
    if (!reached) begin
      $display("FAIL: abort point %s not reached within %0d cycles", point, CYCLE_LIMIT);
      failures++;
    end
  endtask

  // Assert reset, check the outputs two cycles later, then calibrate from that reset
  task automatic abort_here(string point, real scale, real offset_of_replica, real offset_of_comparator);
    aborts++;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check_known($sformatf("after a reset %s", point));
    if (code !== RESET_CODE || cal_done !== 1'b0 || replica_en !== 1'b0 || replica_reset !== 1'b1 ||
        step_en !== 1'b0 || step_negative !== 1'b0 || cmp_clk !== 1'b0) begin
      $display("FAIL: outputs %b two cycles after a reset %s", {code, cal_done, replica_en, replica_reset, step_en, step_negative, cmp_clk}, point);
      failures++;
    end
    select(scale, offset_of_replica, offset_of_comparator);
    @(negedge clk);
    ready = 1'b0;
    ready_cycle = -1;
    release_reset();
    raise_ready();
    finish();
  endtask

  int deadline;
  int first_failures;
  int lowest;
  int highest;
  real sweep[$];
  real offset_pairs[5][2] = '{'{0.0, 0.0}, '{2.0e-3, 0.0}, '{0.0, -2.0e-3}, '{3.0e-3, -1.2e-3}, '{-1.0e-3, -1.5e-3}};
  real boundaries[] = '{0.0, 0.5, 1.0, 23.5, 41.0, 57.5, 58.0, 58.5, 63.5, 64.0, 64.5, 100.5, 126.5, 127.0};

  initial begin
    $display("lpf_sar_tb: started");
    #5 rst_n = 1'b0;
    #1 check_known("at reset");

    // Walk the ideal code across the range, then add codes on and beside whole and half codes
    for (int i = 0; i < SWEEP_POINTS; i++) sweep.push_back(scale_for(-1.7 + i * 130.4 / (SWEEP_POINTS - 1)));
    foreach (boundaries[i]) begin
      sweep.push_back(scale_for(boundaries[i]));
      sweep.push_back(scale_for(boundaries[i] - 1.0e-6));
      sweep.push_back(scale_for(boundaries[i] + 1.0e-6));
    end

    // Sweep the time constant at each pair of offsets
    foreach (offset_pairs[j]) begin
      first_failures = failures;
      lowest = 127;
      highest = 0;
      foreach (sweep[i]) begin
        calibrate(sweep[i], offset_pairs[j][0], offset_pairs[j][1]);
        if (code < lowest) lowest = code;
        if (code > highest) highest = code;
      end
      $display("offsets %.1f and %.1f mV: %0d time constants, codes %0d to %0d, %0d failures",
               1.0e3 * offset_pairs[j][0], 1.0e3 * offset_pairs[j][1], sweep.size(), lowest, highest,
               failures - first_failures);
    end

    // Reset at several points of a search, each followed by a whole calibration
    first_failures = failures;
    calibrate(scale_for(40.0), 2.0e-3, 0.0);

    select(scale_for(70.3), 1.0e-3, 1.0e-3);
    reset_idle();
    repeat (5) @(posedge clk);
    abort_here("before ready", scale_for(33.5), -1.0e-3, 0.0);

    select(scale_for(70.3), 1.0e-3, 1.0e-3);
    start();
    repeat (100) @(posedge clk);
    #17;
    abort_here("in the settle wait", scale_for(45.2), 0.0, 1.5e-3);

    select(scale_for(20.7), -2.0e-3, 0.0);
    start();
    deadline = cycle + CYCLE_LIMIT;
    wait (strobes >= 2 || cycle >= deadline);
    expect_reached(strobes >= 2, "second strobe");
    repeat (5) @(posedge clk);
    #17;
    abort_here("in a reset phase", scale_for(90.5), 1.0e-3, -2.5e-3);

    select(scale_for(110.1), 0.0, 2.0e-3);
    start();
    deadline = cycle + CYCLE_LIMIT;
    wait ((strobes >= 3 && since_release == 2) || cycle >= deadline);
    expect_reached(strobes >= 3, "fourth release");
    repeat (4) @(posedge clk);
    abort_here("during integration", scale_for(5.5), 2.0e-3, 0.0);

    select(scale_for(64.0), 1.5e-3, 0.0);
    start();
    deadline = cycle + CYCLE_LIMIT;
    wait (strobes >= 5 || cycle >= deadline);
    expect_reached(strobes >= 5, "fifth strobe");
    abort_here("at the fifth strobe", scale_for(64.0), -1.5e-3, 0.0);

    select(scale_for(50.9), 0.0, -1.0e-3);
    start();
    deadline = cycle + CYCLE_LIMIT;
    wait (step_negative || cycle >= deadline);
    expect_reached(step_negative, "second search");
    repeat (20) @(posedge clk);
    #17;
    abort_here("in the second search", scale_for(122.5), 0.0, 1.0e-3);

    select(scale_for(88.0), 2.5e-3, 0.0);
    start();
    deadline = cycle + CYCLE_LIMIT;
    wait (strobes >= 10 || cycle >= deadline);
    expect_reached(strobes >= 10, "tenth strobe");
    abort_here("at a strobe of the second search", scale_for(12.0), -2.0e-3, 0.5e-3);

    select(scale_for(30.2), 0.0, 0.0);
    start();
    deadline = cycle + CYCLE_LIMIT;
    wait (strobes >= 14 || cycle >= deadline);
    expect_reached(strobes >= 14, "last strobe");
    @(posedge clk);
    abort_here("at the edge that applies the mean", scale_for(99.9), 1.0e-3, 1.0e-3);

    calibrate(scale_for(75.5), -1.0e-3, 2.0e-3);
    abort_here("after cal_done", scale_for(60.5), 1.0e-3, -2.0e-3);

    $display("reset during a search: %0d aborts, %0d failures", aborts, failures - first_failures);
    $display("%0d calibrations in %0d cycles", calibrations, cycle);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Stop a hung run
  initial begin
    #(CLOCK_PERIOD * BENCH_CYCLE_LIMIT);
    $display("FAIL: testbench timed out");
    failures++;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
