// KAYCOL conversion counter

module kaycol_count (
  input  logic        cclk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        up,
  input  logic        cmp,
  output logic [10:0] data
);

  localparam logic signed [11:0] COUNT_MAX = 12'sd2047;
  localparam logic signed [11:0] COUNT_MIN = -12'sd2048;
  localparam logic signed [11:0] DATA_MAX = 12'sd1023;
  localparam logic signed [11:0] DATA_MIN = -12'sd1024;

  logic               run_seen;
  logic               run_seen_last;
  logic               up_seen;
  logic               cmp_meta;
  logic               cmp_sync;
  logic signed [11:0] count;
  logic signed [11:0] count_base;
  logic signed [11:0] count_next;
  logic               window_first;
  logic               window_last;
  logic               clock_enable;
  logic               gated_clk;

  // Gate the clock outside the windows
  // The gate opens with RUN and stays open for one edge after RUN falls, which takes the last
  // step and loads the result.
  assign clock_enable = run || run_seen;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .GCLK (gated_clk),
    .GATE (clock_enable),
    .CLK  (cclk)
  );

  // Mark the window's edges
  // Edge 0, the first with RUN high, samples RUN, UP and CMP and clears the synchroniser, so that a
  // CMP left high by the last window is not seen. Edges 1 to N step the count until the
  // synchronised CMP is high, and edge N, the first with RUN low, loads the result after an up
  // window. Each window counts the edges ahead of the first that samples CMP high, plus one, at
  // most N, so the synchroniser's latency cancels in the difference.
  assign window_first = run_seen && !run_seen_last;
  assign window_last  = run_seen && !run;

  // Step the count
  // The count starts from 0 in a down window and keeps 12 bits, so that the 11-bit result
  // saturates only once, at the load.
  always_comb begin
    count_base = (window_first && !up_seen) ? '0 : count;
    count_next = count_base;
    if (run_seen && !cmp_sync) begin
      if (up_seen && count_base != COUNT_MAX)
        count_next = count_base + 12'sd1;
      else if (!up_seen && count_base != COUNT_MIN)
        count_next = count_base - 12'sd1;
    end
  end

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      run_seen      <= 1'b0;
      run_seen_last <= 1'b0;
      up_seen       <= 1'b0;
      cmp_meta      <= 1'b0;
      cmp_sync      <= 1'b0;
      count         <= '0;
      data          <= '0;
    end else begin
      run_seen      <= run;
      run_seen_last <= run_seen;
      up_seen       <= up;

      // Synchronise CMP, held once seen and cleared at edge 0
      // Holding it keeps the count stopped should CMP bounce near the trip.
      cmp_meta <= cmp;
      cmp_sync <= run_seen && (cmp_sync || cmp_meta);

      count <= count_next;

      // Load the result once, at the end of an up window
      if (window_last && up_seen) begin
        if (count_next > DATA_MAX)
          data <= DATA_MAX[10:0];
        else if (count_next < DATA_MIN)
          data <= DATA_MIN[10:0];
        else
          data <= count_next[10:0];
      end
    end
  end

endmodule
