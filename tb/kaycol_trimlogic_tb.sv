// KAYCOL trim logic testbench

`timescale 1ns / 1ps

module kaycol_trimlogic_tb;

  // Calibration clock of 2 kHz, so each trial lasts 250 us
  localparam int HALF_NS = 250_000;
  localparam int QUARTER_NS = HALF_NS / 2;
  localparam real TRIAL_S = HALF_NS * 1e-9;

  // Code changes must follow a falling edge of CLK within this time
  localparam int EDGE_WINDOW_NS = 10;

  // Nearest-code tolerance next to a boundary (V)
  // The search decides at the open-loop crossing of VREF while the loop offset is taken at VCM, and
  // the half-step unit is fixed while the local step varies, so the search's boundaries may sit
  // off the midpoints between codes. The trimmed-offset budget allows 0.2 mV for this systematic
  // part and 0.05 mV for the decision error.
  localparam real NEAREST_TOLERANCE = 0.25e-3;

  // Offsets placed inside the settling band of a boundary (V)
  localparam real INSIDE_BAND = 0.5e-6;

  // Points of the uniform sweep
  localparam int GRID_POINTS = 121;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic force_cmp = 1'b0;
  logic forced_cmp = 1'b0;
  logic q;
  wire  cmp;
  wire  srst;
  wire [7:1] seg;
  wire [2:0] bin;
  wire  cal;
  wire  done;
  real  vcol = 0.0;
  real  vos_sample = 0.0;
  real  out;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int offsets = 0;
  int inside_band = 0;
  logic reset_seen = 1'b0;
  bit found_codes [0:63];

  real settle_band;
  real vin_at_vref;

  // Place the logic and the channel model
  assign cmp = force_cmp ? forced_cmp : q;
  assign srst = !cal;

  kaycol_trimlogic dut (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .cmp   (cmp),
    .seg   (seg),
    .bin   (bin),
    .cal   (cal),
    .done  (done)
  );

  kaycol_model model (
    .srst       (srst),
    .cal        (cal),
    .seg        (seg),
    .bin        (bin),
    .clk        (clk),
    .gain       (1'b0),
    .vcol       (vcol),
    .vos_sample (vos_sample),
    .out        (out),
    .q          (q)
  );

  // Add a lone decoder for the code sweep
  logic [5:0] decoder_code = 6'd0;
  wire  [7:1] decoder_seg;
  wire  [2:0] decoder_bin;

  kaycol_trimdec decoder (
    .code (decoder_code),
    .seg  (decoder_seg),
    .bin  (decoder_bin)
  );

  always #HALF_NS clk = ~clk;

  // Count checks and report failures
  task automatic check(input bit ok, input string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %.4f ms: %s", $realtime * 1e-6, message);
    end
  endtask

  // Count unknown or floating outputs
  task automatic sample_outputs(input string where);
    int unknown;
    logic [11:0] outputs;
    outputs = {done, cal, bin, seg};
    unknown = 0;
    for (int i = 0; i < 12; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("UNKNOWN at %.4f ms: %0d outputs x or z %s (done cal bin seg = %b)", $realtime * 1e-6, unknown,
               where, outputs);
    end
  endtask

  // Sample the outputs midway through every clock phase once reset has been asserted
  initial begin
    #QUARTER_NS;
    forever begin
      if (reset_seen) sample_outputs("mid-phase");
      #HALF_NS;
    end
  end

  // Read the offset-binary code c from the outputs
  function automatic int output_code();
    int c;
    c = 0;
    for (int i = 1; i <= 7; i++)
      if (seg[i] === 1'b1) c += 8;
    return c + int'(bin);
  endfunction

  // Decode c as a thermometer of c[5:3] and c[2:0]
  function automatic logic [9:0] decoded(input int c);
    logic [7:1] s;
    for (int i = 1; i <= 7; i++)
      s[i] = ((c >> 3) >= i);
    return {s, 3'(c & 7)};
  endfunction

  // Watch each code change
  //   A change must follow a falling edge of CLK, at most one a falling edge, with CAL high before
  //   or after that edge. Resets are left out.
  realtime last_fall = 0;
  realtime last_change = -1;
  int      fall_count = 0;
  int      change_fall = -1;
  logic    cal_before_fall = 1'b0;

  always @(posedge clk) cal_before_fall <= cal;
  always @(negedge clk) begin
    last_fall = $realtime;
    fall_count++;
  end

  always @(seg or bin) if (reset_seen && rst_n === 1'b1) begin
    check($realtime - last_fall <= EDGE_WINDOW_NS,
          $sformatf("code changed to %0d away from a falling clock edge", output_code()));
    check(change_fall != fall_count || $realtime == last_change,
          $sformatf("code changed twice after one falling edge (now %0d)", output_code()));
    check(cal_before_fall === 1'b1 || cal === 1'b1,
          $sformatf("code changed to %0d outside calibration", output_code()));
    change_fall = fall_count;
    last_change = $realtime;
  end

  // Watch CAL and DONE edges
  always @(cal or done) if (reset_seen && rst_n === 1'b1)
    check($realtime - last_fall <= EDGE_WINDOW_NS,
          $sformatf("CAL or DONE changed away from a falling clock edge (cal %b done %b)", cal, done));

  // Look up Vin(OUT) on the model's DC transfer
  function automatic real vin_at(input real v);
    int i;
    int last;
    last = model.vin_points - 1;
    if (v <= model.vin_out[0]) return model.vin_in[0];
    if (v >= model.vin_out[last]) return model.vin_in[last];
    i = 0;
    while (model.vin_out[i + 1] < v) i++;
    return model.vin_in[i] + (model.vin_in[i + 1] - model.vin_in[i]) * (v - model.vin_out[i])
           / (model.vin_out[i + 1] - model.vin_out[i]);
  endfunction

  // Decide on the settled open-loop OUT
  function automatic bit static_decision(input int c, input real vs);
    return (model.vos_code[c] + vs - model.half_step - model.vos_code[model.vos_dc_code]) > vin_at_vref;
  endfunction

  // Find the offset where the trial of code c flips
  function automatic real boundary(input int c);
    return vin_at_vref + model.vos_code[model.vos_dc_code] + model.half_step - model.vos_code[c];
  endfunction

  // Search with the static decisions
  function automatic int static_code(input real vs);
    int c;
    c = 0;
    for (int b = 5; b >= 0; b--)
      if (!static_decision(c | (1 << b), vs)) c = c | (1 << b);
    return c;
  endfunction

  // Find the code whose loop offset lies closest to zero
  function automatic int nearest_code(input real vs);
    int best;
    best = 0;
    for (int c = 1; c < 64; c++)
      if ($abs(model.vos_code[c] + vs) < $abs(model.vos_code[best] + vs)) best = c;
    return best;
  endfunction

  // Wait for the middle of the next low or high clock phase
  task automatic middle_low();
    @(negedge clk);
    #QUARTER_NS;
  endtask

  task automatic middle_high();
    @(posedge clk);
    #QUARTER_NS;
  endtask

  // Check the reset values
  task automatic check_reset_values(input string where);
    check(cal === 1'b0 && done === 1'b0 && seg === 7'b0001111 && bin === 3'b000,
          $sformatf("%s: outputs are not their reset values (cal %b done %b seg %b bin %b)",
                    where, cal, done, seg, bin));
  endtask

  // Run one search at an offset
  //   hold_start keeps START high past DONE. stop_after > 0 asserts reset after that many
  //   decisions, in the high phase when stop_high is set. start_high_ns > 0 raises START that
  //   long after a rising clock edge, in place of the middle of the low phase.
  task automatic search(input real vs, input bit tolerant, input bit hold_start,
                        input int stop_after, input bit stop_high, input int start_high_ns,
                        input string label, output int found);
    int level;
    int trial;
    int decisions;
    bit decision;
    int expected;
    int nearest;
    int lower;
    int upper;
    int start_fall;
    logic done_before;
    real middle;

    found = -1;

    // Set the offset and raise START in the low phase
    middle_low();
    check(cal === 1'b0, $sformatf("%s: CAL high before START", label));
    vos_sample = vs;
    if (start_high_ns == 0) begin
      start = 1'b1;
      start_fall = fall_count;
    end else begin
      // Raise START in the high phase instead
      //   The clock gate's latch holds its enable while CLK is high, so the first falling edge
      //   passes this START by, and the search starts at the second.
      done_before = done;
      @(posedge clk);
      #(start_high_ns);
      start = 1'b1;
      start_fall = fall_count;
      middle_low();
      check(cal === 1'b0 && done === done_before,
            $sformatf("%s: CAL or DONE changed at the first falling edge after START (cal %b done %b)",
                      label, cal, done));
    end

    // Check that CAL waits for a falling edge
    middle_high();
    check(cal === 1'b0, $sformatf("%s: CAL rose before a falling edge", label));

    // Expect a fresh search from k = 0
    middle_low();
    check(cal === 1'b1 && done === 1'b0,
          $sformatf("%s: START did not raise CAL (cal %b done %b)", label, cal, done));
    check(output_code() == 32 && dut.sar.code === 6'd0,
          $sformatf("%s: search did not start at k = 0 (c = %0d)", label, output_code()));
    if (!hold_start) start = 1'b0;
    level = 32;
    trial = 32;
    decisions = 0;

    // Follow one decision a clock against the latch's own decisions
    while (trial != 0) begin
      middle_high();
      decision = (cmp === 1'b1);
      check(cmp === 1'b0 || cmp === 1'b1, $sformatf("%s: latch output unknown", label));
      if (stop_after > 0 && decisions == stop_after && stop_high) break;
      middle_low();
      level = (decision ? level & ~trial : level) | (trial >> 1);
      trial = trial >> 1;
      decisions++;
      check(output_code() == level,
            $sformatf("%s: after decision %0d the code is %0d, expected %0d", label, decisions,
                      output_code(), level));
      if (trial != 0)
        check(cal === 1'b1 && done === 1'b0,
              $sformatf("%s: CAL fell or DONE rose after %0d falling edges", label, decisions + 1));
      else
        check(cal === 1'b0 && done === 1'b1,
              $sformatf("%s: CAL and DONE not changed after 7 falling edges (cal %b done %b)", label,
                        cal, done));
      if (stop_after > 0 && decisions == stop_after && !stop_high) break;
    end
    if (stop_after == 0)
      check(fall_count - start_fall == (start_high_ns == 0 ? 7 : 8),
            $sformatf("%s: DONE came %0d falling edges after START, not %0d", label,
                      fall_count - start_fall, start_high_ns == 0 ? 7 : 8));

    // Reset in the middle of the search
    if (stop_after > 0) begin
      start = 1'b0;
      #(QUARTER_NS / 2);
      rst_n = 1'b0;
      #1;
      sample_outputs("just after reset");
      check_reset_values($sformatf("%s, reset after %0d decisions", label, decisions));
      middle_low();
      middle_high();
      check_reset_values($sformatf("%s, reset held over a clock", label));
      middle_low();
      rst_n = 1'b1;
      middle_high();
      middle_low();
      check_reset_values($sformatf("%s, a clock after reset", label));
      return;
    end

    found = output_code();
    found_codes[found] = 1'b1;

    // Check the outputs against the search's code
    check({seg, bin} === decoded({~dut.sar.code[5], dut.sar.code[4:0]}),
          $sformatf("%s: seg %b bin %b do not decode the search's code", label, seg, bin));

    // Compare with the static decisions
    expected = static_code(vs);
    if (tolerant) begin
      lower = static_code(vs - settle_band);
      upper = static_code(vs + settle_band);
      if (lower != expected || upper != expected) inside_band++;
      check(found == expected || found == lower || found == upper,
            $sformatf("%s: offset %.6f mV found %0d, static decisions give %0d to %0d", label,
                      vs * 1e3, found, lower, upper));
    end else
      check(found == expected,
            $sformatf("%s: offset %.6f mV found %0d, static decisions give %0d", label, vs * 1e3,
                      found, expected));

    // Compare with the nearest code
    nearest = nearest_code(vs);
    middle = -(model.vos_code[found] + model.vos_code[nearest]) / 2.0;
    check(found == nearest ||
          ((found == nearest + 1 || found == nearest - 1) && $abs(vs - middle) <= NEAREST_TOLERANCE),
          $sformatf("%s: offset %.6f mV found %0d (loop offset %.4f mV), nearest %0d (%.4f mV)", label,
                    vs * 1e3, found, (model.vos_code[found] + vs) * 1e3, nearest,
                    (model.vos_code[nearest] + vs) * 1e3));
    offsets++;

    // Hold the code after DONE
    //   A START still high must not start another search.
    repeat (3) begin
      middle_low();
      check(output_code() == found && cal === 1'b0 && done === 1'b1,
            $sformatf("%s: code, CAL or DONE moved after DONE", label));
    end
    start = 1'b0;
  endtask

  initial begin : run
    int found;
    int first;
    real low;
    real high;
    real span;
    real residue;
    real shift;
    real vs;

    $display("sar_tb: waiting for the model's parameters");
    wait (model.loaded === 1'b1);

    // Size the settling band of a decision
    //   OUT starts at most the transfer's span from its target, so after one trial it is within
    //   span * exp(-T / tau) of it. Decisions closer to VREF than that may differ from static ones.
    vin_at_vref = vin_at(model.vref);
    span = model.vin_out[model.vin_points - 1] - model.vin_out[0];
    residue = span * $exp(-TRIAL_S / model.tau_trial);
    settle_band = $abs(vin_at(model.vref + residue) - vin_at_vref);
    if ($abs(vin_at_vref - vin_at(model.vref - residue)) > settle_band)
      settle_band = $abs(vin_at_vref - vin_at(model.vref - residue));
    settle_band += 1e-6;
    $display("sar_tb: trial %.0f us, tau %.1f us, settling band %.3f uV", TRIAL_S * 1e6,
             model.tau_trial * 1e6, settle_band * 1e6);

    // Compare the boundaries with the midpoints between codes
    shift = 0.0;
    for (int c = 1; c < 64; c++)
      if ($abs(boundary(c) + (model.vos_code[c - 1] + model.vos_code[c]) / 2.0) > $abs(shift))
        shift = boundary(c) + (model.vos_code[c - 1] + model.vos_code[c]) / 2.0;
    $display("sar_tb: a trial flips at a loop offset of %.4f mV, with a half step of %.4f mV",
             (vin_at_vref + model.vos_code[model.vos_dc_code] + model.half_step) * 1e3,
             model.half_step * 1e3);
    $display("sar_tb: boundaries lie up to %.4f mV from the midpoints, tolerance %.4f mV", shift * 1e3,
             NEAREST_TOLERANCE * 1e3);

    // Reset with unknown inputs
    $display("sar_tb: reset test");
    force_cmp = 1'b1;
    forced_cmp = 1'bx;
    start = 1'bx;
    #(3 * HALF_NS + 1000);
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    sample_outputs("just after reset");
    check_reset_values("reset with unknown inputs");
    repeat (2) middle_high();
    check_reset_values("reset held with unknown inputs");
    start = 1'b0;
    force_cmp = 1'b0;
    middle_low();
    rst_n = 1'b1;
    repeat (2) middle_low();
    check_reset_values("after reset");

    // Check the decoder at every code
    $display("sar_tb: decoder at all 64 codes");
    for (int k = -32; k < 32; k++) begin
      decoder_code = 6'(k);
      #1;
      check({decoder_seg, decoder_bin} === decoded(k + 32),
            $sformatf("decoder at k = %0d: seg %b bin %b", k, decoder_seg, decoder_bin));
    end

    // Search either side of every boundary
    $display("sar_tb: offsets either side of the 63 boundaries");
    for (int c = 1; c < 64; c++) begin
      search(boundary(c) - settle_band - 1e-6, 1'b0, c % 8 == 0, 0, 1'b0, 0,
             $sformatf("below boundary %0d", c), found);
      search(boundary(c) + settle_band + 1e-6, 1'b0, 1'b0, 0, 1'b0, 0,
             $sformatf("above boundary %0d", c), found);
      search(boundary(c) - INSIDE_BAND, 1'b1, 1'b0, 0, 1'b0, 0,
             $sformatf("just below boundary %0d", c), found);
      search(boundary(c) + INSIDE_BAND, 1'b1, 1'b0, 0, 1'b0, 0,
             $sformatf("just above boundary %0d", c), found);
    end

    // Sweep across and beyond the trim range
    low = -model.vos_code[63];
    high = -model.vos_code[0];
    span = high - low;
    low = low - 0.25 * span;
    high = high + 0.25 * span;
    $display("sar_tb: %0d offsets from %.3f to %.3f mV", GRID_POINTS, low * 1e3, high * 1e3);
    for (int n = 0; n < GRID_POINTS; n++) begin
      vs = low + (high - low) * n / (GRID_POINTS - 1);
      search(vs, 1'b1, 1'b0, 0, 1'b0, 0, $sformatf("sweep %0d", n), found);
    end

    // Search far outside the range
    search(-0.1, 1'b1, 1'b0, 0, 1'b0, 0, "offset -100 mV", found);
    check(found == 63, $sformatf("offset -100 mV ended at %0d, not 63", found));
    search(0.1, 1'b1, 1'b0, 0, 1'b0, 0, "offset +100 mV", found);
    check(found == 0, $sformatf("offset +100 mV ended at %0d, not 0", found));

    // Start again after DONE, from the other end of the range
    $display("sar_tb: second START after DONE");
    search(-0.1, 1'b1, 1'b0, 0, 1'b0, 0, "first START", first);
    search(0.0, 1'b1, 1'b0, 0, 1'b0, 0, "second START", found);
    check(found == static_code(0.0) && found != first,
          $sformatf("second START ended at %0d after %0d", found, first));

    // Raise START while CLK is high, early and late in the phase
    $display("sar_tb: START while CLK is high");
    search(-0.1, 1'b1, 1'b0, 0, 1'b0, 1, "START 1 ns after a rising edge", found);
    check(found == 63, $sformatf("START 1 ns after a rising edge ended at %0d, not 63", found));
    search(0.1, 1'b1, 1'b0, 0, 1'b0, HALF_NS - 1, "START 1 ns before a falling edge", found);
    check(found == 0, $sformatf("START 1 ns before a falling edge ended at %0d, not 0", found));
    search(0.0, 1'b1, 1'b1, 0, 1'b0, QUARTER_NS, "START held in the high phase", found);
    check(found == static_code(0.0), $sformatf("START held in the high phase ended at %0d", found));
    for (int c = 1; c < 64; c += 10) begin
      search(boundary(c) - settle_band - 1e-6, 1'b0, 1'b0, 0, 1'b0, c * (HALF_NS / 64),
             $sformatf("below boundary %0d, START in the high phase", c), found);
      search(boundary(c) + settle_band + 1e-6, 1'b0, 1'b0, 0, 1'b0, HALF_NS - c * (HALF_NS / 64),
             $sformatf("above boundary %0d, START in the high phase", c), found);
    end

    // Reset in the middle of a search, then a new START
    $display("sar_tb: reset in the middle of a search");
    search(0.0, 1'b1, 1'b0, 3, 1'b1, 0, "search stopped in the high phase", found);
    search(-0.1, 1'b1, 1'b0, 0, 1'b0, 0, "START after the first reset", found);
    check(found == 63, $sformatf("START after a reset ended at %0d, not 63", found));
    search(0.05, 1'b1, 1'b0, 5, 1'b0, 0, "search stopped in the low phase", found);
    search(0.0, 1'b1, 1'b0, 0, 1'b0, 0, "START after the second reset", found);
    check(found == static_code(0.0), $sformatf("START after a reset ended at %0d", found));

    // Check that every code was found
    for (int c = 0; c < 64; c++)
      check(found_codes[c], $sformatf("no search ended at code %0d", c));

    $display("sar_tb: %0d offsets inside a settling band", inside_band);
    $display("SUMMARY offsets=%0d checks=%0d failures=%0d unknown_outputs=%0d", offsets, checks,
             failures, unknown_outputs);
    $finish;
  end

endmodule
