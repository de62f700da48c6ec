// KAYCOL conversion counter testbench

`timescale 1ns / 1ps

module kaycol_count_tb;

  // Ramp (V)
  localparam real LSB = 1.1 / 1024.0;
  localparam real RAMP_START = 1.25;
  localparam int  RAMP_LEAD = 20;
  localparam int  RAMP_UPDATES = 1000;
  localparam real RAMP_UPDATE_NS = 10.0 / RAMP_UPDATES;

  // Row instants (ns) and windows (counts)
  localparam real OUT_RESET = 0.36;
  localparam real ROW_NS = 14_500.0;
  localparam real AZ_OPEN_NS = 1_450.0;
  localparam real RAMP_STEP_NS = 1_460.0;
  localparam real OUT_STEP_NS = 1_470.0;
  localparam real DOWN_START_NS = 1_600.0;
  localparam real TX_NS = 2_450.0;
  localparam real UP_START_NS = 4_000.0;
  localparam int  DOWN_COUNTS = 64;
  localparam int  UP_COUNTS = 1024;

  // Trips nearer than this to a sampling edge may land either side (ns)
  // It covers the 10 ps ramp updates and the model's own sum of the inputs.
  localparam real EDGE_MARGIN_NS = 0.5;

  // Sweep of OUT steps from 0 past full scale (V)
  localparam int  SWEEP_POINTS = 121;
  localparam real SWEEP_STEP = 0.01;

  logic        cclk = 1'b0;
  logic        rst_n = 1'b1;
  logic        run = 1'b0;
  logic        up = 1'b0;
  logic        az = 1'b1;
  real         vout = OUT_RESET;
  real         vramp = RAMP_START;
  logic        force_cmp = 1'b0;
  logic        forced_cmp = 1'b0;
  wire         comparator_cmp;
  wire         cmp;
  wire  [10:0] data;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int rows = 0;
  int steps = 0;
  int near_edges = 0;
  logic monitor_on = 1'b0;


  // Place the counter and the comparator
  assign cmp = force_cmp ? forced_cmp : comparator_cmp;

  kaycol_count dut (
    .cclk  (cclk),
    .rst_n (rst_n),
    .run   (run),
    .up    (up),
    .cmp   (cmp),
    .data  (data)
  );

  kaycol_sscomp_model comparator (
    .az    (az),
    .vout  (vout),
    .vramp (vramp),
    .cmp   (comparator_cmp)
  );

  // Run CCLK with rising edges at 10 ns * n + 5 ns
  initial begin
    #5;
    forever begin
      cclk = 1'b1;
      #5;
      cclk = 1'b0;
      #5;
    end
  end

  // Count checks and report failures
  task automatic check(input bit ok, input string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %.3f us: %s", $realtime * 1e-3, message);
    end
  endtask

  // Count unknown or floating outputs
  task automatic sample_outputs(input string where);
    int unknown;
    unknown = 0;
    for (int i = 0; i < 11; i++)
      if (data[i] === 1'bx || data[i] === 1'bz) unknown++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("UNKNOWN at %.3f us: %0d outputs x or z %s (data = %b)", $realtime * 1e-3, unknown, where, data);
    end
  endtask

  always @(negedge cclk) if (monitor_on) sample_outputs("between edges");

  // Read the signed result
  function automatic int result();
    return int'($signed(data));
  endfunction

  function automatic int saturated(input int value);
    if (value > 1023) return 1023;
    if (value < -1024) return -1024;
    return value;
  endfunction

  // Take the comparator's delay from the model, which reads the block runs
  function automatic real delay_at(input real step);
    return comparator.delay_at(step);
  endfunction

  // Predict one window's count from the ramp
  //   The summing node stands at step + RAMP_LEAD counts when the ramp starts at window_start, and
  //   the comparator trips a delay after it falls through zero. The window counts the edges ahead
  //   of the first edge that samples CMP high, plus one, at most its length.
  task automatic predict(input real window_start, input int counts, input real step, output int count,
                         output bit near);
    real trip;
    int  ahead;
    count = counts;
    near = 1'b0;
    if (step + RAMP_LEAD * LSB < 0.0) begin
      count = 1;
      return;
    end
    trip = window_start + 10.0 * (RAMP_LEAD + step / LSB);
    if (trip > window_start + 10.0 * counts) return;
    trip += delay_at(step);
    ahead = 0;
    for (int k = 0; k <= counts; k++) begin
      real edge_time;
      edge_time = window_start + 5.0 + 10.0 * k;
      if ($abs(trip - edge_time) < EDGE_MARGIN_NS) near = 1'b1;
      if (k < counts && edge_time < trip) ahead++;
    end
    count = (ahead + 1 < counts) ? ahead + 1 : counts;
  endtask

  // Follow each window at the counter's sampling edges
  //   edges_before counts the window's edges ahead of the first one that sees CMP high.
  int  window_edges = 0;
  int  edges_before = 0;
  bit  cmp_seen = 1'b0;
  int  gated_edges = 0;
  real run_fall = -1.0e9;
  real window_start = 0.0;

  always @(posedge run) begin
    window_edges = 0;
    edges_before = 0;
    cmp_seen = 1'b0;
    gated_edges = 0;
    window_start = $realtime;
  end

  always @(negedge run) run_fall = $realtime;

  always @(posedge cclk) if (run === 1'b1) begin
    window_edges++;
    if (!cmp_seen && cmp === 1'b1) cmp_seen = 1'b1;
    if (!cmp_seen) edges_before++;
  end

  // Watch the gated clock and the count
  //   The gate may pass edges while RUN is high and the first edge after RUN falls, no others.
  always @(posedge dut.gated_clk) if (monitor_on && rst_n === 1'b1) begin
    gated_edges++;
    check(run === 1'b1 || $realtime - run_fall <= 10.0,
          $sformatf("gated clock edge %.3f ns after RUN fell", $realtime - run_fall));
  end

  always @(dut.count) if (monitor_on && rst_n === 1'b1)
    check(run === 1'b1 || $realtime - run_fall <= 10.0,
          $sformatf("count changed to %0d %.3f ns after RUN fell", dut.count, $realtime - run_fall));

  // Watch DATA
  //   A change must fall on the first edge after an up window and come at most once a row.
  int  data_changes = 0;
  real load_time = -1.0;

  always @(data) if (monitor_on && rst_n === 1'b1) begin
    data_changes++;
    check($abs($realtime - load_time) < 0.001,
          $sformatf("DATA changed to %0d away from the load edge at %.3f us", result(), load_time * 1e-3));
  end

  // Wait until an absolute time (ns)
  task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // Sweep the ramp down from top
  task automatic sweep(input real top, input int counts);
    for (int i = 1; i <= counts * RAMP_UPDATES; i++) begin
      #(RAMP_UPDATE_NS);
      vramp = top - LSB * i / RAMP_UPDATES;
    end
  endtask

  // Check the reset values
  task automatic check_reset(input string where);
    sample_outputs(where);
    check(data === 11'd0, $sformatf("%s: DATA is %b, not 0", where, data));
  endtask

  // Run one row
  //   out_down and out_up are OUT's steps from its auto-zero level in the reset and the signal
  //   conversion. reset_window > 0 pulses RST_N in that window (1 down, 2 up). glitch_ns > 0
  //   forces a 30 ns CMP pulse that long into the signal conversion. A row with predicted low
  //   keeps its result out of the ramp check, and a row with a reset is not held to the last
  //   row's result before its load.
  int last_result = 0;
  bit last_known = 1'b1;

  task automatic row(input real out_down, input real out_up, input int down_counts, input int up_counts,
                     input bit up_with_run, input int reset_window, input real glitch_ns, input bit predicted,
                     input string label);
    real t0;
    real top;
    real down_start;
    real down_end;
    real tx;
    real up_start;
    real up_end;
    real row_end;
    real glitch_at;
    int  down_count;
    int  up_count;
    int  down_seen;
    int  up_seen;
    int  expected;
    int  observed;
    int  tolerance;
    bit  near_down;
    bit  near_up;

    t0 = $realtime;
    top = RAMP_START + RAMP_LEAD * LSB;
    down_start = t0 + DOWN_START_NS;
    down_end = down_start + 10.0 * down_counts;
    tx = t0 + TX_NS;
    if (tx < down_end + 210.0) tx = down_end + 210.0;
    up_start = t0 + UP_START_NS;
    if (up_start < tx + 1550.0) up_start = tx + 1550.0;
    up_end = up_start + 10.0 * up_counts;
    row_end = t0 + ROW_NS;
    if (row_end < up_end + 260.0) row_end = up_end + 260.0;
    rows++;
    data_changes = 0;
    load_time = up_end + 5.0;

    // Auto-zero with OUT at its reset level
    az = 1'b1;
    vout = OUT_RESET;
    vramp = RAMP_START;
    #1000;
    if (last_known)
      check(result() == last_result,
            $sformatf("%s: DATA is %0d in auto-zero, not the last row's %0d", label, result(), last_result));
    wait_until(t0 + AZ_OPEN_NS);
    az = 1'b0;

    // Step the ramp up, then move OUT for the reset conversion
    wait_until(t0 + RAMP_STEP_NS);
    vramp = top;
    wait_until(t0 + OUT_STEP_NS);
    vout = OUT_RESET + out_down;

    // Reset conversion, counting down
    wait_until(down_start);
    run = 1'b1;
    up = 1'b0;
    if (reset_window == 1) pulse_reset(down_start + 300.3);
    sweep(top, down_counts);
    run = 1'b0;
    vramp = top;
    down_seen = (edges_before + 1 < down_counts) ? edges_before + 1 : down_counts;
    check(window_edges == down_counts,
          $sformatf("%s: reset conversion had %0d CCLK edges, not %0d", label, window_edges, down_counts));
    #20;
    if (reset_window == 0)
      check(gated_edges == down_counts + 1 && dut.count == -down_seen,
            $sformatf("%s: after the reset conversion the count is %0d after %0d gated edges, expected %0d after %0d",
                      label, dut.count, gated_edges, -down_seen, down_counts + 1));

    // Move OUT to its signal level
    wait_until(tx);
    vout = OUT_RESET + out_up;
    if (!up_with_run) up = 1'b1;

    // Signal conversion, counting up
    wait_until(up_start);
    run = 1'b1;
    up = 1'b1;
    if (reset_window == 2) pulse_reset(up_start + 500.3);
    if (glitch_ns > 0.0) pulse_cmp(up_start + glitch_ns);
    sweep(top, up_counts);
    run = 1'b0;
    vramp = RAMP_START;
    up_seen = (edges_before + 1 < up_counts) ? edges_before + 1 : up_counts;
    check(window_edges == up_counts,
          $sformatf("%s: signal conversion had %0d CCLK edges, not %0d", label, window_edges, up_counts));
    if (last_known && reset_window == 0)
      check(result() == last_result,
            $sformatf("%s: DATA is %0d before the load, not the last row's %0d", label, result(), last_result));

    // Check the result just after the load
    wait_until(up_end + 6.0);
    if (reset_window == 0)
      check(gated_edges == up_counts + 1,
            $sformatf("%s: the signal conversion had %0d gated edges, not %0d", label, gated_edges, up_counts + 1));
    observed = saturated(up_seen - down_seen);
    if (reset_window == 0) begin
      check(result() == observed,
            $sformatf("%s: DATA is %0d, the CMP edges give %0d - %0d = %0d", label, result(), up_seen, down_seen,
                      observed));
      if (predicted) begin
        predict(down_start, down_counts, out_down, down_count, near_down);
        predict(up_start, up_counts, out_up, up_count, near_up);
        expected = saturated(up_count - down_count);
        tolerance = near_down + near_up;
        if (tolerance > 0) near_edges++;
        check(result() - expected <= tolerance && expected - result() <= tolerance,
              $sformatf("%s: DATA is %0d, the ramp gives %0d - %0d = %0d (within %0d)", label, result(), up_count,
                        down_count, expected, tolerance));
        steps++;
      end
    end
    check(data_changes <= 1, $sformatf("%s: DATA changed %0d times in one row", label, data_changes));
    last_result = result();
    last_known = (^data !== 1'bx);

    // Hold the result to the row's end
    wait_until(row_end - 10.0);
    check(result() == last_result, $sformatf("%s: DATA moved to %0d after the load", label, result()));
    wait_until(row_end);
    up = 1'b0;
  endtask

  // Pulse RST_N for 50 ns inside a window
  task automatic pulse_reset(input real at_ns);
    fork
      begin
        wait_until(at_ns);
        rst_n = 1'b0;
        #0.1;
        check_reset("reset in a conversion");
        #49.9;
        check_reset("reset held in a conversion");
        rst_n = 1'b1;
      end
    join_none
  endtask

  // Force a 30 ns CMP pulse
  task automatic pulse_cmp(input real at_ns);
    fork
      begin
        wait_until(at_ns);
        forced_cmp = 1'b1;
        force_cmp = 1'b1;
        #30;
        forced_cmp = 1'b0;
        #100;
        force_cmp = 1'b0;
      end
    join_none
  endtask

  initial begin : main
    real step;
    int  zero_count;
    bit  near;

    // Reset with unknown inputs, once the model has read the comparator's delays
    wait (comparator.loaded);
    $display("count_tb: reset test");
    run = 1'bx;
    up = 1'bx;
    forced_cmp = 1'bx;
    force_cmp = 1'b1;
    #52;
    rst_n = 1'b0;
    #0.1;
    check_reset("reset with unknown inputs");
    #200;
    check_reset("reset held with unknown inputs");
    run = 1'b0;
    up = 1'b0;
    force_cmp = 1'b0;
    #100;
    rst_n = 1'b1;
    #100;
    check_reset("after reset");
    monitor_on = 1'b1;
    wait_until(1000.0);

    // Sweep OUT from 0 past full scale
    $display("count_tb: %0d signal steps from 0 to %.2f V", SWEEP_POINTS, (SWEEP_POINTS - 1) * SWEEP_STEP);
    for (int n = 0; n < SWEEP_POINTS; n++) begin
      step = n * SWEEP_STEP;
      row(0.0, step, DOWN_COUNTS, UP_COUNTS, n % 2 == 0, 0, 0.0, 1'b1, $sformatf("step %.3f V", step));
    end

    // Go below the auto-zero level
    $display("count_tb: negative results");
    predict(DOWN_START_NS, DOWN_COUNTS, 0.0, zero_count, near);
    row(0.0, -0.0005, DOWN_COUNTS, UP_COUNTS, 1'b1, 0, 0.0, 1'b1, "step -0.5 mV");
    row(0.0, -0.003, DOWN_COUNTS, UP_COUNTS, 1'b0, 0, 0.0, 1'b1, "step -3 mV");
    row(0.0, -0.0085, DOWN_COUNTS, UP_COUNTS, 1'b1, 0, 0.0, 1'b1, "step -8.5 mV");
    row(0.0, -0.015, DOWN_COUNTS, UP_COUNTS, 1'b0, 0, 0.0, 1'b1, "step -15 mV");
    row(0.0, -0.0205, DOWN_COUNTS, UP_COUNTS, 1'b1, 0, 0.0, 1'b1, "step -20.5 mV");
    row(0.0, -0.03, DOWN_COUNTS, UP_COUNTS, 1'b1, 0, 0.0, 1'b1, "step -30 mV");
    row(0.0, -0.2, DOWN_COUNTS, UP_COUNTS, 1'b0, 0, 0.0, 1'b1, "step -200 mV");
    check(last_result == 1 - zero_count, $sformatf("step -200 mV gave %0d, not %0d", last_result, 1 - zero_count));

    // No crossing in either conversion
    $display("count_tb: rows without a crossing");
    row(0.1, 1.2, DOWN_COUNTS, UP_COUNTS, 1'b1, 0, 0.0, 1'b1, "no crossing");
    check(last_result == UP_COUNTS - DOWN_COUNTS,
          $sformatf("a row without a crossing gave %0d, not %0d", last_result, UP_COUNTS - DOWN_COUNTS));
    row(0.1, 0.5, DOWN_COUNTS, UP_COUNTS, 1'b0, 0, 0.0, 1'b1, "no crossing in the reset conversion");

    // Saturate at both ends with longer windows
    $display("count_tb: saturation");
    row(-0.1, 1.25, DOWN_COUNTS, 1100, 1'b1, 0, 0.0, 1'b1, "up count past 1023");
    check(last_result == 1023, $sformatf("an up count past 1023 gave %0d", last_result));
    row(1.25, -0.1, 1100, UP_COUNTS, 1'b1, 0, 0.0, 1'b1, "down count past 1024");
    check(last_result == -1024, $sformatf("a down count past 1024 gave %0d", last_result));
    row(-0.1, 1.2, DOWN_COUNTS, UP_COUNTS, 1'b1, 0, 0.0, 1'b1, "largest result of a row");
    check(last_result == UP_COUNTS - 1, $sformatf("the largest result of a row is %0d, not %0d", last_result,
                                                  UP_COUNTS - 1));

    // Hold the count after a CMP pulse
    $display("count_tb: CMP pulse in the signal conversion");
    row(0.0, 0.8, DOWN_COUNTS, UP_COUNTS, 1'b1, 0, 2003.0, 1'b0, "CMP pulse");
    check(last_result == 201 - zero_count,
          $sformatf("a CMP pulse 2 us into the signal conversion gave %0d, not %0d", last_result, 201 - zero_count));

    // Reset in the middle of each conversion, then a clean row
    $display("count_tb: reset in a conversion");
    row(0.0, 0.3, DOWN_COUNTS, UP_COUNTS, 1'b1, 2, 0.0, 1'b0, "reset in the signal conversion");
    row(0.0, 0.3, DOWN_COUNTS, UP_COUNTS, 1'b1, 0, 0.0, 1'b1, "row after a reset");
    row(0.0, 0.6, DOWN_COUNTS, UP_COUNTS, 1'b0, 1, 0.0, 1'b0, "reset in the reset conversion");
    row(0.0, 0.6, DOWN_COUNTS, UP_COUNTS, 1'b0, 0, 0.0, 1'b1, "row after a second reset");

    $display("count_tb: %0d results with a trip near a CCLK edge", near_edges);
    $display("SUMMARY rows=%0d steps=%0d checks=%0d failures=%0d unknown_outputs=%0d", rows, steps, checks,
             failures, unknown_outputs);
    $finish;
  end

endmodule
