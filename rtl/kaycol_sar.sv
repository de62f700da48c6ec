// KAYCOL trim search

module kaycol_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       cal,
  output logic       done
);

  logic [5:0] level;
  logic [5:0] trial;
  logic       start_last;
  logic       begin_search;
  logic       clock_enable;
  logic       gated_clk;

  // Gate the clock outside a search
  // Rows strobe CLK at 10 MHz, and the idle registers would draw about 7 uW.
  // A change on START enables the clock too, so start_last follows it.
  assign clock_enable = cal || (start != start_last);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .GCLK (gated_clk),
    .GATE (clock_enable),
    .CLK  (clk)
  );

  // Start on a rising START seen at the falling clock edge
  assign begin_search = start && !start_last && !cal;

  always_ff @(negedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      level      <= 6'b100000;
      trial      <= 6'b000000;
      start_last <= 1'b0;
      cal        <= 1'b0;
      done       <= 1'b0;
    end else begin
      start_last <= start;
      if (begin_search) begin
        level <= 6'b100000;
        trial <= 6'b100000;
        cal   <= 1'b1;
        done  <= 1'b0;
      end else if (cal) begin
        // Clear the trial bit when OUT was above VREF, then try the next bit
        level <= (cmp ? level & ~trial : level) | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) begin
          cal  <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

  // Convert back to two's complement
  assign code = {~level[5], level[4:0]};

endmodule
